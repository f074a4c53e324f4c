* fill_1 as signoff extract writes it: wiring capacitance, and resistors that tie the untied substrate and well to ground
.subckt fill_1 VDD VSS VREF
Cw0 VDD VREF 6.48e-18
Cw1 VDD untied_substrate 4.829e-17
Cw2 VDD well_n0_24_2_52 2.492e-17
Cw3 VREF VSS 6.48e-18
Cw4 VREF untied_substrate 3.2e-17
Cw5 VREF well_n0_24_2_52 1.501e-17
Cw6 VSS untied_substrate 7.322e-17
Rfloat0 untied_substrate 0 1e15
Rfloat1 well_n0_24_2_52 0 1e15
Rsubstrate untied_substrate 0 1m
.ends fill_1
