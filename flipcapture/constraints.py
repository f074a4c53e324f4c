"""Setup, hold, recovery, removal and minimum pulse width tables of a flip-flop, from ngspice."""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from flipcapture import engine, library, logic, sequential
from flipcapture.engine import CharacteriseError

# Definitions
#
# Every time runs between 50 % points. Setup and recovery run from the constrained pin's edge to the
# CLK rise, hold and removal from the CLK rise to the constrained pin's edge, and a pulse width from
# one edge of the pulse to the other. Each table value is the least time at which the cell still
# behaves as below, found to within 1 ps above it. Q has taken a value when it ends the run within
# 10 % of VDD of that rail, and Q's delay runs from the 50 % point of the edge it answers.
#
#   setup      D moves from !v to v the time before the CLK rise. Q must take v with a delay at most
#              10 % over its delay at a long setup.
#   hold       D moves to v long before the CLK rise and back to !v the time after it. Q must take v
#              with a delay at most 10 % over its delay at a long setup.
#   recovery   RESET_B is released the time before the CLK rise, with D = 1. Q must rise with a delay
#              at most 10 % over its delay at a long recovery.
#   removal    RESET_B is low through the CLK rise and released the time after it, with D = 1. Q must
#              stay low, with a peak of at most 10 % of VDD.
#   CLK high   CLK is high for the time, D = v. Q must take v with a delay from the CLK rise at most
#              10 % over its delay after a wide pulse. The table holds the greater of v = 1 and v = 0.
#   CLK low    CLK is low for the time and then rises, D = v. Q must take v with a delay from that
#              rise at most 10 % over its delay after a wide pulse. The greater of v = 1 and v = 0.
#   RESET_B    RESET_B is low for the time, with Q high before it. Q must fall and stay low, with a
#              delay from the RESET_B fall at most 10 % over its delay after a wide pulse. The greater
#              of the pulse at CLK low and at CLK high.
#
# A setup rise_constraint has D rising, a hold rise_constraint has D rising after the CLK rise (so Q
# takes 0), and recovery and removal are RESET_B's release. Hold, recovery and removal may be
# negative and are written as found.
#
# A cell with more data pins (sdfrbp_1's D, SI and SE) holds the others at fixed levels in each run.
# The setup and hold of a data pin are taken under levels at which its edge changes the next state,
# once for each value that Q can take that way, and the table holds the greatest (SE's edge can make
# Q rise or fall). The other constraints run through the first data pin, with the others at the first
# levels that make the next state equal to it.

CONSTRAINT_SLEWS_NS = (0.03, 0.2, 1.0)
LOAD_PF = 0.01
SLOWER = 0.10
DISTURBANCE = 0.10
SETTLED = 0.10

# search
TOLERANCE_NS = 0.001
# A written value lies this far above the least passing time found, so that the cell still works at it under
# a finer step. The step check holds the engine to 1 ps at the middle points at typ, but the constraint check's
# 2 ps decks found sdfrbp_1's SI hold at slow and the slowest slews disturbed at a 1 ps guard.
GUARD_NS = 0.002
FIRST_HALF_WIDTH_NS = 0.03125
SPAN_NS = 2.0
MAX_RUNS = 24
START_NS = {
    "setup": 0.02,
    "hold": 0.02,
    "recovery": 0.0,
    "removal": 0.05,
    "clock_high": 0.15,
    "clock_low": 0.1,
    "reset_low": 0.15,
}

# deck timeline
QUIET_SLEW_NS = 0.1
FIRST_EDGE_NS = 0.1
GAP_NS = 0.5
PRELOAD_FLAT_NS = 0.5
LONG_NS = 2.0
SETTLE_NS = 0.5
WIDE_NS = 2.0
WINDOW_NS = 1.0
RAMP_PER_SLEW = 1.0 / ((engine.SLEW_PCT[1] - engine.SLEW_PCT[0]) / 100.0)

PINS = ("D", "CLK", "RESET_B")
OUTPUT = "Q"
OUTPUTS = ("Q", "Q_N")


@dataclass(frozen=True)
class ConstraintPoint:
    cell: str
    corner: str
    arc: str
    edge: str
    clock_slew_ns: float = None
    pin_slew_ns: float = None
    pin: str = "D"

    def __str__(self):
        where = f"{self.cell} {self.arc} {self.edge} at {self.corner}"
        if self.clock_slew_ns is not None:
            where += f", CLK slew {self.clock_slew_ns} ns"
        if self.pin_slew_ns is not None:
            where += f", {self.pin} slew {self.pin_slew_ns} ns"
        return where


@dataclass(frozen=True)
class Measure:
    """One kind of search: which deck, and which variant of it."""
    kind: str
    # 1 where the data pin rises (setup, hold), the value Q takes (CLK pulses) or the CLK level (RESET_B pulse)
    option: int
    # the data pin that moves, the other data pins' (pin, level) throughout, and the next state they feed
    pin: str = "D"
    levels: tuple = ()
    next_state: str = "D"

    def captured(self, level):
        """The value that a clock edge stores with the pin at level."""
        try:
            return int(logic.evaluate(self.next_state, dict(self.levels, **{self.pin: level})))
        except logic.LogicError as error:
            raise CharacteriseError("%s: the next state '%s' (%s)" % (self, self.next_state, error))

    @property
    def edge(self):
        """The edge's name in a point's description, with the other data pins' levels."""
        text = EDGES[self.kind][self.option].format(pin=self.pin)
        if self.levels:
            text += " with " + ", ".join("%s=%d" % level for level in self.levels)
        return text


# Search

def search(figure, limit, start, point, floor=None, base=None, tolerance=TOLERANCE_NS, max_runs=MAX_RUNS,
           half_width=None):
    """The least time, to within tolerance, at which figure(time) is a number no greater than limit, and
    the number of runs it took.

    figure gives None where the output does not change at all. It must pass at long times and fail at
    short ones. Where base is given (the figure at a long time), the steps interpolate the logarithm of
    the figure's excess over base, which is close to a straight line near the limit."""
    runs = 0

    def probe(at):
        nonlocal runs
        if runs >= max_runs:
            raise CharacteriseError("%s: no result after %d runs, between %.4g and %.4g ns"
                                    % (point, max_runs, low, high))
        runs += 1
        value = figure(at)
        if value is not None and not math.isfinite(value):
            raise CharacteriseError("%s: the figure at %.4g ns is %r" % (point, at, value))
        return value

    def passes(value):
        return value is not None and value <= limit

    def bound(half):
        low_end = start - min(half, SPAN_NS)
        if floor is not None:
            low_end = max(low_end, floor)
        return low_end, start + min(half, SPAN_NS)

    # bracket both ends first, then double the side that has not changed
    half = half_width or FIRST_HALF_WIDTH_NS
    low, high = bound(half)
    if high <= low:
        raise CharacteriseError("%s: the start %.4g ns lies below the least time %.4g ns" % (point, start, low))
    low_value, high_value = probe(low), probe(high)
    if passes(low_value) and not passes(high_value):
        raise CharacteriseError("%s: passes at %.4g ns and fails at %.4g ns, so the outcome is not monotonic"
                                % (point, low, high))
    while passes(low_value) or not passes(high_value):
        if passes(low_value) and floor is not None and low <= floor:
            raise CharacteriseError("%s: passes at %.4g ns, the least time that can be run" % (point, low))
        if half >= SPAN_NS:
            outcome = "passes" if passes(low_value) else "fails"
            raise CharacteriseError("%s: %s at both %.4g and %.4g ns, so no change lies within 2 ns of %.4g ns"
                                    % (point, outcome, low, high, start))
        half *= 2
        new_low, new_high = bound(half)
        if passes(low_value):
            high, high_value = low, low_value
            low, low_value = new_low, probe(new_low)
        else:
            low, low_value = high, high_value
            high, high_value = new_high, probe(new_high)

    def crossing(high_scale, low_scale):
        """Where the line through the two ends, each weighted by its scale, meets the limit."""
        if base is not None and min(high_value, low_value, limit) > base:
            high_distance = math.log((high_value - base) / (limit - base))
            low_distance = math.log((low_value - base) / (limit - base))
        else:
            high_distance, low_distance = high_value - limit, low_value - limit
        high_distance *= high_scale
        low_distance *= low_scale
        if high_distance == low_distance:
            return None
        return high - high_distance * (high - low) / (high_distance - low_distance)

    # narrow by bisection while the failing end has no figure, then by regula falsi (Illinois)
    low_scale = high_scale = 1.0
    moved = None
    while high - low > tolerance:
        at = None if low_value is None else crossing(high_scale, low_scale)
        if at is not None:
            # Each step lands a little beyond the estimate, on the side of the end that did not move last,
            # and at least 0.9 of the tolerance from the end that did, so that a good estimate closes the
            # bracket in one or two runs.
            if moved == "high":
                at = min(at - 0.45 * tolerance, high - 0.9 * tolerance)
            elif moved == "low":
                at = max(at + 0.45 * tolerance, low + 0.9 * tolerance)
        if at is None or not low < at < high:
            at = (low + high) / 2
        value = probe(at)
        if passes(value):
            high, high_value, high_scale = at, value, 1.0
            if moved == "high":
                low_scale /= 2
            moved = "high"
        else:
            low, low_value, low_scale = at, value, 1.0
            if moved == "low":
                high_scale /= 2
            moved = "low"
    return high, runs


def greatest(found):
    """The greatest of several (time, runs), with the runs of all of them."""
    if not found:
        raise CharacteriseError("no value to choose from")
    best = found[0][0]
    for value, _ in found[1:]:
        if value > best:
            best = value
    return best, sum(runs for _, runs in found)


# Decks

def ramp(slew):
    return slew * RAMP_PER_SLEW


class Timeline:
    """Logic levels of the inputs over time: each pin starts at a level and toggles at each 50 % time."""

    def __init__(self, initial, slews):
        self.initial = dict(initial)
        self.slews = dict(slews)
        self.toggles = {pin: [] for pin in initial}

    def toggle(self, pin, at):
        self.toggles[pin].append(at)

    def last_end(self):
        return max((max(times) + ramp(self.slews[pin]) / 2 for pin, times in self.toggles.items() if times),
                   default=0.0)

    def pwl(self, pin, low, high):
        """PWL text; two edges closer than their ramp meet in a point, so both keep their 50 % times."""
        width = ramp(self.slews[pin])
        volts = (low, high)
        level = self.initial[pin]
        points = [(0.0, volts[level])]
        previous = None
        for at in sorted(self.toggles[pin]):
            start, end = at - width / 2, at + width / 2
            if start < 0:
                raise CharacteriseError("%s: an edge at %.4g ns starts before the run" % (pin, at))
            if previous is not None and start < previous + width / 2:
                # the previous ramp is cut where it meets this one, halfway between their 50 % times
                reached = 0.5 + (at - previous) / (2 * width)
                points[-1] = ((previous + at) / 2, volts[1 - level] + (volts[level] - volts[1 - level]) * reached)
            else:
                points.append((start, volts[level]))
            level = 1 - level
            points.append((end, volts[level]))
            previous = at
        return "pwl(%s)" % " ".join("%.9gn %.9g" % point for point in points)


@dataclass
class Trial:
    timeline: Timeline
    edge: float          # 50 % time of the edge that Q answers
    watch_from: float    # Q must sit at its starting rail here
    output_rises: bool
    disturbance: bool = False

    @property
    def stop(self):
        return self.timeline.last_end() + WINDOW_NS


def preload(timeline, free, clock_ramp):
    """A full clock pulse, whose rising edge stores D; gives the time free after it."""
    first = free + clock_ramp / 2
    second = first + clock_ramp + PRELOAD_FLAT_NS
    timeline.toggle("CLK", first)
    timeline.toggle("CLK", second)
    return second + clock_ramp / 2 + GAP_NS


def released(timeline):
    """RESET_B, low from the start, released; gives the time free after it."""
    width = ramp(timeline.slews["RESET_B"])
    timeline.toggle("RESET_B", FIRST_EDGE_NS + width / 2)
    return FIRST_EDGE_NS + width + GAP_NS


def slews_of(kind, clock_slew, pin_slew, pin="D", held=()):
    """Slew of every input: the data pin that moves, CLK, RESET_B and the data pins held at one level."""
    found = {pin: QUIET_SLEW_NS, "CLK": QUIET_SLEW_NS, "RESET_B": QUIET_SLEW_NS}
    found.update({other: QUIET_SLEW_NS for other in held})
    if kind in ("setup", "hold"):
        found.update({pin: pin_slew, "CLK": clock_slew})
    elif kind in ("recovery", "removal"):
        found.update({"CLK": clock_slew, "RESET_B": pin_slew})
    elif kind in ("clock_high", "clock_low"):
        found["CLK"] = pin_slew
    elif kind == "reset_low":
        found["RESET_B"] = pin_slew
    else:
        raise CharacteriseError("no constraint kind %s" % kind)
    return found


def long_time(first_ramp, second_ramp):
    """A setup or recovery long enough that the delay no longer depends on it."""
    return (first_ramp + second_ramp) / 2 + SETTLE_NS


def trial(measure, at, clock_slew, pin_slew):
    """The inputs of one run at time at. The measured edge comes as early as the arc's own edges allow."""
    kind, option, pin = measure.kind, measure.option, measure.pin
    held = dict(measure.levels)
    slews = slews_of(kind, clock_slew, pin_slew, pin, held)
    clock_ramp, data_ramp, reset_ramp = ramp(slews["CLK"]), ramp(slews[pin]), ramp(slews["RESET_B"])

    def timeline(data, clock=0):
        return Timeline(dict({pin: data, "CLK": clock, "RESET_B": 0}, **held), slews)

    if kind in ("setup", "hold"):
        # the pin's level at the CLK rise: a hold rise_constraint has it rising after the edge
        level = option if kind == "setup" else 1 - option
        value = measure.captured(level)
        if measure.captured(1 - level) == value:
            raise CharacteriseError("%s: an edge of %s leaves the next state at %d" % (measure.edge, pin, value))
        timeline_ = timeline(1 - level)
        free = released(timeline_)
        if value == 0:
            free = preload(timeline_, free, clock_ramp)
        if kind == "setup":
            edge = free + max(at + data_ramp / 2, clock_ramp / 2)
            timeline_.toggle(pin, edge - at)
        else:
            lead = max(long_time(data_ramp, clock_ramp), -at + data_ramp + GAP_NS)
            edge = free + lead + data_ramp / 2
            timeline_.toggle(pin, edge - lead)
            timeline_.toggle(pin, edge + at)
        timeline_.toggle("CLK", edge)
        return Trial(timeline_, edge, free, bool(value))

    # the other kinds run through a pin that the next state follows
    if (measure.captured(0), measure.captured(1)) != (0, 1):
        raise CharacteriseError("%s: the next state '%s' does not follow %s" % (measure.edge, measure.next_state, pin))

    if kind in ("recovery", "removal"):
        timeline_ = timeline(1)
        free = FIRST_EDGE_NS
        release = at if kind == "recovery" else -at
        edge = free + max(release + reset_ramp / 2, clock_ramp / 2)
        timeline_.toggle("RESET_B", edge - release)
        timeline_.toggle("CLK", edge)
        return Trial(timeline_, edge, free, kind == "recovery", disturbance=kind == "removal")

    if kind == "clock_high":
        timeline_ = timeline(1 - option)
        free = released(timeline_)
        if option == 0:
            free = preload(timeline_, free, clock_ramp)
        lead = long_time(data_ramp, clock_ramp)
        edge = free + lead + data_ramp / 2
        timeline_.toggle(pin, edge - lead)
        timeline_.toggle("CLK", edge)
        timeline_.toggle("CLK", edge + at)
        return Trial(timeline_, edge, free, bool(option))

    if kind == "clock_low":
        timeline_ = timeline(1 - option, clock=1)
        free = released(timeline_)
        if option == 0:
            free = preload(timeline_, free, clock_ramp)
        timeline_.toggle(pin, free + data_ramp / 2)
        free += data_ramp + GAP_NS
        edge = free + at + clock_ramp / 2
        timeline_.toggle("CLK", edge - at)
        timeline_.toggle("CLK", edge)
        return Trial(timeline_, edge, free, bool(option))

    # RESET_B low pulse with Q high before it, at CLK low (option 0) or CLK high (option 1)
    timeline_ = timeline(1)
    free = released(timeline_)
    if option:
        timeline_.toggle("CLK", free + clock_ramp / 2)
        free += clock_ramp + GAP_NS
    else:
        free = preload(timeline_, free, clock_ramp)
    edge = free + reset_ramp / 2
    timeline_.toggle("RESET_B", edge)
    timeline_.toggle("RESET_B", edge + at)
    return Trial(timeline_, edge, free, False)


def deck(cell, corner, netlist, ports, trial_, title, settings=engine.SETTINGS):
    vdd = corner.vdd
    pins = tuple(trial_.timeline.initial)
    # the kit's flip-flop has no VREF, so only the other rails are required
    unknown = [port for port in ports if port not in pins + OUTPUTS + library.RAILS]
    missing = [port for port in pins + OUTPUTS + ("VDD", "VSS") if port not in ports]
    if unknown or missing:
        raise CharacteriseError("%s: the netlist's ports %s are not %s"
                                % (cell, " ".join(ports), " ".join(pins + OUTPUTS + library.RAILS)))
    lines = engine.header(title, corner, netlist, settings)
    lines += [f"vVDD VDD 0 {vdd:g}", "vVSS VSS 0 0"]
    if "VREF" in ports:
        lines.append("vVREF VREF 0 %g" % engine.level(library.BIAS["VREF"], vdd))
    lines += [f"v{pin} {pin} 0 {trial_.timeline.pwl(pin, 0.0, vdd)}" for pin in pins]
    lines.append("xdut %s %s" % (" ".join(ports), cell))
    lines += [f"cload_{output} {output} 0 {LOAD_PF}p" for output in OUTPUTS]

    # the preamble runs coarse, and the grid covers the measured edges from where Q is first watched
    stop = trial_.stop
    elements, tran = engine.transient(settings, trial_.watch_from, stop, stop, digits=9)
    lines += elements
    middle = vdd * engine.OUTPUT_PCT / 100.0
    output = OUTPUT.lower()
    lines += [
        ".control", "set noaskquit",
        tran,
        f"meas tran m_before find v({output}) at={trial_.watch_from:.9g}n",
        f"meas tran m_after find v({output}) at={stop - WINDOW_NS / 10:.9g}n",
        f"meas tran m_peak max v({output}) from={trial_.watch_from:.9g}n to={stop:.9g}n",
        # meas echoes its own line with more words, so the figures are printed under other names
        "let before = m_before",
        "let after = m_after",
        "let peak = m_peak",
        "print before after peak",
    ]
    if not trial_.disturbance:
        # the crossing is measured only where Q has ended at the new rail, because a failed meas is an error
        if trial_.output_rises:
            condition, edge_name = f"after > {vdd * (1 - SETTLED):.6g}", "rise"
        else:
            condition, edge_name = f"after < {vdd * SETTLED:.6g}", "fall"
        lines += [
            f"if {condition}",
            f"meas tran m_cross when v({output})={middle:g} {edge_name}=1 td={trial_.watch_from:.9g}n",
            "let cross = m_cross",
            "print cross",
            "end",
        ]
    lines += [f"echo \"{engine.END_MARK}\"", ".endc", ".end"]
    return lines


def read_run(log, trial_, vdd, where):
    """The figure of one run: Q's delay in ns, or for a disturbance its peak in volts; None where Q did not
    take the new value."""
    values = engine.read_values(log, ["before", "after", "peak"], where)
    start_rail = 0.0 if trial_.output_rises or trial_.disturbance else vdd
    if abs(values["before"] - start_rail) > SETTLED * vdd:
        raise CharacteriseError("%s: Q is at %.3g V before the edge, not at its starting rail"
                                % (where, values["before"]))
    if trial_.disturbance:
        if values["after"] > SETTLED * vdd:
            return None
        return values["peak"]
    end_rail = vdd if trial_.output_rises else 0.0
    if abs(values["after"] - end_rail) > SETTLED * vdd:
        return None
    cross = engine.read_values(log, ["cross"], where)["cross"] * 1e9
    return cross - trial_.edge


def simulate(cell, corner, netlist, ports, trial_, folder, where, settings=engine.SETTINGS):
    engine.run(folder, deck(cell, corner, netlist, ports, trial_, where, settings), ["before", "after", "peak"], where)
    with open(os.path.join(folder, "run.log")) as file:
        return read_run(file.read(), trial_, corner.vdd, where)


def pulse(kind):
    return kind in ("clock_high", "clock_low", "reset_low")


def reference(cell, corner, netlist, ports, measure, clock_slew, pin_slew, folder, point, settings=engine.SETTINGS):
    """Q's delay at a long setup or recovery, or after a wide pulse."""
    long = WIDE_NS if pulse(measure.kind) else LONG_NS
    where = "%s, reference at %g ns" % (point, long)
    value = simulate(cell, corner, netlist, ports, trial(measure, long, clock_slew, pin_slew), folder, where,
                     settings)
    if value is None or value <= 0:
        raise CharacteriseError("%s: Q does not take the new value" % where)
    return value


def find_point(cell, corner, netlist, ports, measure, clock_slew, pin_slew, start, folder, point, base,
               settings=engine.SETTINGS, half_width=None, tolerance=TOLERANCE_NS):
    """(least time, runs) at one grid point; base is the reference delay, and None for removal."""

    def figure(at):
        where = "%s, time %.4g ns" % (point, at)
        return simulate(cell, corner, netlist, ports, trial(measure, at, clock_slew, pin_slew), folder, where,
                        settings)

    if measure.kind == "removal":
        limit, base = DISTURBANCE * corner.vdd, 0.0
    else:
        limit = (1 + SLOWER) * base
    floor = 0.0 if pulse(measure.kind) else None
    return search(figure, limit, start, point, floor, base, tolerance, half_width=half_width)


# Tables

@dataclass(frozen=True)
class Table:
    group: str       # Liberty timing_type, or min_pulse_width
    constraint: str  # rise or fall
    pin: str
    measures: tuple  # variants, of which the greatest is written


def data_variants(kind, option, pin, data, next_state):
    """Measures of one setup or hold table of pin: for each value that Q can take, the first levels of the
    other data pins under which the pin's edge changes the next state to that value."""
    others = [other for other in data if other != pin]
    level = option if kind == "setup" else 1 - option
    found = {}
    for levels in logic.assignments(others):
        measure = Measure(kind, option, pin, tuple(levels.items()), next_state)
        value = measure.captured(level)
        if measure.captured(1 - level) != value and value not in found:
            found[value] = measure
    return tuple(found.values())


def tables(cell):
    """The tables of a flip-flop of flipcapture/library.py, in a fixed order: setup and hold of every data pin,
    recovery and removal, and the pulse widths."""
    pins = sequential.roles(cell)
    if (pins["clock"], pins["clear"]) != (["CLK"], ["RESET_B"]):
        raise CharacteriseError("%s: the constraint decks drive CLK and RESET_B, not %s and %s"
                                % (cell, pins["clock"][0], pins["clear"][0]))
    data, next_state = pins["data"], sequential.flop(cell).next_state
    found = []
    for pin in data:
        for group, kind in (("setup_rising", "setup"), ("hold_rising", "hold")):
            for constraint, option in (("rise", 1), ("fall", 0)):
                found.append(Table(group, constraint, pin, data_variants(kind, option, pin, data, next_state)))
    pin, levels = sequential.plain_data(cell)
    through = dict(pin=pin, levels=tuple(levels.items()), next_state=next_state)
    found += [
        Table("recovery_rising", "rise", "RESET_B", (Measure("recovery", 1, **through),)),
        Table("removal_rising", "rise", "RESET_B", (Measure("removal", 1, **through),)),
        Table("min_pulse_width", "rise", "CLK", (Measure("clock_high", 1, **through),
                                                 Measure("clock_high", 0, **through))),
        Table("min_pulse_width", "fall", "CLK", (Measure("clock_low", 1, **through),
                                                 Measure("clock_low", 0, **through))),
        Table("min_pulse_width", "fall", "RESET_B", (Measure("reset_low", 0, **through),
                                                     Measure("reset_low", 1, **through))),
    ]
    return tuple(found)


EDGES = {
    "setup": ("{pin} fall", "{pin} rise"),
    "hold": ("{pin} fall after CLK", "{pin} rise after CLK"),
    "recovery": (None, "RESET_B rise"),
    "removal": (None, "RESET_B rise"),
    "clock_high": ("CLK high, Q falls", "CLK high, Q rises"),
    "clock_low": ("CLK low, Q falls", "CLK low, Q rises"),
    "reset_low": ("RESET_B low at CLK low", "RESET_B low at CLK high"),
}


def order(rows, columns):
    """Grid points row by row, every other row backwards, so that each point follows a neighbour."""
    found = []
    for row in range(rows):
        found += [(row, column) for column in (range(columns) if row % 2 == 0 else reversed(range(columns)))]
    return found


def chain_job(cell, corner, netlist, ports, table, measure, folder):
    """{(row, column): (time, runs)} of one table, each point started from the one before. The reference
    delay is run once for each row of a constraint table, because a long setup leaves no trace of the
    data slew, and for each point of a pulse width."""
    pulse_width = table.group == "min_pulse_width"
    rows = 1 if pulse_width else len(CONSTRAINT_SLEWS_NS)
    found, references = {}, {}
    start = START_NS[measure.kind]
    for row, column in order(rows, len(CONSTRAINT_SLEWS_NS)):
        clock_slew = None if pulse_width else CONSTRAINT_SLEWS_NS[row]
        pin_slew = CONSTRAINT_SLEWS_NS[column]
        point = ConstraintPoint(cell, corner.name, table.group, measure.edge, clock_slew, pin_slew, table.pin)
        runs = 0
        if measure.kind == "removal":
            base = None
        else:
            key = column if pulse_width else row
            if key not in references:
                references[key] = reference(cell, corner, netlist, ports, measure, clock_slew, pin_slew, folder,
                                            point)
                runs += 1
            base = references[key]
        value, search_runs = find_point(cell, corner, netlist, ports, measure, clock_slew, pin_slew, start, folder,
                                        point, base)
        found[(row, column)] = (value + GUARD_NS, runs + search_runs)
        start = value
    return found


def constraint_tables(cell, corner, netlist, work, jobs):
    """Tables in ns as {group: {pin: {constraint: rows}}}, a pulse width's rows being one row of values, and the
    runs of each point in the same shape. Where a table has several variants, each point holds the greatest."""
    ports = engine.read_netlist(cell, netlist)
    cell_tables = tables(cell)
    tasks = []
    for table in cell_tables:
        for variant, measure in enumerate(table.measures):
            name = f"{table.group}_{table.pin}_{table.constraint}_{variant}"
            tasks.append(((table, variant), (cell, corner, netlist, ports, table, measure,
                                             os.path.join(work, cell, name))))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(key, pool.submit(chain_job, *arguments)) for key, arguments in tasks]
        try:
            chains = {key: future.result() for key, future in futures}
        except BaseException:
            # the tables are not written, so the chains that have not begun are dropped
            pool.shutdown(cancel_futures=True)
            raise

    found_tables, runs = {}, {}
    columns = range(len(CONSTRAINT_SLEWS_NS))
    for table in cell_tables:
        rows = range(1) if table.group == "min_pulse_width" else range(len(CONSTRAINT_SLEWS_NS))
        picked = {point: greatest([chains[(table, variant)][point] for variant in range(len(table.measures))])
                  for point in ((row, column) for row in rows for column in columns)}
        values = [[picked[(row, column)][0] for column in columns] for row in rows]
        counts_ = [[picked[(row, column)][1] for column in columns] for row in rows]
        if table.group == "min_pulse_width":
            values, counts_ = values[0], counts_[0]
        found_tables.setdefault(table.group, {}).setdefault(table.pin, {})[table.constraint] = values
        runs.setdefault(table.group, {}).setdefault(table.pin, {})[table.constraint] = counts_
    return found_tables, runs


def counts(runs):
    """Every run count of a nested structure, in order."""
    if isinstance(runs, dict):
        return [count for value in runs.values() for count in counts(value)]
    if isinstance(runs, list):
        return [count for value in runs for count in counts(value)]
    return [runs]


def report(tables, runs):
    lines = []
    for group, by_pin in tables.items():
        for pin, by_constraint in by_pin.items():
            for constraint, values in by_constraint.items():
                counted = runs[group][pin][constraint]
                if group == "min_pulse_width":
                    lines.append(f"{group} {pin} {constraint}_constraint (ns), {pin} slew "
                                 + " ".join("%g" % slew for slew in CONSTRAINT_SLEWS_NS))
                    lines.append("  " + " ".join("%8.4f" % value for value in values))
                    lines.append("  runs " + " ".join("%d" % count for count in counted))
                    continue
                lines.append(f"{group} {pin} {constraint}_constraint (ns), rows CLK slew, columns {pin} slew "
                             + " ".join("%g" % slew for slew in CONSTRAINT_SLEWS_NS))
                for slew, row, row_runs in zip(CONSTRAINT_SLEWS_NS, values, counted):
                    lines.append("  %-5g" % slew + " ".join("%8.4f" % value for value in row)
                                 + "   runs " + " ".join("%d" % count for count in row_runs))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", choices=engine.CORNERS, required=True)
    parser.add_argument("--netlist", help="default: " + engine.EXTRACTED)
    parser.add_argument("--work", default="build/constraints")
    parser.add_argument("--jobs", type=int, default=engine.cores())
    args = parser.parse_args(argv)
    netlist = args.netlist or engine.EXTRACTED.format(cell=args.cell)
    began = time.monotonic()
    try:
        corner = engine.corners()[args.corner]
        found, runs = constraint_tables(args.cell, corner, netlist, args.work, args.jobs)
    except (CharacteriseError, OSError) as error:
        print("error:", error, file=sys.stderr)
        return 1
    every = counts(runs)
    print(report(found, runs))
    print("runs %d (per point: mean %.1f, max %d), wall time %.0f s"
          % (sum(every), sum(every) / len(every), max(every), time.monotonic() - began))
    return 0


if __name__ == "__main__":
    sys.exit(main())
