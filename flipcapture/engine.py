"""The characteriser's run engine: deck text, run settings, the ngspice call and what it writes back."""

import math
import os
import re
import threading
import tomllib
from dataclasses import dataclass, field

import numpy

from flipcapture import library, ngspice, spice

LIMITS = "signoff/flipcapture.limits.toml"
EXTRACTED = "build/extracted/{cell}.spice"
LEF = "cells/{cell}/{cell}.lef"
CORNERS = ("typ", "slow")

SLEWS_NS = (0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1.0)
LOADS_PF = (0.001, 0.004, 0.01, 0.02, 0.04)
MIDDLE = (3, 2)
INPUT_PCT = 50
OUTPUT_PCT = 50
SLEW_PCT = (20, 80)

EDGE_NS = 0.2
HOLD_START_NS = 1.0
SETTLE_NS = 2.0
# A long energy run lets its step grow to a thousandth of the run once the grid has passed, and needs a
# charge tolerance far below the default to follow subthreshold tails of a few picoamps.
LONG_OPTIONS = ".option chgtol=1e-18"
LONG_SHARE = 1e-3
END_MARK = "characterise finished"
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
SUPPLY = "VDD"


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Settings:
    """How a transient steps. Gear integrates under truncation-error control, a breakpoint every grid_ns
    holds the step fine over the measured edges, and after them the step may grow to coarse_ns (to a
    thousandth of a long run). The step check's reference instead caps the step at cap_ns with no grid, and
    where short is true its run ends with the measured edges, because a 0.5 ps cap over a long settling
    tail costs minutes a run."""
    options: str = ".option method=gear trtol=1 reltol=1e-5"
    grid_ns: float = 0.05
    coarse_ns: float = 10.0
    cap_ns: float = None
    short: bool = False


SETTINGS = Settings()
# the timing runs of the arcs that Cell.fine names, where a fast output edge at the lightest load needs more:
# a finer grid, or a finer grid and a tighter tolerance
FINE = {
    "grid": Settings(grid_ns=0.025),
    "tolerance": Settings(options=".option method=gear trtol=1 reltol=1e-6", grid_ns=0.025),
}
REFERENCE = Settings(options=".option method=gear reltol=1e-4", grid_ns=None, cap_ns=0.0005, short=True)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library_name(self):
        volts = ("%.2f" % self.vdd).replace(".", "p")
        temp = ("m%d" % -self.temp) if self.temp < 0 else "%d" % self.temp
        return f"flipcapture_{self.name}_{volts}V_{temp}C"


@dataclass
class Point:
    """One table point of one arc edge: the names that an error message gives."""
    cell: str
    corner: str
    arc: str
    edge: str
    slew_ns: float = None
    load_pf: float = None

    def __str__(self):
        where = f"{self.cell} {self.arc} {self.edge} at {self.corner}"
        if self.slew_ns is not None:
            where += f", slew {self.slew_ns} ns"
        if self.load_pf is not None:
            where += f", load {self.load_pf} pF"
        return where


@dataclass
class CellResult:
    cell: str
    area: float
    # (input, output) -> {"sense": ..., "cell_rise": table, ...}
    arcs: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    # a flip-flop's setup, hold, recovery, removal and pulse-width tables
    constraints: dict = None
    # (input, output) -> {"rise": table, "fall": table} of switching energy, pJ
    energy: dict = field(default_factory=dict)
    # input -> [(when, {"rise": values, "fall": values})] by input slew, pJ, for edges that move no output
    passive: dict = field(default_factory=dict)


def corners(limits_path=LIMITS):
    with open(limits_path, "rb") as file:
        limits = tomllib.load(file)
    found = {}
    for entry in limits.get("corner", []):
        if entry.get("name") in CORNERS:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise CharacteriseError("%s has no corner %s" % (limits_path, ", ".join(missing)))
    return found


def level(expression, vdd):
    try:
        return float(eval(expression, {"__builtins__": {}}, {"vdd": vdd}))
    except Exception as error:
        raise CharacteriseError("cannot read the level '%s': %s" % (expression, error))


def levels(cell, pin, vdd):
    low, high = library.CELLS[cell].levels.get(pin, ("0", "vdd"))
    return level(low, vdd), level(high, vdd)


def area(cell, lef_path=None):
    path = lef_path or LEF.format(cell=cell)
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise CharacteriseError("%s: cannot read its LEF %s (%s)" % (cell, path, error.strerror))
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if size is None:
        raise CharacteriseError("%s: %s has no SIZE" % (cell, path))
    return round(float(size.group(1)) * float(size.group(2)), 4)


def read_subcircuit(cell, path):
    try:
        with open(path) as file:
            text = file.read()
    except OSError:
        raise CharacteriseError("%s: no extracted netlist %s (make extract writes it)" % (cell, path))
    try:
        return spice.subcircuit(text, cell)
    except spice.SpiceError as error:
        raise CharacteriseError("%s: %s: %s" % (cell, path, error))


def read_netlist(cell, path):
    return read_subcircuit(cell, path)[0]


def devices(cell, path):
    """Names of the elements of the cell's netlist that can draw current at DC: transistors, diodes and
    bipolars, and resistors between two of its ports."""
    ports, body = read_subcircuit(cell, path)
    found = []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("."):
            continue
        kind = words[0][0].lower()
        if kind in "xmdq":
            found.append(words[0])
        elif kind == "r" and len(words) > 2 and words[1] != words[2] and {words[1], words[2]} <= set(ports):
            found.append(words[0])
    return found


def without_devices(cell, path):
    """Fails unless the netlist of a cell with no function holds no device, since it gets no leakage figure.
    The extractor's resistors from an untied substrate or well to ground are no device."""
    found = devices(cell, path)
    if found:
        raise CharacteriseError("%s: %s holds %s, and a cell with no function in flipcapture/library.py has no leakage "
                                "state to characterise" % (cell, path, ", ".join(found)))


# Deck text

def header(title, corner, netlist, settings=SETTINGS):
    return [
        title,
        f".lib {ngspice.models()}/cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".include {os.path.abspath(netlist)}",
        settings.options,
    ]


def long_options():
    """The option card of a long energy run, placed after the cell and its loads."""
    return LONG_OPTIONS


def transient(settings, start_ns, end_ns, stop_ns, long=False, digits=6):
    """(element lines, tran card) of a run to stop_ns whose measured edges lie from start_ns to end_ns.

    The grid is a PWL source whose corners are breakpoints, so ngspice lands on each and restarts its step
    small after it. Between start_ns and end_ns that keeps the step within the grid, while the step is
    capped by coarse_ns, or a thousandth of a long run, everywhere else."""
    if stop_ns <= 0 or end_ns < start_ns:
        raise CharacteriseError("a run to %g ns with its edges from %g to %g ns" % (stop_ns, start_ns, end_ns))
    if settings.cap_ns is not None:
        if settings.short:
            stop_ns = min(stop_ns, end_ns)
        return [], f"tran {settings.cap_ns:g}n {stop_ns:.{digits}g}n 0 {settings.cap_ns:g}n"
    grid = settings.grid_ns
    end_ns = min(end_ns, stop_ns)
    count = max(1, math.ceil((end_ns - start_ns) / grid - 1e-9))
    corners = " ".join("%.9gn %d" % (start_ns + index * grid, index % 2) for index in range(count + 1))
    largest = max(settings.coarse_ns, stop_ns * LONG_SHARE) if long else settings.coarse_ns
    elements = [f"vgrid breakpoints 0 pwl({corners})", "rgrid breakpoints 0 1k"]
    return elements, f"tran {grid:g}n {stop_ns:.{digits}g}n 0 {largest:g}n"


def supply_dc_lines():
    """Control lines after the transients: the operating point at the sources' dc levels, which are the
    final state's, and the current that the supply gives there."""
    return ["op", f"let supply_dc = -i(v{SUPPLY.lower()})", "print supply_dc"]


def port_volts(cell, ports, corner, state):
    """Volts on every port but the outputs: rails, biased analog pins and the inputs of one state."""
    info = library.CELLS[cell]
    outputs = library.signal_outputs(info)
    volts = {}
    for port in ports:
        if port == "VDD":
            volts[port] = corner.vdd
        elif port == "VSS":
            volts[port] = 0.0
        elif port in library.analog_pins(info):
            volts[port] = level(library.BIAS[port], corner.vdd)
        elif port in state:
            volts[port] = levels(cell, port, corner.vdd)[state[port]]
        elif port not in outputs:
            raise CharacteriseError("%s: no level for port %s" % (cell, port))
    return volts


def sources(cell, ports, corner, state, waves=None):
    """One source for every port but the outputs, a wave (its dc level and PWL) where one is given."""
    waves = waves or {}
    volts = port_volts(cell, ports, corner, dict(state, **{pin: 0 for pin in waves}))
    lines = [f"v{port} {port} 0 {waves.get(port, '%g' % value)}" for port, value in volts.items()]
    lines.append("xdut %s %s" % (" ".join(ports), cell))
    return lines


def supply_lines(path, outputs=()):
    """Control lines after a transient that write the supply's current and the outputs' voltages, one time
    a line."""
    vectors = " ".join([f"i(v{SUPPLY.lower()})"] + [f"v({output})" for output in outputs])
    return ["set numdgt=12", "set wr_singlescale", "set wr_vecnames", f"wrdata {path} {vectors}"]


# Runs

def read_values(text, names, point, end_mark=END_MARK):
    """The values printed as 'name = number', every one of names; an error line, a cut log or a garbled number fails."""
    try:
        lines = ngspice.check(text, end_mark)
    except ngspice.OutputError as error:
        raise CharacteriseError("%s: %s" % (point, error))
    values = {}
    for line in lines:
        name, equals, number = line.strip().partition("=")
        name = name.strip().lower()
        if not equals or name not in names:
            continue
        number = number.strip()
        if not NUMBER.match(number):
            raise CharacteriseError("%s: cannot read %s = '%s'" % (point, name, number))
        values[name] = float(number)
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacteriseError("%s: no value for %s (no crossing, or a measure that failed)" % (point, ", ".join(missing)))
    return values


# at most this many ngspice runs at once, where limit_runs set it
_slots = None


def limit_runs(count):
    """Holds every later run to count at once, however many threads ask for one."""
    global _slots
    _slots = threading.BoundedSemaphore(count) if count else None


def run(folder, deck_lines, names, point, end_mark=END_MARK):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as file:
        file.write("\n".join(deck_lines) + "\n")
    if _slots is None:
        status, log = ngspice.run(folder, "run.sp")
    else:
        with _slots:
            status, log = ngspice.run(folder, "run.sp")
    with open(os.path.join(folder, "run.log"), "w") as file:
        file.write(log)
    if status != 0:
        raise CharacteriseError("%s: ngspice exited with %d (%s)" % (point, status, os.path.join(folder, "run.log")))
    return read_values(log, names, point, end_mark)


def read_waveform(path, columns, point):
    """Times (s), the current that the supply delivers into the cell (A) and the other columns' values, from
    a wrdata file of columns vectors after time."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise CharacteriseError("%s: no supply waveform %s (%s)" % (point, path, error.strerror))
    if not lines or len(lines[0].split()) != columns + 1:
        raise CharacteriseError("%s: %s has no header of %d vector names" % (point, path, columns + 1))
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CharacteriseError("%s: %s line %d is not numbers: '%s'" % (point, path, number, line.strip()))
        if len(values) != columns + 1:
            raise CharacteriseError("%s: %s line %d has %d values, not %d" % (point, path, number, len(values),
                                                                                columns + 1))
        if not all(math.isfinite(value) for value in values):
            raise CharacteriseError("%s: %s line %d holds a value that is no finite number" % (point, path, number))
        if rows and values[0] < rows[-1][0]:
            raise CharacteriseError("%s: %s line %d goes back in time" % (point, path, number))
        rows.append(values)
    if len(rows) < 3:
        raise CharacteriseError("%s: %s holds %d points, too few to integrate" % (point, path, len(rows)))
    table = numpy.array(rows)
    # a source's current is positive into its + node, so the supply delivers the negative of it
    return table[:, 0], -table[:, 1], [table[:, index] for index in range(2, columns + 1)]


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def folder_name(text):
    return text.rstrip("_").replace("!", "n").replace("&", "_")
