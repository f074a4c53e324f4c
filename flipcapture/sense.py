"""Output sense of rx_dmc_sl_1: Y must be high with A above VREF and low with A below it."""

import argparse
import os
import sys

from flipcapture import ngspice, offset_split

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "rx_dmc_sl_1"
NETLIST = os.path.join(ROOT, "build", "extracted", CELL + ".spice")
RUNS = os.path.join(ROOT, "build", "sense")

DRIVE = 0.1
RAIL_FRACTION = 0.10
# name: (kit MOS corner, VDD in V, temperature in C), the typ corner and slow at both temperatures
CONDITIONS = {
    "typ": ("tt", 1.2, 25),
    "slow_hot": ("ss", 1.08, 125),
    "slow_cold": ("ss", 1.08, -40),
}

END_MARK = "sense measured"

CONTROL = """dc va {low} {high} {step}
let y_below = v(y)[0]
let y_above = v(y)[1]
print y_below y_above"""


class SenseError(Exception):
    pass


def read_levels(text, name):
    try:
        levels = ngspice.printed(text, END_MARK)
    except ngspice.OutputError as error:
        raise SenseError("%s: %s" % (name, error))
    for key in ("y_below", "y_above"):
        if key not in levels:
            raise SenseError("%s: ngspice printed no %s" % (name, key))
    return levels["y_below"], levels["y_above"]


def judge(name, vdd, below, above):
    """None when Y follows A, else what was seen."""
    if below <= RAIL_FRACTION * vdd and above >= (1 - RAIL_FRACTION) * vdd:
        return None
    return ("%s: Y does not follow A: Y = %.3f V at A = VREF - %d mV and %.3f V at VREF + %d mV (VDD %.2f V)"
            % (name, below, 1e3 * DRIVE, above, 1e3 * DRIVE, vdd))


def check(name, netlist, runs):
    process, vdd, temp = CONDITIONS[name]
    folder = os.path.join(runs, name)
    os.makedirs(folder, exist_ok=True)
    vref = vdd / 2
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        control = CONTROL.format(low=vref - DRIVE, high=vref + DRIVE, step=2 * DRIVE)
        handle.write(offset_split.awake_deck("rx_dmc_sl_1 output sense, " + name, process, temp, netlist, vdd, vref, control, END_MARK))
    status, log = ngspice.run(folder, "deck.sp")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    below, above = read_levels(log, name)
    if status != 0:
        raise SenseError("%s: ngspice exited with status %d" % (name, status))
    return judge(name, vdd, below, above)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flipcapture.sense", description=__doc__)
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    parser.add_argument("--runs", default=RUNS)
    args = parser.parse_args(argv)

    netlist = os.path.abspath(args.netlist)
    failures = []
    try:
        if not os.path.isfile(netlist):
            raise SenseError("no netlist %s" % netlist)
        for name in CONDITIONS:
            seen = check(name, netlist, os.path.abspath(args.runs))
            if seen:
                failures.append(seen)
    except (SenseError, OSError) as error:
        print("sense: error: %s" % error, file=sys.stderr)
        return 1
    for failure in failures:
        print("sense: " + failure)
    if failures:
        return 1
    print("sense: Y follows A against VREF at %s" % ", ".join(CONDITIONS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
