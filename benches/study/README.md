# Study variants

## Low-VREF study: a PMOS pair beside the NMOS pair

rx_dmc_pmos_pair.spice is a bench-only variant of rx_dmc_sl_1 that adds a PMOS input pair in parallel with the NMOS pair. The idea is to keep the stage fast when VREF sits low and the NMOS pair runs short of gate-source voltage (mos_ss, 1.08 V, -40 C). The file keeps the subcircuit name and the ports A VREF SLEEP Y VDD VSS, so every receiver bench runs on it unchanged. It is not the product cell.

### The variant

Every device of cells/rx_dmc_sl_1/rx_dmc_sl_1.spice is kept as it is, and three are added:

| Device | Type | Drain | Gate | Source | W / L / ng |
| --- | --- | --- | --- | --- | --- |
| XQ1P | sg13_lv_pmos | N1 | VREF | PTAIL | 16 / 0.5 um / 16 |
| XQ2P | sg13_lv_pmos | N2 | A | PTAIL | 16 / 0.5 um / 16 |
| XQPT | sg13_lv_pmos | PTAIL | SLEEP | VDD | 0.5 / 0.5 um / 1 |

The PMOS pair is twice the width of the NMOS pair at the same length. Each PMOS drains into the node of the NMOS on the same input, so both pairs pull N2 down when A rises. XQ2 draws more current out of N2 while XQ2P pushes less in. The PMOS current has no path to VSS except through the NMOS pair, so the mirror diode XQ1L carries I(XQ1) - I(XQ1P). At slow, -40 C it turns off once VREF falls below about 0.4 V.

XQPT is the PMOS tail and its sleep switch in one. It has SLEEP on its gate, so it is off in sleep and runs in triode when awake, and its current rises as VREF falls. In sleep N2 is still parked at VDD by XQPK, so Y stays low (below 0.02 mV in every sleep run).

Before settling on this version we ran two others on the delay bench, and neither did better. With the PMOS drains folded through NMOS mirrors into N1 and N2, the typical delay100 was already 0.81 ns at VDD/2 - 0.1 V, because a mirror diode collapses while its PMOS is off. A wider XQPT (1 or 2 um at 0.5 um) made the falling edge faster, but the offset-loaded rise at slow, -40 C then missed its 6 ns (7.0 ns at VDD/2 - 0.12 V with 1 um, 8.7 ns at VDD/2 - 0.1 V with 2 um). A narrower one (0.3 / 1 um) slowed the typical falling edge to 0.73 ns at VDD/2 - 0.08 V.

### Lowest VREF

The lowest VREF is VDD/2 plus the most negative step of the VREF window search at which every row holds, with every step between it and VDD/2 holding as well. The rows searched are those of the dc, delay, sleep and wake benches. The mismatch rows (sensitivity, common-mode and total offset) have no deck and were not searched.

| Condition | VDD/2 | Product | First miss below it | Variant | First miss below it |
| --- | --- | --- | --- | --- | --- |
| mos_tt, 1.2 V, 25 C | 0.600 V | 0.420 V | dmc_delay100_typ 0.602 ns | 0.530 V | dmc_delay100_typ 0.607 ns |
| mos_ss, 1.08 V, 125 C | 0.540 V | 0.340 V | dmc_delay100_slow_hot 1.257 ns | 0.420 V | dmc_delay100_slow_hot 1.201 ns |
| mos_ss, 1.08 V, -40 C | 0.540 V | 0.370 V | dmc_delay100_slow_cold 2.884 ns | 0.410 V | dmc_delay50_offset_slow_cold 7.843 ns |

The variant reaches less far down than the product at every condition.

### DC, sleep and delay figures

| Condition | VREF | Gain, product / variant (V/V) | Supply, product / variant (uA) | Trip offset, product / variant (mV) |
| --- | --- | --- | --- | --- |
| mos_tt, 1.2 V, 25 C | 0.600 V | 18.6 / 25.6 | 34.4 / 42.9 | -6.37 / -3.46 |
| mos_tt, 1.2 V, 25 C | 0.500 V | 20.6 / 28.7 | 33.1 / 44.2 | -5.30 / -2.20 |
| mos_ss, 1.08 V, 125 C | 0.540 V | 14.7 / 21.3 | 17.6 / 22.6 | -7.84 / -3.82 |
| mos_ss, 1.08 V, 125 C | 0.440 V | 16.4 / 24.2 | 16.7 / 23.4 | -6.43 / -2.20 |
| mos_ss, 1.08 V, -40 C | 0.540 V | 23.7 / 36.1 | 7.69 / 11.4 | -2.89 / -1.28 |
| mos_ss, 1.08 V, -40 C | 0.440 V | 27.1 / 43.2 | 6.91 / 12.7 | -2.28 / +0.40 |

The gain limits are 15 V/V (typ) and 10 V/V (slow), and the supply limit is 60 uA. At the hot fast condition (mos_ff, 1.32 V, 125 C) the worst over VREF = VDD/2 and VDD/2 +- 0.1 V is:

| Figure | Product | Variant | Limit |
| --- | --- | --- | --- |
| Supply current | 83.2 uA | 97.6 uA | 120 uA |
| Sleep current | 19.8 nA | 20.0 nA | 30 nA |

Two more figures show where the variant loses margin, both at typ, 25 C:

| Figure | VREF | Product | Variant | Limit |
| --- | --- | --- | --- | --- |
| delay100 (slower edge) | 0.600 V | 0.513 ns | 0.560 ns | 0.6 ns |
| delay100 (slower edge) | 0.500 V | 0.519 ns | 0.625 ns | 0.6 ns |
| Sleep current | 0.600 V | 0.069 nA | 0.323 nA | 0.5 nA |
| Sleep current | 0.500 V | 0.067 nA | 0.466 nA | 0.5 nA |

### What the variant spoils

The variant spoils dmc_delay100_typ, which it misses at VDD/2 - 0.1 V (0.625 ns against 0.6 ns), and with it dmc_vref_range_typ, whose window shrinks from 180 mV to 70 mV against a minimum of 100 mV. The typical falling edge is the slow one, because XQ1P takes its current out of the mirror and the PMOS drains load N1 and N2. At slow, -40 C the low end is set by the offset-loaded rise, which slows down as XQ1L starves.

Gain and the DC trip offset get better at every condition. Supply current grows by 17 % at hot fast and by up to 84 % at slow, -40 C, where the product draws little, and it stays within its limits (44 uA at typ, 98 uA at hot fast). The typical sleep current grows about five to seven times, to 0.47 nA of the 0.5 nA limit at VDD/2 - 0.1 V. Most of it is gate current of the PMOS pair. In sleep PTAIL floats up to VDD, and current flows from the inverted channels out through A and VREF (at typ with VREF = 0.6 V and A = 0.3 V, 0.22 nA of the 0.32 nA leaves through A).

At slow, -40 C and VREF = VDD/2 - 0.1 V (0.44 V) the variant meets every searched row: gain 43 V/V, supply 12.7 uA, delay100 1.22 ns, delay50 1.50 ns, offset-loaded delay50 2.49 ns, wake 1.20 ns and sleep 0.074 nA. The mismatch rows were not checked. The offset budget (flipcapture/offset_budget.py) reads the product schematic and knows only the NMOS pair and its load, so the PMOS pair's mismatch is in no figure here.

### How the runs were made

Every command runs from the repository root with PDK_ROOT set, and every ngspice run uses one thread.

The variant's window searches ran at 22e70fd, two at a time. The only uncommitted change made meanwhile was an rx_dmc_vref entry in signoff/flipcapture.toml, which has no deck and is not read as one.

    python3 -m flipcapture.vref_window --corner typ --temp 25 --netlist benches/study/rx_dmc_pmos_pair.spice --out build/study/pmos_typ_25 --steps 30 > build/study/pmos_typ_25.txt
    python3 -m flipcapture.vref_window --corner slow --temp -40 --netlist benches/study/rx_dmc_pmos_pair.spice --out build/study/pmos_slow_-40 --steps 30 > build/study/pmos_slow_-40.txt
    python3 -m flipcapture.vref_window --corner slow --temp 125 --netlist benches/study/rx_dmc_pmos_pair.spice --out build/study/pmos_slow_125 --steps 30 > build/study/pmos_slow_125.txt

The product's searches are the same commands without --netlist, run at 22e70fd with the output in build/study2/nmos_CORNER_TEMP. An earlier pass, started while the delay bench's stop time was still being changed, gave the same lines.

The product's DC and sleep figures come from signoff at 22e70fd:

    signoff sim signoff/flipcapture.toml rx_dmc_dc --schematic -j 2 --out build/study/product_dc
    signoff sim signoff/flipcapture.toml rx_dmc_sleep --schematic -j 2 --out build/study/product_sleep

signoff sim cannot be pointed at another netlist, so the variant's DC, delay and sleep figures come from the benches' own decks with a header of our own, also at 22e70fd. Each run gets a folder with the kit's .spiceinit, and the deck is the header followed by the bench without its title line:

    run() {  # bench process temp vdd dvref
        folder=build/study/variant_$1/$2_$3_dvref_$5
        mkdir -p $folder
        cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/
        {
            echo "$1 on the PMOS-pair variant, mos_$2 $4 V $3 C, dvref $5"
            echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_$2"
            echo ".temp $3"
            echo ".param vdd=$4"
            echo ".param dvref=$5"
            echo ".include $PWD/benches/study/rx_dmc_pmos_pair.spice"
            tail -n +2 benches/$1.sp
        } > $folder/run.sp
        (cd $folder && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1)
    }

    for dvref in 0 -0.1; do
        for bench in rx_dmc_dc rx_dmc_delay rx_dmc_sleep; do
            run $bench tt 25 1.2 $dvref
            run $bench ss 125 1.08 $dvref
            run $bench ss -40 1.08 $dvref
        done
    done
    for dvref in -0.1 0 0.1; do
        run rx_dmc_dc ff 125 1.32 $dvref
        run rx_dmc_sleep ff 125 1.32 $dvref
    done

The product's delays in the tables above are read from its window search at dvref 0 and -100 mV.

## inv_1 in two sites

inv_1_two_sites.patch is a trial of inv_1 two sites wide, applied to a copy of the project and never built by make. It keeps the schematic's sizes, bridges Y over the rail on Metal2 because the GatPoly run no longer fits, and switches off the template's side keep-out check in the copy. The cell then passed signoff's drc and lvs on its own and failed abutment on Act.b, with 0.15 um between the Activ of two neighbours against 0.21 um. doc/logic_layout.rst gives the rules that set each logic cell's width.
