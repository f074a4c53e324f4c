* tiehilo: HI and LO constants, neither output on a gate
* Each output device's gate is held by a diode-connected device of the other kind.
.subckt tiehilo HI LO VDD VSS VREF
XND GL GL VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XNL LO GH VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPH HI GL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD GH GH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends tiehilo
