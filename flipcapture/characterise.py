"""The characteriser: Liberty timing tables, pin capacitance and leakage from ngspice on the extracted netlists."""

import argparse
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy

from flipcapture import library, logic, ngspice, spice

LIMITS = "signoff/flipcapture.limits.toml"
EXTRACTED = "build/extracted/{cell}.spice"
LEF = "cells/{cell}/{cell}.lef"
CORNERS = ("typ", "slow")

SLEWS_NS = (0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1.0)
LOADS_PF = (0.001, 0.004, 0.01, 0.02, 0.04)
MIDDLE = (3, 2)
TEMPLATE = "delay_template_%dx%d" % (len(SLEWS_NS), len(LOADS_PF))
INPUT_PCT = 50
OUTPUT_PCT = 50
SLEW_PCT = (20, 80)
MAX_CAPACITANCE_PF = LOADS_PF[-1]
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY_TEMPLATE = "energy_template_%dx%d" % (len(SLEWS_NS), len(LOADS_PF))
PASSIVE_TEMPLATE = "passive_energy_template_%d" % len(SLEWS_NS)

EDGE_NS = 0.2
HOLD_START_NS = 1.0
SETTLE_NS = 2.0
OPTIONS = ".option method=gear reltol=1e-4"
# A long energy run lets its step grow to a thousandth of the run once the edge has passed. Against a 2 ps
# step, dfrbp_1's clear at typ lost 2.4 % of its energy at the default truncation error, and 0.1 % with these.
LONG_OPTIONS = ".option trtol=1 chgtol=1e-18"
END_MARK = "characterise finished"
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class CharacteriseError(Exception):
    pass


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


def arcs(cell):
    """(input, output, sense, side states) for every arc that the cell's functions imply, in the library's order."""
    info = library.CELLS[cell]
    inputs = library.signal_inputs(info)
    found = []
    for output, function in info.function.items():
        try:
            for pin, sense, sides in logic.arcs(function, inputs):
                found.append((pin, output, sense, sides))
        except logic.LogicError as error:
            raise CharacteriseError("%s: the function of %s, '%s': %s" % (cell, output, function, error))
    return found


def check_functions(cell):
    """Every signal output has a function, and every signal input moves an output."""
    info = library.CELLS[cell]
    outputs = library.signal_outputs(info)
    problems = ["%s has no function" % pin for pin in outputs if pin not in info.function]
    problems += ["%s has a function but is no signal output" % pin for pin in info.function if pin not in outputs]
    if problems:
        raise CharacteriseError("%s: %s" % (cell, ", ".join(problems)))
    moving = {pin for pin, _, _, _ in arcs(cell)}
    idle = [pin for pin in library.signal_inputs(info) if pin not in moving]
    if idle:
        raise CharacteriseError("%s: the input %s moves no output, so it would have no arc" % (cell, ", ".join(idle)))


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


def header(title, corner, netlist):
    return [
        title,
        f".lib {ngspice.models()}/cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".include {os.path.abspath(netlist)}",
        OPTIONS,
    ]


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
    """One source for every port but the outputs, a PWL wave where one is given."""
    waves = waves or {}
    volts = port_volts(cell, ports, corner, dict(state, **{pin: 0 for pin in waves}))
    lines = [f"v{port} {port} 0 {waves.get(port, '%g' % value)}" for port, value in volts.items()]
    lines.append("xdut %s %s" % (" ".join(ports), cell))
    return lines


def run(folder, deck_lines, names, point, end_mark=END_MARK):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as file:
        file.write("\n".join(deck_lines) + "\n")
    status, log = ngspice.run(folder, "run.sp")
    with open(os.path.join(folder, "run.log"), "w") as file:
        file.write(log)
    if status != 0:
        raise CharacteriseError("%s: ngspice exited with %d (%s)" % (point, status, os.path.join(folder, "run.log")))
    return read_values(log, names, point, end_mark)


def edge_wave(cell, pin, rising, slew_ns, corner):
    """PWL text of the switching input and the time its edge starts, after the pin's hold where it has one."""
    low, high = levels(cell, pin, corner.vdd)
    ramp = slew_ns / ((SLEW_PCT[1] - SLEW_PCT[0]) / 100.0)
    start_level, end_level = (low, high) if rising else (high, low)
    held = library.CELLS[cell].held.get(pin)
    points = [(0.0, start_level)]
    if held is not None and held[0] == (0 if rising else 1):
        # from the DC point at the edge's end level, over to the held level, which it keeps
        points = [(0.0, end_level), (HOLD_START_NS, end_level), (HOLD_START_NS + ramp, start_level)]
        edge = HOLD_START_NS + ramp + held[1]
    else:
        edge = EDGE_NS
    points += [(edge, start_level), (edge + ramp, end_level)]
    text = " ".join("%.6gn %.6g" % point for point in points)
    return f"pwl({text})", edge, ramp


def edge_deck(title, cell, corner, netlist, ports, pin, side, rising, slew):
    """Deck lines up to the load: the cell, its side inputs held and the switching pin's source."""
    wave, edge, ramp = edge_wave(cell, pin, rising, slew, corner)
    lines = header(title, corner, netlist) + sources(cell, ports, corner, side, {pin: wave})
    return lines, edge, ramp


def load_runs(cell, corner, lines, pin, in_mark, edge_name, output, out_rises, start_rail, edge, tstop, loads,
              folder, point, energies=None):
    """Delays and output transitions after the edge of pin at time edge, one transient a load, on a deck that
    holds everything but the load. A list given as energies gets the switching energy of each load, in fJ."""
    from flipcapture import energy
    lines = lines + [f"cload {output} 0 {loads[0]}p"]
    out_mark = corner.vdd * OUTPUT_PCT / 100.0
    slew_low, slew_high = (corner.vdd * pct / 100.0 for pct in SLEW_PCT)
    out_edge = "rise" if out_rises else "fall"
    step = library.CELLS[cell].step_ns
    lines += [".control", "set noaskquit"]
    names = []
    for index, load in enumerate(loads):
        lines += [
            f"alter cload {load}p",
            f"tran {step:g}n {tstop:g}n 0 {step:g}n",
            f"meas tran m_before{index} find v({output}) at={edge:g}n",
            f"meas tran m_delay{index} trig v({pin}) val={in_mark:g} {edge_name}=1 td={edge:g}n "
            f"targ v({output}) val={out_mark:g} {out_edge}=1 td={edge:g}n",
            f"meas tran m_low{index} when v({output})={slew_low:g} {out_edge}=1 td={edge:g}n",
            f"meas tran m_high{index} when v({output})={slew_high:g} {out_edge}=1 td={edge:g}n",
            # meas echoes its own line with more words, so the figures are printed under other names
            f"let before{index} = m_before{index}",
            f"let delay{index} = m_delay{index}",
            f"let low{index} = m_low{index}",
            f"let high{index} = m_high{index}",
            f"print before{index} delay{index} low{index} high{index}",
        ]
        if energies is not None:
            lines += energy.supply_lines(f"supply{index}.txt")
        names += [f"before{index}", f"delay{index}", f"low{index}", f"high{index}"]
    lines += [f"echo \"{END_MARK}\"", ".endc", ".end"]
    values = run(folder, lines, names, point)
    delays, transitions = [], []
    for index, load in enumerate(loads):
        where = Point(cell, corner.name, point.arc, point.edge, point.slew_ns, load)
        if abs(values[f"before{index}"] - start_rail) > 0.1 * corner.vdd:
            raise CharacteriseError("%s: %s is at %.3g V before the edge, not at its starting rail"
                                    % (where, output, values[f"before{index}"]))
        delay = values[f"delay{index}"] * 1e9
        transition = abs(values[f"high{index}"] - values[f"low{index}"]) * 1e9
        if delay <= 0 or transition <= 0:
            raise CharacteriseError("%s: delay %.4g ns and transition %.4g ns are not both positive"
                                    % (where, delay, transition))
        delays.append(delay)
        transitions.append(transition)
        if energies is not None:
            energies.append(energy.supply_energy(folder, f"supply{index}.txt", edge * 1e-9, tstop * 1e-9, corner.vdd,
                                                 load, out_rises, where))
    return delays, transitions


def timing_job(cell, corner, netlist, ports, pin, output, side, rising, slew, loads, folder, with_energy=True):
    """Delay and output transition of one input edge at one slew, for each load, and its switching energy
    unless with_energy is false."""
    edge_name = "rise" if rising else "fall"
    out_rises = logic.evaluate(library.CELLS[cell].function[output], dict(side, **{pin: int(rising)}))
    point = Point(cell, corner.name, f"{pin}->{output}", f"{pin} {edge_name}", slew)
    lines, edge, ramp = edge_deck(f"{cell} {pin} {edge_name} to {output} at {corner.name}, slew {slew} ns",
                                  cell, corner, netlist, ports, pin, side, rising, slew)
    low, high = levels(cell, pin, corner.vdd)
    in_mark = low + (high - low) * INPUT_PCT / 100.0
    start_rail = 0.0 if out_rises else corner.vdd
    tstop = edge + ramp + library.CELLS[cell].window_ns
    long_run = with_energy and cell in library.CELLS and pin in library.CELLS[cell].energy_ns
    energies = [] if with_energy and not long_run else None
    delays, transitions = load_runs(cell, corner, lines, pin, in_mark, edge_name, output, bool(out_rises),
                                    start_rail, edge, tstop, loads, folder, point, energies)
    if long_run:
        energies = long_energy_runs(cell, corner, lines, edge, library.CELLS[cell].energy_ns[pin], loads,
                                    bool(out_rises), output, folder, point)
    found = {"delay": delays, "transition": transitions, "output_rises": bool(out_rises)}
    if with_energy:
        found["energy"] = energies
    return found


def long_energy_runs(cell, corner, lines, edge, window, loads, out_rises, output, folder, point):
    """Switching energy in fJ of each load from transients that run window ns past the edge, one deck for
    every load."""
    from flipcapture import energy
    stop = edge + window
    step = library.CELLS[cell].step_ns
    lines = lines + [LONG_OPTIONS, f"cload_energy {output} 0 {loads[0]}p", ".control", "set noaskquit"]
    for index, load in enumerate(loads):
        lines += [f"alter cload_energy {load}p", f"tran {step:g}n {stop:g}n 0 {stop / 1000:g}n"]
        lines += energy.supply_lines(f"energy{index}.txt")
    lines += [f"echo \"{END_MARK}\"", ".endc", ".end"]
    energy_folder = os.path.join(folder, "energy")
    run(energy_folder, lines, [], point)
    return [energy.supply_energy(energy_folder, f"energy{index}.txt", edge * 1e-9, stop * 1e-9, corner.vdd, load,
                                 out_rises, Point(point.cell, point.corner, point.arc, point.edge, point.slew_ns, load))
            for index, load in enumerate(loads)]


def capacitance_job(cell, corner, netlist, ports, pin, side, rising, folder):
    """Charge into the pin over its swing, for one edge at the middle slew and load."""
    slew, load = SLEWS_NS[MIDDLE[0]], LOADS_PF[MIDDLE[1]]
    edge_name = "rise" if rising else "fall"
    point = Point(cell, corner.name, f"{pin} capacitance", edge_name, slew, load)
    lines, edge, ramp = edge_deck(f"{cell} {pin} charge, {edge_name}, at {corner.name}",
                                  cell, corner, netlist, ports, pin, side, rising, slew)
    low, high = levels(cell, pin, corner.vdd)
    for output in library.signal_outputs(library.CELLS[cell]):
        lines.append(f"cload_{output} {output} 0 {load}p")
    stop = edge + ramp + SETTLE_NS
    step = library.CELLS[cell].step_ns
    lines += [
        ".control", "set noaskquit",
        f"tran {step:g}n {stop + 0.1:g}n 0 {step:g}n",
        f"meas tran m_charge integ i(v{pin}) from={edge:g}n to={stop:g}n",
        "let charge = m_charge",
        "print charge",
        f"echo \"{END_MARK}\"", ".endc", ".end",
    ]
    charge = run(folder, lines, ["charge"], point)["charge"]
    # a source's current is positive into its + node, so a rising edge draws a negative current
    farads = -charge / (high - low) if rising else charge / (high - low)
    if farads <= 0:
        raise CharacteriseError("%s: charge over swing is %.4g fF, not positive" % (point, farads * 1e15))
    return farads * 1e12


def passive_cases(cell):
    """(pin, side) of each passive energy table of a cell with no flip-flop; the side state must hold every
    other input and leave every output where it is."""
    info = library.CELLS[cell]
    inputs = library.signal_inputs(info)
    found = []
    for pin, side in info.passive.items():
        others = sorted(other for other in inputs if other != pin)
        if pin not in inputs or sorted(side) != others:
            raise CharacteriseError("%s: the passive table of %s needs a level for each of %s, not %s"
                                    % (cell, pin, ", ".join(others) or "no pin", ", ".join(sorted(side)) or "none"))
        moved = [output for output, function in info.function.items()
                 if logic.evaluate(function, dict(side, **{pin: 0})) != logic.evaluate(function, dict(side, **{pin: 1}))]
        if moved:
            raise CharacteriseError("%s: %s moves %s under %s, so its table is no passive one"
                                    % (cell, pin, ", ".join(moved), logic.state_name(side)))
        found.append((pin, dict(side)))
    return found


def passive_job(cell, corner, netlist, ports, pin, side, rising, slew, folder):
    """Energy in fJ of one input edge that moves no output, the outputs at the lightest load."""
    from flipcapture import energy
    edge_name = "rise" if rising else "fall"
    point = Point(cell, corner.name, f"{pin} passive energy, {logic.state_name(side)}", edge_name, slew)
    lines, edge, ramp = edge_deck(f"{cell} {pin} {edge_name} with no output edge, at {corner.name}, slew {slew} ns",
                                  cell, corner, netlist, ports, pin, side, rising, slew)
    outputs = library.signal_outputs(library.CELLS[cell])
    for output in outputs:
        lines.append(f"cload_{output} {output} 0 {LOADS_PF[0]}p")
    long_run = library.CELLS[cell].energy_ns.get(pin)
    stop = edge + (long_run or ramp + library.CELLS[cell].window_ns)
    step = library.CELLS[cell].step_ns
    if long_run:
        lines.append(LONG_OPTIONS)
    lines += [".control", "set noaskquit", f"tran {step:g}n {stop:g}n 0 {(stop / 1000 if long_run else step):g}n"]
    names = []
    for output in outputs:
        lines += [f"meas tran m_{output.lower()}_start find v({output}) at={edge:g}n",
                  f"meas tran m_{output.lower()}_low min v({output}) from={edge:g}n to={stop:g}n",
                  f"meas tran m_{output.lower()}_high max v({output}) from={edge:g}n to={stop:g}n"]
        for name in ("start", "low", "high"):
            lines.append(f"let {output.lower()}_{name} = m_{output.lower()}_{name}")
            names.append(f"{output.lower()}_{name}")
    lines += ["print " + " ".join(names)] + energy.supply_lines("supply.txt")
    lines += [f"echo \"{END_MARK}\"", ".endc", ".end"]
    values = run(folder, lines, names, point)
    for output in outputs:
        start = values[f"{output.lower()}_start"]
        swing = max(abs(values[f"{output.lower()}_high"] - start), abs(values[f"{output.lower()}_low"] - start))
        if swing > 0.1 * corner.vdd:
            raise CharacteriseError("%s: %s moves by %.3g V, so the edge is no passive one" % (point, output, swing))
    return energy.supply_energy(folder, "supply.txt", edge * 1e-9, stop * 1e-9, corner.vdd, 0.0, False, point)


def leakage_job(cell, corner, netlist, ports, state, folder):
    """Power drawn from every source at the DC point of one input state, in pW."""
    point = Point(cell, corner.name, "leakage", logic.state_name(state) or "no inputs")
    lines = header(f"{cell} leakage, {point.edge}, at {corner.name}", corner, netlist)
    lines += sources(cell, ports, corner, state)
    volts = port_volts(cell, ports, corner, state)
    names = [f"i_{port.lower()}" for port in volts]
    lines += [".control", "set noaskquit", "op"]
    lines += [f"let i_{port.lower()} = i(v{port})" for port in volts]
    lines += ["print " + " ".join(names), f"echo \"{END_MARK}\"", ".endc", ".end"]
    values = run(folder, lines, names, point)
    watts = -sum(volts[port] * values[f"i_{port.lower()}"] for port in volts)
    return watts * 1e12


def slowest(candidates):
    """The (side, delay, transition) with the greatest delay at one table point; the first wins a tie."""
    if not candidates:
        raise CharacteriseError("no side state to choose from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[1] > best[1]:
            best = candidate
    return best


def greatest(values):
    if not values:
        raise CharacteriseError("no value to choose from")
    return max(values)


def folder_name(text):
    return text.rstrip("_").replace("!", "n").replace("&", "_")


def constraint_tables(cell, corner, netlist, work, jobs):
    import time
    from flipcapture import constraints
    start = time.monotonic()
    tables, runs = constraints.constraint_tables(cell, corner, netlist, work, jobs)
    print("%s at %s: %d constraint runs in %.0f s" % (cell, corner.name, sum(constraints.counts(runs)),
                                                     time.monotonic() - start))
    return tables


def characterise(cell, corner, netlist, work, jobs, lef=LEF):
    info = library.CELLS[cell]
    if info.flop is not None:
        from flipcapture import sequential
        return sequential.characterise_flop(cell, corner, netlist, work, jobs, lef, constraint_tables)
    result = CellResult(cell, area(cell, lef.format(cell=cell)))
    inputs = library.signal_inputs(info)
    check_functions(cell)
    if not info.function:
        without_devices(cell, netlist)
        return result
    ports = read_netlist(cell, netlist)

    # one job per input edge, side state and slew, in a fixed order
    tasks = []
    for pin, output, sense, sides in arcs(cell):
        for rising in (True, False):
            for side in sides:
                name = folder_name(f"{pin}_{output}_{'rise' if rising else 'fall'}_{logic.state_name(side)}")
                for slew_index, slew in enumerate(SLEWS_NS):
                    arguments = (cell, corner, netlist, ports, pin, output, side, rising, slew, LOADS_PF,
                                 os.path.join(work, cell, f"{name}_{slew_index}"))
                    tasks.append(("timing", (pin, output, sense, tuple(side.items()), rising, slew_index),
                                  timing_job, arguments))
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for side in logic.assignments(others):
            for rising in (True, False):
                name = folder_name(f"cap_{pin}_{'rise' if rising else 'fall'}_{logic.state_name(side)}")
                tasks.append(("capacitance", (pin, rising), capacitance_job,
                              (cell, corner, netlist, ports, pin, side, rising, os.path.join(work, cell, name))))
    for pin, side in passive_cases(cell):
        for rising in (True, False):
            name = folder_name(f"passive_{pin}_{'rise' if rising else 'fall'}_{logic.state_name(side)}")
            for slew_index, slew in enumerate(SLEWS_NS):
                tasks.append(("passive", (pin, tuple(side.items()), rising, slew_index), passive_job,
                              (cell, corner, netlist, ports, pin, side, rising, slew,
                               os.path.join(work, cell, f"{name}_{slew_index}"))))
    for state in logic.assignments(inputs):
        name = folder_name("leak_" + logic.state_name(state))
        tasks.append(("leakage", tuple(state.items()), leakage_job,
                      (cell, corner, netlist, ports, state, os.path.join(work, cell, name))))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(kind, key, pool.submit(function, *arguments)) for kind, key, function, arguments in tasks]
        outcomes = [(kind, key, future.result()) for kind, key, future in futures]

    # every side state and input edge that moves the output one way, at each table point
    candidates, capacitance, energies, passive = {}, {}, {}, {}
    for kind, key, outcome in outcomes:
        if kind == "timing":
            pin, output, sense, side, rising, slew_index = key
            edge = "rise" if outcome["output_rises"] else "fall"
            for load_index, delay in enumerate(outcome["delay"]):
                point = candidates.setdefault((pin, output, sense, edge), {}).setdefault((slew_index, load_index), [])
                point.append((dict(side), delay, outcome["transition"][load_index]))
                energies.setdefault((pin, output, edge), {}).setdefault((slew_index, load_index), []).append(
                    (dict(side), outcome["energy"][load_index]))
        elif kind == "capacitance":
            capacitance.setdefault(key[0], {}).setdefault(key[1], []).append(outcome)
        elif kind == "passive":
            pin, side, rising, slew_index = key
            passive.setdefault((pin, logic.state_name(dict(side))), {}).setdefault(
                "rise" if rising else "fall", {})[slew_index] = outcome
        else:
            result.leakage[logic.state_name(dict(key))] = outcome
    energy_tables(cell, corner, energies, passive, result)

    for (pin, output, sense, edge), points in candidates.items():
        arc = result.arcs.setdefault((pin, output), {"sense": sense})
        chosen = {index: slowest(found) for index, found in points.items()}
        rows = range(len(SLEWS_NS))
        columns = range(len(LOADS_PF))
        arc["cell_" + edge] = [[chosen[(row, column)][1] for column in columns] for row in rows]
        arc[edge + "_transition"] = [[chosen[(row, column)][2] for column in columns] for row in rows]
    for pin, by_edge in capacitance.items():
        result.capacitance[pin] = {
            "rise": greatest(by_edge[True]),
            "fall": greatest(by_edge[False]),
            "both": greatest(by_edge[True] + by_edge[False]),
        }
    return result


def energy_tables(cell, corner, energies, passive, result):
    """Fills result.energy and result.passive from the events' fJ: the greatest side state at each point, and
    each table holding half of its rise and fall pair, in pJ."""
    from flipcapture import energy
    rows, columns = range(len(SLEWS_NS)), range(len(LOADS_PF))
    events = {}
    for (pin, output, edge), points in energies.items():
        where = Point(cell, corner.name, f"{pin}->{output}", f"{edge} energy")
        missing = [(row, column) for row in rows for column in columns if (row, column) not in points]
        if missing:
            raise CharacteriseError("%s: no run at %d table points" % (where, len(missing)))
        events.setdefault((pin, output), {})[edge] = [
            [energy.greatest(points[(row, column)], where)[1] for column in columns] for row in rows]
    for (pin, output), by_edge in events.items():
        where = Point(cell, corner.name, f"{pin}->{output}", "energy")
        if set(by_edge) == {"rise", "fall"}:
            half = energy.paired(by_edge["rise"], by_edge["fall"], where)
            result.energy[(pin, output)] = {"rise": scaled(half), "fall": scaled(half)}
        else:
            for edge, table_values in by_edge.items():
                if any(value < 0 for row in table_values for value in row):
                    raise CharacteriseError("%s: the %s event gives a negative energy" % (where, edge))
                result.energy[(pin, output)] = {edge: scaled(table_values)}
    for (pin, when), by_edge in passive.items():
        where = Point(cell, corner.name, f"{pin} passive energy, {when}", "energy")
        if set(by_edge) != {"rise", "fall"} or any(set(values) != set(rows) for values in by_edge.values()):
            raise CharacteriseError("%s: a passive edge lacks a slew" % where)
        half = energy.paired([[by_edge["rise"][row] for row in rows]], [[by_edge["fall"][row] for row in rows]],
                             where)[0]
        result.passive.setdefault(pin, []).append((when, {"rise": scaled([half])[0], "fall": scaled([half])[0]}))


def scaled(table_values):
    """fJ to the Liberty's pJ (1 V times 1 pF)."""
    return [[value * 1e-3 for value in row] for row in table_values]


def number(value):
    return "%.6g" % value


def table(name, rows, template=TEMPLATE, loads=True):
    """A Liberty table on the slews, and the loads unless loads is false."""
    index = ['          index_1 ("%s");' % ", ".join(number(value) for value in SLEWS_NS)]
    if loads:
        index.append('          index_2 ("%s");' % ", ".join(number(value) for value in LOADS_PF))
    values = ", \\\n".join('            "%s"' % ", ".join(number(value) for value in row) for row in rows)
    return [f"        {name} ({template}) {{"] + index + ["          values ( \\", values + " \\", "          );", "        }"]


def liberty_text(corner, results):
    from flipcapture import sequential
    slew_low, slew_high = SLEW_PCT
    flops = [result for result in results if library.CELLS[result.cell].flop is not None]
    if flops:
        from flipcapture.constraints import CONSTRAINT_SLEWS_NS
        for result in flops:
            if result.constraints is None:
                raise CharacteriseError("%s at %s: no constraint tables" % (result.cell, corner.name))
            sequential.check_constraints(result.cell, result.constraints, CONSTRAINT_SLEWS_NS)
    lines = [
        "/* Generated by flipcapture.characterise from the extracted netlists (make lib); not to be edited. */",
        f"library ({corner.library_name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1, pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        f"  voltage_map (VDD, {number(corner.vdd)});",
        "  voltage_map (VSS, 0);",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        f"  default_max_capacitance : {number(MAX_CAPACITANCE_PF)};",
        f"  default_max_transition : {number(SLEWS_NS[-1])};",
        f"  input_threshold_pct_fall : {INPUT_PCT};",
        f"  input_threshold_pct_rise : {INPUT_PCT};",
        f"  output_threshold_pct_fall : {OUTPUT_PCT};",
        f"  output_threshold_pct_rise : {OUTPUT_PCT};",
        "  slew_derate_from_library : 1;",
        f"  slew_lower_threshold_pct_fall : {slew_low};",
        f"  slew_lower_threshold_pct_rise : {slew_low};",
        f"  slew_upper_threshold_pct_fall : {slew_high};",
        f"  slew_upper_threshold_pct_rise : {slew_high};",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  operating_conditions ({corner.library_name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.library_name};",
        f"  lu_table_template ({TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        '    index_1 ("%s");' % ", ".join(number(value) for value in SLEWS_NS),
        '    index_2 ("%s");' % ", ".join(number(value) for value in LOADS_PF),
        "  }",
    ]
    lines += [
        f"  power_lut_template ({ENERGY_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        '    index_1 ("%s");' % ", ".join(number(value) for value in SLEWS_NS),
        '    index_2 ("%s");' % ", ".join(number(value) for value in LOADS_PF),
        "  }",
        f"  power_lut_template ({PASSIVE_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        '    index_1 ("%s");' % ", ".join(number(value) for value in SLEWS_NS),
        "  }",
    ]
    if flops:
        lines += sequential.template_lines(CONSTRAINT_SLEWS_NS)
    for result in results:
        info = library.CELLS[result.cell]
        lines += ["", f"  cell ({result.cell}) {{", f"    area : {result.area:.4f};"]
        if result.leakage:
            lines.append(f"    cell_leakage_power : {number(numpy.mean(list(result.leakage.values())))};")
        lines += [
            "    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
            "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }",
        ]
        # A cell with no inputs has one state, which cell_leakage_power gives alone, as in the kit's tie cells.
        for state, value in result.leakage.items():
            if state:
                lines += ["    leakage_power () {", f'      when : "{state}";', f"      value : {number(value)};", "    }"]
        if info.flop is not None:
            lines += sequential.ff_lines(result.cell)
        for pin, (direction, use) in info.pins.items():
            if use in ("POWER", "GROUND"):
                continue
            lines.append(f"    pin ({pin}) {{")
            if use == "ANALOG":
                lines += [f"      direction : {direction.lower()};", "    }"]
                continue
            lines += [f"      direction : {direction.lower()};",
                      "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
            if direction == "INPUT":
                capacitance = result.capacitance[pin]
                if info.flop is not None and pin == info.flop.clocked_on:
                    lines.append("      clock : true;")
                lines += [f"      capacitance : {number(capacitance['both'])};",
                          f"      rise_capacitance : {number(capacitance['rise'])};",
                          f"      fall_capacitance : {number(capacitance['fall'])};"]
                if info.flop is not None:
                    lines += sequential.input_timing_lines(result.cell, pin, result.constraints, CONSTRAINT_SLEWS_NS)
                for when, by_edge in result.passive.get(pin, []):
                    lines += ["      internal_power () {", f'        when : "{when}";']
                    for edge in ("rise", "fall"):
                        lines += table(f"{edge}_power", [by_edge[edge]], PASSIVE_TEMPLATE, loads=False)
                    lines.append("      }")
            else:
                lines += [f'      function : "{info.function[pin]}";',
                          f"      max_capacitance : {number(MAX_CAPACITANCE_PF)};"]
                for (related, output), arc in result.arcs.items():
                    if output != pin:
                        continue
                    lines += ["      timing () {", f'        related_pin : "{related}";',
                              f"        timing_sense : {arc['sense']};",
                              f"        timing_type : {arc.get('timing_type', 'combinational')};"]
                    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                        if name in arc:
                            lines += table(name, arc[name])
                    lines.append("      }")
                for (related, output), by_edge in result.energy.items():
                    if output != pin:
                        continue
                    lines += ["      internal_power () {", f'        related_pin : "{related}";']
                    for edge in ("rise", "fall"):
                        if edge in by_edge:
                            lines += table(f"{edge}_power", by_edge[edge], ENERGY_TEMPLATE)
                    lines.append("      }")
            lines.append("    }")
        lines.append("  }")
    lines += ["}", ""]
    return "\n".join(lines)


def timing_groups(cell_group):
    """(related pin, output) -> the timing groups of that arc, from a parsed cell."""
    found = {}
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = timing.get("related_pin")
            if related is None:
                raise CharacteriseError("%s: a timing group of pin %s has no related_pin" % (cell_group.args[0], pin.args[0]))
            found.setdefault((str(related).strip('"'), str(pin.args[0])), []).append(timing)
    return found


def arc_problems(cell, cell_group, tables=TABLES):
    """Arcs of the function that the parsed cell lacks or gives twice, tables that they lack, and arcs that it adds."""
    if library.CELLS[cell].flop is not None:
        from flipcapture import sequential
        return sequential.arc_problems(cell, cell_group)
    expected = [(pin, output) for pin, output, _, _ in arcs(cell)]
    found = timing_groups(cell_group)
    problems = ["no arc %s->%s" % arc for arc in expected if arc not in found]
    problems += ["an arc %s->%s that the function does not give" % arc for arc in found if arc not in expected]
    for related, output in expected:
        groups = found.get((related, output), [])
        if len(groups) > 1:
            problems.append("%d timing groups for %s->%s" % (len(groups), related, output))
        elif groups:
            for name in tables:
                count = len(groups[0].get_groups(name))
                if count != 1:
                    problems.append("%s->%s has %d %s tables, not one" % (related, output, count, name))
    return problems


def energy_expected(cell):
    """({(related pin, output): edges} of every arc's internal_power, {(pin, when)} of every passive one)."""
    info = library.CELLS[cell]
    if info.flop is not None:
        from flipcapture import sequential
        return sequential.energy_expected(cell)
    arc_edges = {(pin, output): {"rise", "fall"} for pin, output, _, _ in arcs(cell)}
    return arc_edges, {(pin, logic.state_name(side)) for pin, side in passive_cases(cell)}


def energy_problems(cell, cell_group):
    """Arcs that lack an internal_power group with the tables of their edges, and passive tables that lack
    theirs or their when-state."""
    arc_edges, passive = energy_expected(cell)
    problems = []
    pins = {str(pin.args[0]): pin for pin in cell_group.get_groups("pin")}
    for pin, when in sorted(passive):
        groups = pins[pin].get_groups("internal_power") if pin in pins else []
        found = [group for group in groups if str(group.get("when", "")).strip('"') == when]
        if len(found) != 1:
            problems.append("%s has %d passive internal_power groups when %s, not one" % (pin, len(found), when))
        elif not (found[0].get_groups("rise_power") and found[0].get_groups("fall_power")):
            problems.append("the passive internal_power of %s when %s lacks a rise_power or fall_power table"
                            % (pin, when))
    for (related, output), edges in sorted(arc_edges.items()):
        groups = [group for group in (pins[output].get_groups("internal_power") if output in pins else [])
                  if str(group.get("related_pin", "")).strip('"') == related]
        if len(groups) != 1:
            problems.append("%s->%s has %d internal_power groups, not one" % (related, output, len(groups)))
            continue
        for edge in sorted(edges):
            if not groups[0].get_groups(edge + "_power"):
                problems.append("the internal_power of %s->%s lacks its %s_power table" % (related, output, edge))
    return problems


def read_back(text, corner, cells):
    """Reads the written text with liberty-parser and checks that every cell, arc and table is there."""
    from liberty.parser import parse_liberty
    try:
        parsed = parse_liberty(text)
    except Exception as error:
        raise CharacteriseError("%s: liberty-parser cannot read the written Liberty: %s" % (corner.name, error))
    found = [group.args[0] for group in parsed.get_groups("cell")]
    if [str(name) for name in found] != list(cells):
        raise CharacteriseError("%s: the written Liberty holds cells %s, not %s" % (corner.name, found, list(cells)))
    for group in parsed.get_groups("cell"):
        problems = arc_problems(str(group.args[0]), group) + energy_problems(str(group.args[0]), group)
        if problems:
            raise CharacteriseError("%s: the written Liberty of %s has %s" % (corner.name, group.args[0], "; ".join(problems)))
    return parsed


def write_library(corner, cells, out_folder, work, jobs, netlists=EXTRACTED, lef=LEF):
    results = [characterise(cell, corner, netlists.format(cell=cell), os.path.join(work, corner.name), jobs, lef)
               for cell in cells]
    text = liberty_text(corner, results)
    read_back(text, corner, cells)
    os.makedirs(out_folder, exist_ok=True)
    path = os.path.join(out_folder, corner.library_name + ".lib")
    # a failed run leaves the last complete file as it was
    partial = path + ".partial"
    with open(partial, "w") as file:
        file.write(text)
    os.replace(partial, path)
    return path, results


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: every corner")
    parser.add_argument("--cell", action="append", help="default: every cell of flipcapture/library.py, in its order")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--netlist", default=EXTRACTED, help="netlist path with {cell}")
    parser.add_argument("--jobs", type=int, default=cores())
    args = parser.parse_args(argv)
    cells = args.cell or list(library.CELLS)
    try:
        unknown = [cell for cell in cells if cell not in library.CELLS]
        if unknown:
            raise CharacteriseError("not a cell of flipcapture/library.py: %s" % ", ".join(unknown))
        known = corners()
        for name in args.corner or CORNERS:
            path, _ = write_library(known[name], cells, args.out, args.work, args.jobs, args.netlist)
            print("wrote", path)
    except (CharacteriseError, logic.LogicError, OSError) as error:
        print("error:", error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
