"""Second check of a flip-flop's constraint tables: fresh ngspice runs at the written value and 10 ps short of it."""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy

from flipcapture import engine, libfile, library
from flipcapture.engine import CharacteriseError

CELL = "dfrbp_1"

# Signoff's arcs check takes its point from the first two slews of each axis of a constraint table, and the
# first slew of a pulse width, so we check the last row and column and the last slew.
POINT = -1

SHORT_NS = 0.010
SLOWER = 0.10
DISTURBANCE = 0.10
SETTLED = 0.10
LOAD_PF = 0.01
QUIET_SLEW_NS = 0.1
RAMP_PER_SLEW = 100.0 / (engine.SLEW_PCT[1] - engine.SLEW_PCT[0])

# stimulus timing
FIRST_NS = 0.1
GAP_NS = 0.5
PRELOAD_HIGH_NS = 1.0
SETTLE_NS = 0.5
LONG_NS = 2.0
WINDOW_NS = 1.5

# setup sweep
SWEEP_STEP_PS = 5
SWEEP_MARGIN_PS = 50
SWEEP_MAX_STEPS = 40
AGREEMENT_NS = 0.005

WAVE_FILE = "q.data"
OUTPUTS = ("Q", "Q_N")
INPUTS = ("D", "CLK", "RESET_B")


@dataclass(frozen=True)
class Check:
    group: str
    constraint: str
    pin: str
    related: str
    kind: str
    # the value Q takes, or for a RESET_B pulse the CLK level. The table holds the greatest of the variants.
    variants: tuple
    # a cell with more data pins: for each variant, the (pin, level) of the data pins that do not move
    held: tuple = ()

    @property
    def name(self):
        return f"{self.group} {self.constraint}_constraint {self.pin}"

    @property
    def pulse(self):
        return self.group == "min_pulse_width"

    def levels(self, number):
        return self.held[number] if self.held else ()

    @property
    def moving(self):
        """The data pin that moves, or D, which sets Q's value in the other kinds of run."""
        return self.pin if self.kind in ("setup", "hold") else "D"

    @property
    def captured_level(self):
        """The moving pin's level at the CLK rise in a setup or hold run: a rise_constraint has the pin rising
        before the edge in setup and after it in hold. None in the other kinds."""
        if self.kind not in ("setup", "hold"):
            return None
        return int((self.constraint == "rise") == (self.kind == "setup"))

    def run(self, number, at, clock_slew, pin_slew):
        """The scenario of the variant numbered number at time at."""
        return scenario(self.kind, self.variants[number], at, clock_slew, pin_slew, self.moving, self.levels(number),
                        self.captured_level)


# A hold rise_constraint has D rising after the CLK rise, so Q takes 0.
CHECKS = (
    Check("setup_rising", "rise", "D", "CLK", "setup", (1,)),
    Check("setup_rising", "fall", "D", "CLK", "setup", (0,)),
    Check("hold_rising", "rise", "D", "CLK", "hold", (0,)),
    Check("hold_rising", "fall", "D", "CLK", "hold", (1,)),
    Check("recovery_rising", "rise", "RESET_B", "CLK", "recovery", (1,)),
    Check("removal_rising", "rise", "RESET_B", "CLK", "removal", (0,)),
    Check("min_pulse_width", "rise", "CLK", "CLK", "clock_high", (1, 0)),
    Check("min_pulse_width", "fall", "CLK", "CLK", "clock_low", (1, 0)),
    Check("min_pulse_width", "fall", "RESET_B", "RESET_B", "reset_low", (0, 1)),
)

# sdfrbp_1 takes D while SE is low and SI while it is high. D's tables run with SE low and SI low, SI's with SE
# high and D low, and the other tables as dfrbp_1's with SE and SI low. SE's edge changes the value taken only
# where D and SI differ, and then Q moves either way, so each SE table has both.
PLAIN = (("SI", 0), ("SE", 0))
SCAN = (("D", 0), ("SE", 1))
SCAN_LOW, SCAN_HIGH = (("D", 1), ("SI", 0)), (("D", 0), ("SI", 1))
SCAN_CHECKS = (
    Check("setup_rising", "rise", "D", "CLK", "setup", (1,), (PLAIN,)),
    Check("setup_rising", "fall", "D", "CLK", "setup", (0,), (PLAIN,)),
    Check("hold_rising", "rise", "D", "CLK", "hold", (0,), (PLAIN,)),
    Check("hold_rising", "fall", "D", "CLK", "hold", (1,), (PLAIN,)),
    Check("setup_rising", "rise", "SI", "CLK", "setup", (1,), (SCAN,)),
    Check("setup_rising", "fall", "SI", "CLK", "setup", (0,), (SCAN,)),
    Check("hold_rising", "rise", "SI", "CLK", "hold", (0,), (SCAN,)),
    Check("hold_rising", "fall", "SI", "CLK", "hold", (1,), (SCAN,)),
    # SE rising before the edge takes SI, and SE rising after it leaves D taken
    Check("setup_rising", "rise", "SE", "CLK", "setup", (1, 0), (SCAN_HIGH, SCAN_LOW)),
    Check("setup_rising", "fall", "SE", "CLK", "setup", (1, 0), (SCAN_LOW, SCAN_HIGH)),
    Check("hold_rising", "rise", "SE", "CLK", "hold", (1, 0), (SCAN_LOW, SCAN_HIGH)),
    Check("hold_rising", "fall", "SE", "CLK", "hold", (1, 0), (SCAN_HIGH, SCAN_LOW)),
    Check("recovery_rising", "rise", "RESET_B", "CLK", "recovery", (1,), (PLAIN,)),
    Check("removal_rising", "rise", "RESET_B", "CLK", "removal", (0,), (PLAIN,)),
    Check("min_pulse_width", "rise", "CLK", "CLK", "clock_high", (1, 0), (PLAIN, PLAIN)),
    Check("min_pulse_width", "fall", "CLK", "CLK", "clock_low", (1, 0), (PLAIN, PLAIN)),
    Check("min_pulse_width", "fall", "RESET_B", "RESET_B", "reset_low", (0, 1), (PLAIN, PLAIN)),
)

CELL_CHECKS = {"dfrbp_1": CHECKS, "sdfrbp_1": SCAN_CHECKS}


def checks(cell):
    if cell not in CELL_CHECKS:
        raise CharacteriseError("%s has no constraint checks here, only %s" % (cell, ", ".join(CELL_CHECKS)))
    return CELL_CHECKS[cell]


@dataclass(frozen=True)
class Entry:
    """The written value at the checked point of one table."""
    value: float
    clock_slew: float  # None for a pulse width
    pin_slew: float


def where(cell, check, corner_name, entry):
    text = f"{cell} {check.name} at {corner_name}"
    if entry is None:
        return text
    if entry.clock_slew is not None:
        text += f", CLK slew {entry.clock_slew:g} ns"
    return text + f", {check.pin} slew {entry.pin_slew:g} ns"


# Liberty

def numbers(table, name):
    try:
        rows = [[float(value) for value in row] for row in table.get_array(name)]
    except Exception as error:
        raise CharacteriseError("cannot read %s (%s)" % (name, error))
    if not rows or not all(rows) or not all(math.isfinite(value) for row in rows for value in row):
        raise CharacteriseError("%s has an empty row or a value that is not finite" % name)
    return rows


def index(table, name):
    rows = numbers(table, name)
    if len(rows) != 1 or len(rows[0]) < 2 or any(b <= a for a, b in zip(rows[0], rows[0][1:])):
        raise CharacteriseError("%s is not one rising row of two or more slews" % name)
    return rows[0]


def entry_of(table, pulse):
    first = index(table, "index_1")
    values = numbers(table, "values")
    if pulse:
        if len(values) != 1 or len(values[0]) != len(first):
            raise CharacteriseError("the values are not one row of %d" % len(first))
        return Entry(values[0][POINT], None, first[POINT])
    second = index(table, "index_2")
    if len(values) != len(first) or any(len(row) != len(second) for row in values):
        raise CharacteriseError("the values are not %d by %d" % (len(first), len(second)))
    return Entry(values[POINT][POINT], first[POINT], second[POINT])


def attribute(group, name):
    value = group.get(name)
    if value is None:
        raise CharacteriseError("no %s" % name)
    return str(value).strip('"')


def read_liberty(path, cell, corner):
    """{check: Entry} of every table; a missing file, cell, group or table, or a garbled one, fails."""
    try:
        parsed = libfile.parse(path)
    except libfile.LibertyFileError as error:
        raise CharacteriseError(str(error))
    try:
        if attribute(parsed, "time_unit") != "1ns":
            raise CharacteriseError("the time unit is %s, not 1ns" % attribute(parsed, "time_unit"))
        volts, temp = float(attribute(parsed, "nom_voltage")), float(attribute(parsed, "nom_temperature"))
    except (CharacteriseError, ValueError) as error:
        raise CharacteriseError("%s: %s" % (path, error))
    if not math.isclose(volts, corner.vdd) or not math.isclose(temp, corner.temp):
        raise CharacteriseError("%s is at %g V, %g C, not the %s corner (%g V, %g C)"
                                % (path, volts, temp, corner.name, corner.vdd, corner.temp))
    cells = [group for group in parsed.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(cells) != 1:
        raise CharacteriseError("%s holds %d cells %s, not one" % (path, len(cells), cell))
    pins = {str(pin.args[0]).strip('"'): pin for pin in cells[0].get_groups("pin")}

    found = {}
    for check in checks(cell):
        named = "%s: %s" % (path, where(cell, check, corner.name, None))
        if check.pin not in pins:
            raise CharacteriseError("%s: no pin %s" % (named, check.pin))
        groups = [timing for timing in pins[check.pin].get_groups("timing")
                  if str(timing.get("timing_type")) == check.group
                  and str(timing.get("related_pin")).strip('"') == check.related]
        if len(groups) != 1:
            raise CharacteriseError("%s: %d %s groups related to %s, not one"
                                    % (named, len(groups), check.group, check.related))
        tables = groups[0].get_groups(f"{check.constraint}_constraint")
        if len(tables) != 1:
            raise CharacteriseError("%s: %d tables, not one" % (named, len(tables)))
        try:
            found[check] = entry_of(tables[0], check.pulse)
        except CharacteriseError as error:
            raise CharacteriseError("%s: %s" % (named, error))
    return found


# Stimulus

def ramp(slew):
    return slew * RAMP_PER_SLEW


class Wave:
    """One input: a starting level and the 50 % times of its toggles, each ramped at the pin's slew."""

    def __init__(self, level, slew):
        self.level = level
        self.ramp = ramp(slew)
        self.edges = []

    def toggle(self, at):
        self.edges.append(at)

    def end(self):
        return self.edges[-1] + self.ramp / 2 if self.edges else 0.0

    def fraction(self, at):
        """Level between 0 and 1. Each edge rules from halfway to the edge before it to halfway to the next,
        so two edges closer than a ramp meet in a point below the rail and both keep their 50 % times."""
        level, edges = self.level, self.edges
        for number, edge in enumerate(edges):
            following = edges[number + 1] if number + 1 < len(edges) else math.inf
            if at < (edge + following) / 2:
                rising = level == 0
                step = 0.5 + (at - edge) / self.ramp
                return min(1.0, max(0.0, step if rising else 1.0 - step))
            level = 1 - level
        return float(level)

    def pwl(self, vdd):
        edges = self.edges
        if any(b <= a for a, b in zip(edges, edges[1:])):
            raise CharacteriseError("the toggles %s are not in time order" % edges)
        if edges and edges[0] - self.ramp / 2 < 0:
            raise CharacteriseError("an edge at %.4g ns starts before the run" % edges[0])
        times = {0.0}
        for number, edge in enumerate(edges):
            low = (edges[number - 1] + edge) / 2 if number else 0.0
            high = (edge + edges[number + 1]) / 2 if number + 1 < len(edges) else math.inf
            times.update(at for at in (edge - self.ramp / 2, edge + self.ramp / 2) if low <= at <= high)
            if number + 1 < len(edges):
                times.add(high)
        # Two times a rounding apart would print as one time twice, which ngspice refuses.
        times = sorted({round(at, 9) for at in times})
        points = " ".join("%.9gn %.9g" % (at, round(vdd * self.fraction(at), 9)) for at in times)
        return f"pwl({points})"


@dataclass
class Run:
    waves: dict
    edge: float    # 50 % time of the edge that Q answers
    watch: float   # Q sits at its starting level here
    start: int
    end: int       # equal to start where Q must not move

    @property
    def stop(self):
        return max(wave.end() for wave in self.waves.values()) + WINDOW_NS

    @property
    def disturbance(self):
        return self.start == self.end


def slews(kind, clock_slew, pin_slew, pin="D", held=()):
    """Slew of every input; the data pins that do not move get the quiet slew."""
    quiet = QUIET_SLEW_NS
    found = dict({pin: quiet, "CLK": quiet, "RESET_B": quiet}, **{other: quiet for other in held})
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


def release(waves, free):
    wave = waves["RESET_B"]
    wave.toggle(free + wave.ramp / 2)
    return free + wave.ramp + GAP_NS


def preload(waves, free):
    """A CLK pulse, high or low from where CLK sits, whose rising edge stores D."""
    wave = waves["CLK"]
    first = free + wave.ramp / 2
    second = first + wave.ramp + PRELOAD_HIGH_NS
    wave.toggle(first)
    wave.toggle(second)
    return second + wave.ramp / 2 + GAP_NS


def long_setup(waves, pin="D"):
    return (waves[pin].ramp + waves["CLK"].ramp) / 2 + SETTLE_NS


def scenario(kind, variant, at, clock_slew, pin_slew, pin="D", held=(), level=None):
    """The inputs of one run at time at (ns). pin is the data pin that moves, or in a recovery, removal or pulse
    run the one that sets Q's value, and held gives the levels of the data pins that do not move. In setup and
    hold, level is the pin's level at the CLK rise where that is not the value Q takes (SE's edges)."""
    held = dict(held)
    slew = slews(kind, clock_slew, pin_slew, pin, held)

    def inputs(data, clock=0):
        waves = {pin: Wave(data, slew[pin]), "CLK": Wave(clock, slew["CLK"]), "RESET_B": Wave(0, slew["RESET_B"])}
        waves.update({other: Wave(value, slew[other]) for other, value in held.items()})
        return waves

    if kind in ("setup", "hold"):
        value = variant
        waves = inputs(1 - (value if level is None else level))
        free = release(waves, FIRST_NS)
        if value == 0:
            free = preload(waves, free)
        data, clock = waves[pin], waves["CLK"]
        if kind == "setup":
            edge = free + max(clock.ramp / 2, at + data.ramp / 2)
            data.toggle(edge - at)
        else:
            lead = max(long_setup(waves, pin), -at + data.ramp + GAP_NS)
            edge = free + lead + data.ramp / 2
            data.toggle(edge - lead)
            data.toggle(edge + at)
        clock.toggle(edge)
        return Run(waves, edge, free, 1 - value, value)

    if kind in ("recovery", "removal"):
        waves = inputs(1)
        reset, clock = waves["RESET_B"], waves["CLK"]
        lead = at if kind == "recovery" else -at
        edge = FIRST_NS + max(clock.ramp / 2, lead + reset.ramp / 2)
        reset.toggle(edge - lead)
        clock.toggle(edge)
        return Run(waves, edge, FIRST_NS, 0, 1 if kind == "recovery" else 0)

    if kind == "clock_high":
        value = variant
        waves = inputs(1 - value)
        free = release(waves, FIRST_NS)
        if value == 0:
            free = preload(waves, free)
        waves[pin].toggle(free + waves[pin].ramp / 2)
        edge = free + waves[pin].ramp / 2 + long_setup(waves, pin)
        waves["CLK"].toggle(edge)
        waves["CLK"].toggle(edge + at)
        return Run(waves, edge, free, 1 - value, value)

    if kind == "clock_low":
        # D moves while CLK is high, so the master sees it only during the low pulse
        value = variant
        waves = inputs(1 - value, clock=1)
        free = release(waves, FIRST_NS)
        if value == 0:
            free = preload(waves, free)
        waves[pin].toggle(free + waves[pin].ramp / 2)
        watch = free
        free += waves[pin].ramp + GAP_NS
        fall = free + waves["CLK"].ramp / 2
        waves["CLK"].toggle(fall)
        waves["CLK"].toggle(fall + at)
        return Run(waves, fall + at, watch, 1 - value, value)

    # RESET_B low pulse with Q high, at CLK low (variant 0) or CLK high (variant 1)
    waves = inputs(1)
    free = release(waves, FIRST_NS)
    if variant:
        waves["CLK"].toggle(free + waves["CLK"].ramp / 2)
        free += waves["CLK"].ramp + GAP_NS
    else:
        free = preload(waves, free)
    edge = free + waves["RESET_B"].ramp / 2
    waves["RESET_B"].toggle(edge)
    waves["RESET_B"].toggle(edge + at)
    return Run(waves, edge, free, 1, 0)


# Decks

def deck(cell, corner, netlist, ports, run, title):
    inputs = tuple(run.waves)
    unknown = [port for port in ports if port not in inputs + OUTPUTS + library.RAILS]
    missing = [port for port in inputs + OUTPUTS + ("VDD", "VSS") if port not in ports]
    if unknown or missing:
        raise CharacteriseError("%s: the ports %s of %s are not %s"
                                % (cell, " ".join(ports), netlist, " ".join(inputs + OUTPUTS + library.RAILS)))
    vdd = corner.vdd
    lines = engine.header(title, corner, netlist)
    lines += [f"vVDD VDD 0 {vdd:g}", "vVSS VSS 0 0"]
    if "VREF" in ports:
        lines.append("vVREF VREF 0 %g" % engine.level(library.BIAS["VREF"], vdd))
    lines += [f"v{pin} {pin} 0 {run.waves[pin].pwl(vdd)}" for pin in inputs]
    lines.append("xdut %s %s" % (" ".join(ports), cell))
    lines += [f"cload_{output} {output} 0 {LOAD_PF:g}p" for output in OUTPUTS]
    step = library.CELLS[cell].step_ns
    lines += [
        ".control",
        "set noaskquit",
        f"tran {step:g}n {run.stop:.9g}n 0 {step:g}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {WAVE_FILE} v(q)",
        "let points = length(time)",
        "print points",
        f"echo \"{engine.END_MARK}\"",
        ".endc",
        ".end",
    ]
    return lines


def read_wave(text, points, stop, named):
    """(times in ns, volts) of Q; the file must hold exactly the points that ngspice counted, up to the stop."""
    lines = text.splitlines()
    if not lines or lines[0].split() != ["time", "v(q)"]:
        raise CharacteriseError("%s: the wave file does not begin with the heading 'time v(q)'" % named)
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 2 or not all(engine.NUMBER.match(word) for word in words):
            raise CharacteriseError("%s: cannot read line %d of the wave file: '%s'" % (named, number, line.strip()))
        rows.append((float(words[0]) * 1e9, float(words[1])))
    if len(rows) != points:
        raise CharacteriseError("%s: the wave file holds %d points, and ngspice gave %d" % (named, len(rows), points))
    times = numpy.array([row[0] for row in rows])
    volts = numpy.array([row[1] for row in rows])
    if len(rows) < 2 or numpy.any(numpy.diff(times) < 0) or abs(times[-1] - stop) > 1e-6:
        raise CharacteriseError("%s: the wave's times do not run in order from 0 to %.6g ns" % (named, stop))
    return times, volts


@dataclass(frozen=True)
class Wavefigures:
    before: float   # Q at the watch time, V
    after: float    # Q at the stop, V
    peak: float     # the highest Q from the watch time on, V
    crossing: float  # the last 50 % crossing towards Q's end level from the watch time on, ns, or None


def wave_figures(times, volts, run, vdd):
    before = float(numpy.interp(run.watch, times, volts))
    after = float(volts[-1])
    later = times >= run.watch
    peak = float(max(before, volts[later].max())) if later.any() else before
    middle = vdd * engine.OUTPUT_PCT / 100.0
    toward = (volts - middle) * (1.0 if run.end else -1.0)
    found = numpy.nonzero((toward[:-1] < 0) & (toward[1:] >= 0) & (times[1:] >= run.watch))[0]
    crossing = None
    if found.size:
        number = found[-1]
        low, high = toward[number], toward[number + 1]
        crossing = float(times[number] + (times[number + 1] - times[number]) * -low / (high - low))
    return Wavefigures(before, after, peak, crossing)


@dataclass(frozen=True)
class Outcome:
    """One run's figure against its limit: Q's delay (ns) or, where Q must not move, its peak (V). A figure
    of None means that Q did not take the value."""
    figure: float
    limit: float

    @property
    def excess(self):
        return math.inf if self.figure is None else self.figure / self.limit

    @property
    def passes(self):
        return self.figure is not None and self.figure <= self.limit


def delay_limit(reference):
    if reference is None or not reference > 0:
        raise CharacteriseError("the reference delay %r is not positive" % reference)
    return (1 + SLOWER) * reference


def judge(figures, run, vdd, limit, named):
    """The Outcome of one run; limit is ignored where Q must not move."""
    start_rail = run.start * vdd
    if abs(figures.before - start_rail) > SETTLED * vdd:
        raise CharacteriseError("%s: Q is at %.3g V before the edge, not at %.3g V"
                                % (named, figures.before, start_rail))
    if run.disturbance:
        return Outcome(figures.peak, DISTURBANCE * vdd)
    if abs(figures.after - run.end * vdd) > SETTLED * vdd or figures.crossing is None:
        return Outcome(None, limit)
    return Outcome(figures.crossing - run.edge, limit)


def delay_of(figures, run, vdd, named):
    """Q's delay at a reference run, which must take the value."""
    outcome = judge(figures, run, vdd, math.inf, named)
    if outcome.figure is None or outcome.figure <= 0:
        raise CharacteriseError("%s: Q does not take the value" % named)
    return outcome.figure


def read_output(log, wave, run, vdd, named):
    """Wavefigures from ngspice's log and the wave file of one run."""
    points = engine.read_values(log, ["points"], named)["points"]
    if points != int(points):
        raise CharacteriseError("%s: ngspice counts %g points" % (named, points))
    times, volts = read_wave(wave, int(points), run.stop, named)
    return wave_figures(times, volts, run, vdd)


def simulate(cell, corner, netlist, ports, run, folder, named):
    engine.run(folder, deck(cell, corner, netlist, ports, run, named), ["points"], named)
    texts = []
    for name in ("run.log", WAVE_FILE):
        try:
            with open(os.path.join(folder, name)) as file:
                texts.append(file.read())
        except OSError as error:
            raise CharacteriseError("%s: cannot read %s (%s)" % (named, os.path.join(folder, name), error.strerror))
    return read_output(*texts, run, corner.vdd, named)


def worst(outcomes):
    """The outcome nearest to failing, or furthest past it; the first wins a tie."""
    if not outcomes:
        raise CharacteriseError("no outcome to choose from")
    found = outcomes[0]
    for outcome in outcomes[1:]:
        if outcome.excess > found.excess:
            found = outcome
    return found


def verdict(at_value, short):
    """Problems of one table: the worst variant must pass at the written value and fail 10 ps short."""
    problems = []
    if not worst(at_value).passes:
        problems.append("Q is disturbed at the written value")
    if worst(short).passes:
        problems.append("Q is still undisturbed 10 ps short of the written value")
    return problems


# Table check

def describe(outcome, disturbance):
    if disturbance:
        return "Q peak %.4f V (limit %.4f V)" % (outcome.figure, outcome.limit)
    if outcome.figure is None:
        return "Q does not take the value (limit %.5f ns)" % outcome.limit
    return "Q delay %.5f ns (limit %.5f ns)" % (outcome.figure, outcome.limit)


def check_tables(cell, corner, netlist, liberty, work, jobs):
    """(report lines, failures, runs) of every table at its checked point."""
    entries = read_liberty(liberty, cell, corner)
    ports = engine.read_netlist(cell, netlist)

    # every run at once, each in its own folder
    tasks = []
    for check in checks(cell):
        entry = entries[check]
        table_folder = os.path.join(work, f"{check.group}_{check.constraint}_{check.pin}")
        for number, variant in enumerate(check.variants):
            times = [("value", entry.value), ("short", entry.value - SHORT_NS)]
            if check.kind != "removal":
                times.insert(0, ("reference", LONG_NS))
            for label, at in times:
                named = "%s, variant %d, %s at %.7g ns" % (where(cell, check, corner.name, entry), variant, label, at)
                run = check.run(number, at, entry.clock_slew, entry.pin_slew)
                folder = os.path.join(table_folder, f"{variant}_{label}")
                tasks.append(((check, variant, label), run, named,
                              (cell, corner, netlist, ports, run, folder, named)))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(key, run, named, pool.submit(simulate, *arguments)) for key, run, named, arguments in tasks]
        found = {}
        for key, run, named, future in futures:
            try:
                found[key] = (run, named, future.result())
            except CharacteriseError as error:
                found[key] = (run, named, error)

    lines, failures = [], []
    for check in checks(cell):
        entry = entries[check]
        named = where(cell, check, corner.name, entry)
        lines.append("%s: written %.6g ns" % (named, entry.value))
        outcomes = {"value": [], "short": []}
        problems = []
        for variant in check.variants:
            try:
                limit = None
                if check.kind != "removal":
                    run, run_name, figures = found[(check, variant, "reference")]
                    if isinstance(figures, CharacteriseError):
                        raise figures
                    reference = delay_of(figures, run, corner.vdd, run_name)
                    limit = delay_limit(reference)
                    lines.append("  variant %d, reference at %g ns: Q delay %.5f ns" % (variant, LONG_NS, reference))
                for label in ("value", "short"):
                    run, run_name, figures = found[(check, variant, label)]
                    if isinstance(figures, CharacteriseError):
                        raise figures
                    outcome = judge(figures, run, corner.vdd, limit, run_name)
                    outcomes[label].append(outcome)
                    at = entry.value - (SHORT_NS if label == "short" else 0.0)
                    lines.append("  variant %d, at %.6g ns: %s, %s" % (variant, at, describe(outcome, run.disturbance),
                                                                      "undisturbed" if outcome.passes else "disturbed"))
            except CharacteriseError as error:
                problems.append(str(error))
        if not problems:
            problems = verdict(outcomes["value"], outcomes["short"])
        lines.append("  %s" % ("pass" if not problems else "FAIL: " + "; ".join(problems)))
        failures += ["%s: %s" % (named, problem) for problem in problems]
    return lines, failures, len(tasks)


# Setup sweep

def agrees(swept, written):
    return abs(swept - written) <= AGREEMENT_NS + 1e-9


def sweep_start_ps(written):
    """The first step: on the 5 ps grid, at least 50 ps over the written value."""
    return SWEEP_STEP_PS * math.ceil((written * 1000 + SWEEP_MARGIN_PS) / SWEEP_STEP_PS - 1e-9)


def sweep(figure, start_ps, named, max_steps=SWEEP_MAX_STEPS):
    """(least passing time in ns, lines, runs) from figure(at) -> Outcome, stepping down from start_ps."""
    lines = []
    for step in range(max_steps):
        at = (start_ps - step * SWEEP_STEP_PS) / 1000.0
        outcome = figure(at)
        lines.append("  at %.3f ns: %s, %s" % (at, describe(outcome, False),
                                               "undisturbed" if outcome.passes else "disturbed"))
        if not outcome.passes:
            if step == 0:
                raise CharacteriseError("%s: Q is already disturbed at the first step, %.3f ns" % (named, at))
            return at + SWEEP_STEP_PS / 1000.0, lines, step + 1
    raise CharacteriseError("%s: no disturbed step within %d steps of %.3f ns" % (named, max_steps, start_ps / 1000.0))


def check_sweep(cell, corner, netlist, liberty, work):
    """(report lines, failures, runs) of the setup rise_constraint found again by a 5 ps sweep."""
    check = checks(cell)[0]
    entry = read_liberty(liberty, cell, corner)[check]
    ports = engine.read_netlist(cell, netlist)
    named = where(cell, check, corner.name, entry)
    folder = os.path.join(work, "sweep")

    run = check.run(0, LONG_NS, entry.clock_slew, entry.pin_slew)
    reference_name = "%s, reference at %g ns" % (named, LONG_NS)
    reference = delay_of(simulate(cell, corner, netlist, ports, run, os.path.join(folder, "reference"), reference_name),
                         run, corner.vdd, reference_name)
    limit = delay_limit(reference)

    def figure(at):
        step_run = check.run(0, at, entry.clock_slew, entry.pin_slew)
        step_name = "%s, sweep at %.3f ns" % (named, at)
        figures = simulate(cell, corner, netlist, ports, step_run, os.path.join(folder, "%.0f" % (at * 1000)),
                           step_name)
        return judge(figures, step_run, corner.vdd, limit, step_name)

    swept, steps, runs = sweep(figure, sweep_start_ps(entry.value), named)
    difference = (swept - entry.value) * 1000
    lines = ["%s: sweep in %d ps steps, reference Q delay %.5f ns" % (named, SWEEP_STEP_PS, reference)] + steps
    lines.append("  sweep %.3f ns, written %.6g ns, difference %+.1f ps" % (swept, entry.value, difference))
    failures = []
    if not agrees(swept, entry.value):
        failures.append("%s: the sweep gives %.3f ns and the Liberty %.6g ns, %.1f ps apart"
                        % (named, swept, entry.value, abs(difference)))
    lines.append("  %s" % ("pass" if not failures else "FAIL"))
    return lines, failures, runs + 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("liberty")
    parser.add_argument("--corner", choices=engine.CORNERS, required=True)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--netlist", help="default: " + engine.EXTRACTED)
    parser.add_argument("--work", default="build/constraint_check")
    parser.add_argument("--jobs", type=int, default=engine.cores())
    parser.add_argument("--sweep", action="store_true", help="find the setup rise_constraint again by a 5 ps sweep")
    args = parser.parse_args(argv)
    netlist = args.netlist or engine.EXTRACTED.format(cell=args.cell)
    began = time.monotonic()
    try:
        if args.cell not in library.CELLS or library.CELLS[args.cell].flop is None:
            raise CharacteriseError("%s is no flip-flop of flipcapture/library.py" % args.cell)
        corner = engine.corners()[args.corner]
        if args.sweep:
            lines, failures, runs = check_sweep(args.cell, corner, netlist, args.liberty, args.work)
        else:
            lines, failures, runs = check_tables(args.cell, corner, netlist, args.liberty, args.work, args.jobs)
    except (CharacteriseError, OSError) as error:
        print("error:", error, file=sys.stderr)
        return 1
    print("\n".join(lines))
    print("runs %d, wall time %.0f s" % (runs, time.monotonic() - began))
    for failure in failures:
        print("FAIL", failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
