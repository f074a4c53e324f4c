"""Offset split, gain and sensitivity of rx_dmc_sl_1, after Section IV of the CMOS ECL receiver paper."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from flipcapture import ngspice, offset_budget, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "rx_dmc_sl_1"
BENCH = "rx_dmc_offset"
SCHEMATIC = os.path.join(ROOT, "cells", CELL, CELL + ".spice")

SPAN_MV = 300
SIGMAS = 3
SUPPLY_MOVE = 0.10
RAIL_FRACTION = 0.10
SKEWS = ("sf", "fs")

# role: (model, gate net, drain and source nets), names as in the schematic, compared without case
ROLES = {
    "Q1": ("sg13_lv_nmos", "vref", {"n1", "tail"}),
    "Q2": ("sg13_lv_nmos", "a", {"n2", "tail"}),
    "Q1L": ("sg13_lv_pmos", "n1", {"n1", "vdd"}),
    "Q2L": ("sg13_lv_pmos", "n1", {"n2", "vdd"}),
    "QCS": ("sg13_lv_nmos", "n1", {"tail", "cs"}),
    "XN": ("sg13_lv_nmos", "n2", {"y", "vss"}),
    "XP": ("sg13_lv_pmos", "n2", {"y", "vdd"}),
}

# matched pairs as (reference, varied): the input pair, the mirror, and the output inverter's
# devices against the stage's own inverter-like pair QCS and Q2L
PAIRS = (("Q1", "Q2"), ("Q1L", "Q2L"), ("QCS", "XN"), ("Q2L", "XP"))

INSTANCE = re.compile(r"^x\S*$", re.IGNORECASE)
NUMBER = ngspice.NUMBER
DATA_LINE = re.compile(r"^\s*(%s)\s+(%s)\s+(%s)\s*$" % (NUMBER, NUMBER, NUMBER))
END_MARK = "sweep written"


class SplitError(Exception):
    pass


# netlist

@dataclass
class Finger:
    line: int
    w: float
    l: float


def net_base(name):
    # rc extraction splits a net into NET and NET__k
    return name.lower().split("__")[0]


def classify(words):
    """Role of one instance line (name, drain, gate, source, bulk, model, parameters), or None."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 5:
        return None
    drain, gate, source, model = net_base(plain[0]), net_base(plain[1]), net_base(plain[2]), plain[4].lower()
    for role, (kind, gate_net, channel) in ROLES.items():
        if model == kind and gate == gate_net and {drain, source} == channel:
            return role
    return None


def parameters_of(words):
    return {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}


@dataclass
class Netlist:
    ports: list
    body: list
    fingers: dict = field(default_factory=dict)


def read_netlist(text, cell=CELL):
    """The subcircuit's instances sorted into roles; every role must be present."""
    try:
        ports, body = spice.subcircuit(text, cell)
    except spice.SpiceError as error:
        raise SplitError(str(error))

    netlist = Netlist(ports, body)
    for number, line in enumerate(body):
        words = re.sub(r"\s*=\s*", "=", line).split()
        if not INSTANCE.match(words[0]):
            continue
        role = classify(words)
        if role is None:
            continue
        settings = parameters_of(words)
        try:
            w = offset_budget.spice_value(settings["w"])
            l = offset_budget.spice_value(settings["l"])
        except (KeyError, ValueError):
            raise SplitError("%s (%s) gives no readable w and l" % (words[0], role))
        netlist.fingers.setdefault(role, []).append(Finger(number, w, l))

    missing = [role for role in ROLES if role not in netlist.fingers]
    if missing:
        described = ["%s (%s, gate %s, between %s)" % (role, ROLES[role][0], ROLES[role][1].upper(),
                                                       " and ".join(sorted(n.upper() for n in ROLES[role][2])))
                     for role in missing]
        raise SplitError("%s has no %s" % (cell, ", ".join(described)))
    return netlist


def device_of(netlist, role):
    """One device of the role's fingers: total width and their common length."""
    fingers = netlist.fingers[role]
    lengths = {round(finger.l * 1e9, 3) for finger in fingers}
    if len(lengths) != 1:
        raise SplitError("%s's fingers differ in length (%s nm)" % (role, ", ".join(map(str, sorted(lengths)))))
    return offset_budget.Device(role, ROLES[role][0], sum(f.w for f in fingers), fingers[0].l, len(fingers), 1)


def format_value(value):
    return "%.6g" % value


def varied(netlist, shifts=None, scales=None, lengths=None):
    """Netlist text with a source in series with the gate of each role in shifts (V), the width of
    each role in scales multiplied by that factor, and each role in lengths drawn at that length (um)."""
    shifts, scales, lengths = shifts or {}, scales or {}, lengths or {}
    lines = list(netlist.body)
    sources = []
    for role, shift in shifts.items():
        node = "%s_vt_%s" % (ROLES[role][1], role.lower())
        gates = set()
        for finger in netlist.fingers[role]:
            words = re.sub(r"\s*=\s*", "=", lines[finger.line]).split()
            gates.add(words[2])
            words[2] = node
            lines[finger.line] = " ".join(words)
        if len(gates) != 1:
            raise SplitError("%s's fingers have their gates on %s, so one source cannot serve them" % (role, ", ".join(sorted(gates))))
        sources.append("vvt_%s %s %s %s" % (role.lower(), node, gates.pop(), format_value(shift)))
    for role, factor in scales.items():
        for finger in netlist.fingers[role]:
            words = re.sub(r"\s*=\s*", "=", lines[finger.line]).split()
            words = ["w=%su" % format_value(finger.w * factor * 1e6) if word.lower().startswith("w=") else word
                     for word in words]
            lines[finger.line] = " ".join(words)
    for role, length in lengths.items():
        for finger in netlist.fingers[role]:
            words = re.sub(r"\s*=\s*", "=", lines[finger.line]).split()
            words = ["l=%su" % format_value(length) if word.lower().startswith("l=") else word for word in words]
            lines[finger.line] = " ".join(words)
    text = [".subckt %s %s" % (CELL, " ".join(netlist.ports))] + lines + sources + [".ends %s" % CELL]
    return "\n".join(text) + "\n"


# mismatch magnitudes

def threshold_spread(parameters, one, other):
    """3 sigma of the threshold difference of two devices, in V."""
    return SIGMAS * math.hypot(offset_budget.threshold_sigma(parameters, one), offset_budget.threshold_sigma(parameters, other))


def conductance_spread(parameters, one, other):
    """3 sigma of the relative conductance difference of two devices."""
    return SIGMAS * math.hypot(offset_budget.conductance_sigma(parameters, one), offset_budget.conductance_sigma(parameters, other))


# one sweep

@dataclass
class Case:
    label: str
    process: str
    vdd: float


@dataclass
class Sweep:
    label: str
    vdd: float
    vref: float
    inputs: list
    n2: list
    y: list
    n2_at_vref: float
    case: Case = None

    def trip(self):
        """Input at which Y rises through VDD/2, by linear interpolation, and the index of the point above it."""
        half = self.vdd / 2
        rises, falls = [], []
        for k in range(1, len(self.y)):
            before, after = self.y[k - 1] - half, self.y[k] - half
            if before < 0 <= after:
                fraction = -before / (after - before)
                rises.append((self.inputs[k - 1] + fraction * (self.inputs[k] - self.inputs[k - 1]), k))
            elif before >= 0 > after:
                falls.append(self.inputs[k])
        if falls:
            raise SplitError("%s: Y falls through VDD/2 as A rises (at A = %.4f V), so Y does not follow A" % (self.label, falls[0]))
        if not rises:
            raise SplitError("%s: Y does not cross VDD/2 between VREF - %d mV and VREF + %d mV" % (self.label, SPAN_MV, SPAN_MV))
        return rises[0]

    def offset_mv(self):
        return 1e3 * (self.trip()[0] - self.vref)

    def gain(self):
        """-dV(N2)/dA at the trip point, from the two sweep points around it."""
        _, k = self.trip()
        return -(self.n2[k] - self.n2[k - 1]) / (self.inputs[k] - self.inputs[k - 1])

    def reach_mv(self, rising):
        """Smallest whole mV amplitude about VREF at which Y is within 10 % of the rail, and at every larger one."""
        level = self.vdd * (1 - RAIL_FRACTION) if rising else self.vdd * RAIL_FRACTION
        held = None
        for amplitude in range(SPAN_MV, -1, -1):
            index = SPAN_MV + amplitude if rising else SPAN_MV - amplitude
            value = self.y[index]
            if (value >= level) if rising else (value <= level):
                held = amplitude
            else:
                break
        if held is None:
            edge = "high" if rising else "low"
            raise SplitError("%s: Y is not within 10 %% of the %s rail even %d mV from VREF" % (self.label, edge, SPAN_MV))
        return held


def read_sweep(text, label, vdd, vref):
    """The sweep file that wrdata writes: a header of names, then A, V(N2) and V(Y)."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SplitError("%s: the sweep file is empty" % label)
    names = lines[0].split()
    if [name.lower() for name in names] != ["v-sweep", "v(xdut.n2)", "v(y)"]:
        raise SplitError("%s: the sweep file starts with %r, not its column names" % (label, lines[0]))
    inputs, n2, y = [], [], []
    for number, line in enumerate(lines[1:], 2):
        found = DATA_LINE.match(line)
        if not found:
            raise SplitError("%s: line %d of the sweep file cannot be read: %r" % (label, number, line))
        inputs.append(float(found.group(1)))
        n2.append(float(found.group(2)))
        y.append(float(found.group(3)))
    expected = 2 * SPAN_MV + 1
    if len(inputs) != expected:
        raise SplitError("%s: the sweep file holds %d points, not %d" % (label, len(inputs), expected))
    for k, value in enumerate(inputs):
        if abs(value - (vref + (k - SPAN_MV) * 1e-3)) > 1e-6:
            raise SplitError("%s: sweep point %d is A = %.6f V, off the 1 mV grid about VREF" % (label, k, value))
    return inputs, n2, y


def read_log(text, label):
    try:
        values = ngspice.printed(text, END_MARK)
    except ngspice.OutputError as error:
        raise SplitError("%s: %s" % (label, error))
    if "v(xdut.n2)" not in values:
        raise SplitError("%s: ngspice printed no V(N2) at A = VREF" % label)
    return values["v(xdut.n2)"]


DECK = """{title}
.lib {models}/cornerMOSlv.lib mos_{process}
.temp {temp}
.include {netlist}

vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF 0 {vref}
va A 0 {vref}
vsleep SLEEP 0 0
xdut A VREF SLEEP Y VDD VSS {cell}

.control
{control}
echo "{end}"
.endc
.end
"""

SWEEP = """op
print v(xdut.n2)
dc va {low} {high} 0.001
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(xdut.n2) v(y)"""


def awake_deck(title, process, temp, netlist, vdd, vref, control, end):
    """A deck of the receiver awake, with A's source va at VREF and the given control lines."""
    return DECK.format(title=title, models=ngspice.models(), process=process, temp=temp, netlist=netlist,
                       vdd=format_value(vdd), vref=format_value(vref), cell=CELL, control=control, end=end)


def sweep(folder, label, case, temp, vref, netlist_text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "netlist.spice"), "w") as handle:
        handle.write(netlist_text)
    control = SWEEP.format(low=format_value(vref - SPAN_MV * 1e-3), high=format_value(vref + SPAN_MV * 1e-3))
    deck = awake_deck(label, case.process, temp, "netlist.spice", case.vdd, vref, control, END_MARK)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    status, log = ngspice.run(folder, "deck.sp")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    n2_at_vref = read_log(log, label)
    if status != 0:
        raise SplitError("%s: ngspice exited with status %d" % (label, status))
    try:
        with open(os.path.join(folder, "sweep.txt")) as handle:
            text = handle.read()
    except OSError:
        raise SplitError("%s: ngspice wrote no sweep file" % label)
    return Sweep(label, case.vdd, vref, *read_sweep(text, label, case.vdd, vref), n2_at_vref, case)


# picks

def stick_cases(nominal, candidates):
    """The candidates that move N2 highest and lowest at A = VREF, as (stick-high, stick-low)."""
    higher = [s for s in candidates if s.n2_at_vref > nominal.n2_at_vref]
    lower = [s for s in candidates if s.n2_at_vref < nominal.n2_at_vref]
    if not higher:
        raise SplitError("no case of %s moves N2 above its nominal %.4f V, so there is no stick-high case"
                         % (", ".join(s.label for s in candidates) or "the search", nominal.n2_at_vref))
    if not lower:
        raise SplitError("no case of %s moves N2 below its nominal %.4f V, so there is no stick-low case"
                         % (", ".join(s.label for s in candidates) or "the search", nominal.n2_at_vref))
    return max(higher, key=lambda s: s.n2_at_vref), min(lower, key=lambda s: s.n2_at_vref)


def against_edges(first, second):
    """The two common-mode cases as (the one with the higher trip point, the other)."""
    return (first, second) if first.offset_mv() >= second.offset_mv() else (second, first)


def greater_magnitude(first, second):
    return first if abs(first) >= abs(second) else second


def adding_pattern(single_shifts_mv, magnitudes):
    """Each element's value in the sign that moves the trip point up, from its own run."""
    pattern = {}
    for role, shift in single_shifts_mv.items():
        if shift == 0:
            raise SplitError("the mismatch on %s does not move the trip point, so its adding sign is undecided" % role)
        pattern[role] = math.copysign(magnitudes[role], shift)
    return pattern


def negated(pattern):
    return {role: -value for role, value in pattern.items()}


def scale_of(pattern):
    return {role: 1 + value for role, value in pattern.items()}


@dataclass
class Split:
    nominal: Sweep
    cases: list
    stick_high: Sweep
    stick_low: Sweep
    threshold: tuple
    conductance: tuple
    threshold_mv: float
    conductance_mv: float
    rise: Sweep
    fall: Sweep

    @property
    def cm_offset_mv(self):
        return greater_magnitude(self.stick_high.offset_mv(), self.stick_low.offset_mv())

    @property
    def total_offset_mv(self):
        return abs(self.cm_offset_mv) + abs(self.threshold_mv) + abs(self.conductance_mv)

    @property
    def sensitivity_mv(self):
        return max(self.rise.reach_mv(True), self.fall.reach_mv(False))


def measure(condition, process, vdd, temp, vref, netlist_text, parameters, folder, jobs):
    netlist = read_netlist(netlist_text)
    devices = {role: device_of(netlist, role) for role in ROLES}
    thresholds = {other: threshold_spread(parameters, devices[one], devices[other]) for one, other in PAIRS}
    conductances = {other: conductance_spread(parameters, devices[one], devices[other]) for one, other in PAIRS}
    plain = varied(netlist)
    nominal_case = Case("nominal", process, vdd)

    def run(label, case, text):
        return sweep(os.path.join(folder, label), "%s %s: %s (mos_%s, %s V)" % (BENCH, condition, label, case.process, format_value(case.vdd)),
                     case, temp, vref, text)

    candidates = [Case("%s_%s" % (p, tag), p, vdd * factor)
                  for p in (process,) + SKEWS
                  for tag, factor in (("low", 1 - SUPPLY_MOVE), ("nom", 1.0), ("high", 1 + SUPPLY_MOVE))
                  if not (p == process and factor == 1.0)]

    with ThreadPoolExecutor(jobs) as pool:
        nominal_run = pool.submit(run, "nominal", nominal_case, plain)
        case_runs = [pool.submit(run, "cm_" + case.label, case, plain) for case in candidates]
        threshold_runs = {role: pool.submit(run, "vt_" + role.lower(), nominal_case, varied(netlist, shifts={role: value}))
                          for role, value in thresholds.items()}
        conductance_runs = {role: pool.submit(run, "gm_" + role.lower(), nominal_case, varied(netlist, scales={role: 1 + value}))
                            for role, value in conductances.items()}
        nominal = nominal_run.result()
        cases = [future.result() for future in case_runs]
        base = nominal.offset_mv()
        threshold_shift = {role: future.result().offset_mv() - base for role, future in threshold_runs.items()}
        conductance_shift = {role: future.result().offset_mv() - base for role, future in conductance_runs.items()}

        threshold_up = adding_pattern(threshold_shift, thresholds)
        conductance_up = adding_pattern(conductance_shift, conductances)
        combined = {
            "vt_up": pool.submit(run, "vt_all_up", nominal_case, varied(netlist, shifts=threshold_up)),
            "vt_down": pool.submit(run, "vt_all_down", nominal_case, varied(netlist, shifts=negated(threshold_up))),
            "gm_up": pool.submit(run, "gm_all_up", nominal_case, varied(netlist, scales=scale_of(conductance_up))),
            "gm_down": pool.submit(run, "gm_all_down", nominal_case, varied(netlist, scales=scale_of(negated(conductance_up)))),
        }
        stick_high, stick_low = stick_cases(nominal, cases)
        shifts = {key: future.result().offset_mv() - base for key, future in combined.items()}

        # every offset against the edge: the common-mode case with the higher trip point and the
        # mismatch patterns that raise it oppose a rising Y, and the other three a falling one
        up_case, down_case = against_edges(stick_high, stick_low)
        opposed = {
            "rise": pool.submit(run, "sense_rise", up_case.case,
                                varied(netlist, shifts=threshold_up, scales=scale_of(conductance_up))),
            "fall": pool.submit(run, "sense_fall", down_case.case,
                                varied(netlist, shifts=negated(threshold_up), scales=scale_of(negated(conductance_up)))),
        }
        rise, fall = opposed["rise"].result(), opposed["fall"].result()

    split = Split(nominal, cases, stick_high, stick_low, (thresholds, threshold_shift), (conductances, conductance_shift),
                  greater_magnitude(shifts["vt_up"], shifts["vt_down"]),
                  greater_magnitude(shifts["gm_up"], shifts["gm_down"]), rise, fall)
    return split


def write_curves(path, split):
    with open(path, "w") as handle:
        handle.write("curve,a_minus_vref_mv,n2_v,y_v\n")
        for name, run in (("nominal", split.nominal), ("stick_high", split.stick_high), ("stick_low", split.stick_low)):
            for a, n2, y in zip(run.inputs, run.n2, run.y):
                handle.write("%s,%.1f,%.6f,%.6f\n" % (name, 1e3 * (a - run.vref), n2, y))


def report(split):
    lines = []
    for run in split.cases:
        lines.append("# cm %-10s mos_%s %6.4f V: N2 at VREF %.4f V, offset %+.2f mV, gain %.2f"
                     % (run.case.label, run.case.process, run.case.vdd, run.n2_at_vref, run.offset_mv(), run.gain()))
    for kind, (magnitudes, shifts) in (("threshold", split.threshold), ("conductance", split.conductance)):
        for role, value in magnitudes.items():
            amount = "%.2f mV" % (1e3 * value) if kind == "threshold" else "%.2f %%" % (1e2 * value)
            lines.append("# %s mismatch on %s: %s alone moves the trip point %+.3f mV" % (kind, role, amount, shifts[role]))
    lines.append("# stick-high case %s, stick-low case %s" % (split.stick_high.case.label, split.stick_low.case.label))
    figures = [
        ("nominal_offset_mv", split.nominal.offset_mv()),
        ("nominal_gain", split.nominal.gain()),
        ("stick_high_offset_mv", split.stick_high.offset_mv()),
        ("stick_high_gain", split.stick_high.gain()),
        ("stick_low_offset_mv", split.stick_low.offset_mv()),
        ("stick_low_gain", split.stick_low.gain()),
        ("cm_offset_mv", abs(split.cm_offset_mv)),
        ("threshold_offset_mv", abs(split.threshold_mv)),
        ("conductance_offset_mv", abs(split.conductance_mv)),
        ("total_offset_mv", split.total_offset_mv),
        ("sensitivity_rise_mv", split.rise.reach_mv(True)),
        ("sensitivity_fall_mv", split.fall.reach_mv(False)),
        ("sensitivity_mv", split.sensitivity_mv),
    ]
    for name, value in figures:
        if not math.isfinite(value):
            raise SplitError("%s came out as %r" % (name, value))
        lines.append("%s = %.4g" % (name, value))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flipcapture.offset_split", description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--process", default=os.environ.get("SIGNOFF_PROCESS"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--dvref", type=float, default=os.environ.get("SIGNOFF_DVREF", 0), help="VREF less VDD/2, in V")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", SCHEMATIC))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)

    condition = "%s %s C dvref %+g V" % (args.corner, "?" if args.temp is None else format_value(args.temp), args.dvref)
    try:
        for name in ("corner", "process", "vdd", "temp", "out"):
            if getattr(args, name) in (None, ""):
                raise SplitError("needs --%s, or signoff's SIGNOFF_%s" % (name, "DIR" if name == "out" else name.upper()))
        if args.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise SplitError("process %r is not one of the kit's MOS corners" % args.process)
        try:
            with open(args.netlist) as handle:
                text = handle.read()
        except OSError as error:
            raise SplitError("cannot read the netlist %s (%s)" % (args.netlist, error.strerror))
        try:
            parameters = offset_budget.read_kit(ngspice.kit_root())
        except offset_budget.BudgetError as error:
            raise SplitError(str(error))
        vref = args.vdd / 2 + args.dvref
        split = measure(condition, args.process, args.vdd, args.temp, vref, text, parameters,
                                    os.path.abspath(args.out), args.jobs)
        lines = report(split)
        write_curves(os.path.join(args.out, "transfer.csv"), split)
    except (SplitError, spice.SpiceError, OSError) as error:
        print("%s: %s: %s" % (BENCH, condition, error), file=sys.stderr)
        return 1
    print(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
