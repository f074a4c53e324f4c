"""Our logic cells against their sg13g2_stdcell counterparts: the kit's Liberty, and our bench on both netlists."""

import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field

from flipcapture import combinational, energy, engine, libfile, library, logic, ngspice, spice

KIT_CELLS = os.path.join("libs.ref", "sg13g2_stdcell")
KIT_LIBERTY = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}
KIT_NETLIST = os.path.join("spice", "sg13g2_stdcell.spice")
KIT_LEF = os.path.join("lef", "sg13g2_stdcell.lef")
WORK = "build/kitcompare"
FIGURES = "figures.csv"
DOC = "doc/logic_cells.rst"
COMMAND = "python3 -m flipcapture.kitcompare --doc"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
ENERGY_VARIABLES = ("input_transition_time", "total_output_net_capacitance")
# a kit table carries the load's share where its slope from the lightest to the heaviest load reaches this share
# of the VDD^2/2 that half of the load's C VDD^2 on each edge would give
LOAD_SHARE = 0.5
NOMINAL_TOLERANCE = 1e-6

TIME_NS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
CAPACITANCE_PF = {"ff": 1e-3, "pf": 1.0}
POWER_PW = {"fw": 1e-3, "pw": 1.0, "nw": 1e3, "uw": 1e6, "mw": 1e9}
VOLTAGE_V = {"mv": 1e-3, "v": 1.0}

COLUMNS = ("corner", "cell", "kit", "figure", "where", "unit", "kit_liberty", "kit_netlist", "ours")


class KitCompareError(Exception):
    pass


@dataclass(frozen=True)
class Design:
    name: str
    inputs: tuple = ()
    # output pin -> Liberty function
    functions: dict = field(default_factory=dict)
    analog: tuple = ()
    # a flip-flop's ff group and storage nodes, as flipcapture/library.py gives them
    flop: library.Flop = None

    @property
    def outputs(self):
        return tuple(self.functions)

    def pins(self):
        pins = {pin: ("INPUT", "SIGNAL") for pin in self.inputs}
        pins.update({pin: ("OUTPUT", "SIGNAL") for pin in self.outputs})
        pins.update({"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")})
        pins.update({pin: ("INOUT", "ANALOG") for pin in self.analog})
        return pins

    def library_cell(self):
        return library.Cell(lef_class="CORE", pins=self.pins(), function=dict(self.functions), flop=self.flop)


@dataclass(frozen=True)
class Pair:
    ours: Design
    kit: tuple

    @property
    def kit_name(self):
        return " + ".join(design.name for design in self.kit)


def logic_cell(name, inputs, functions):
    return Design(name, inputs, functions, ("VREF",))


# a kit cell whose tables do carry the load's share, read beside the logic cells' for contrast
CONTRAST = (Design("sg13g2_dfrbp_1"), "CLK", "Q")

PAIRS = (
    Pair(logic_cell("inv_1", ("A",), {"Y": "!A"}), (Design("sg13g2_inv_1", ("A",), {"Y": "!A"}),)),
    Pair(logic_cell("inv_4", ("A",), {"Y": "!A"}), (Design("sg13g2_inv_4", ("A",), {"Y": "!A"}),)),
    Pair(logic_cell("buf_2", ("A",), {"X": "A"}), (Design("sg13g2_buf_2", ("A",), {"X": "A"}),)),
    Pair(logic_cell("tiehilo", (), {"HI": "1", "LO": "0"}),
         (Design("sg13g2_tiehi", (), {"L_HI": "1"}), Design("sg13g2_tielo", (), {"L_LO": "0"}))),
    Pair(logic_cell("fill_1", (), {}), (Design("sg13g2_fill_1"),)),
    Pair(logic_cell("fill_4", (), {}), (Design("sg13g2_fill_4"),)),
)


@dataclass
class Figure:
    corner: str
    cell: str
    kit: str
    figure: str
    where: str
    unit: str
    kit_liberty: float
    kit_netlist: float = None
    ours: float = None

    def numbers(self):
        found = (self.kit_liberty, self.kit_netlist, self.ours)
        if None in found:
            raise KitCompareError("%s at %s: %s has no value" % (self.cell, self.corner, self.figure))
        return found

    def row(self):
        values = [self.corner, self.cell, self.kit, self.figure, self.where, self.unit]
        return values + ["%.6g" % value for value in self.numbers()]


def kit_path(*parts):
    return os.path.join(ngspice.kit_root(), KIT_CELLS, *parts)


def state_label(state):
    return logic.state_name(state) or "no inputs"


# the kit's Liberty

def attribute_number(group, name, where):
    value = group.get(name)
    if value is None:
        raise KitCompareError("%s: no %s" % (where, name))
    try:
        return float(str(value).strip('"'))
    except ValueError:
        raise KitCompareError("%s: cannot read %s = '%s'" % (where, name, value))


def unit_scale(text, scales, name, path):
    found = re.fullmatch(r'"?\s*([0-9.]+)\s*([A-Za-z]+)\s*"?', str(text).strip()) if text is not None else None
    if found is None or found.group(2).lower() not in scales:
        raise KitCompareError("%s: cannot read %s '%s'" % (path, name, text))
    return float(found.group(1)) * scales[found.group(2).lower()]


@dataclass
class Liberty:
    path: str
    parsed: object
    time_ns: float
    capacitance_pf: float
    power_pw: float
    # edge -> (lower %, upper %)
    slew_pct: dict
    derate: float

    def cell(self, name, where):
        found = [group for group in self.parsed.get_groups("cell") if str(group.args[0]).strip('"') == name]
        if not found:
            raise KitCompareError("%s: no cell %s in %s" % (where, name, self.path))
        return found[0]


def read_liberty(path, corner):
    try:
        parsed = libfile.parse(path)
    except libfile.LibertyFileError as error:
        raise KitCompareError(str(error))
    for name, expected in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        value = attribute_number(parsed, name, path)
        if abs(value - expected) > NOMINAL_TOLERANCE:
            raise KitCompareError("%s: %s is %g, not the %g of corner %s" % (path, name, value, expected, corner.name))

    time_ns = unit_scale(parsed.get("time_unit"), TIME_NS, "time_unit", path)
    load_unit = parsed.get("capacitive_load_unit")
    try:
        capacitance_pf = float(load_unit[0]) * CAPACITANCE_PF[str(load_unit[1]).lower()]
    except (TypeError, IndexError, KeyError, ValueError):
        raise KitCompareError("%s: cannot read capacitive_load_unit '%s'" % (path, load_unit))
    power_pw = unit_scale(parsed.get("leakage_power_unit"), POWER_PW, "leakage_power_unit", path)

    slew_pct = {}
    for edge in ("rise", "fall"):
        lower = attribute_number(parsed, "slew_lower_threshold_pct_" + edge, path)
        upper = attribute_number(parsed, "slew_upper_threshold_pct_" + edge, path)
        if not 0 <= lower < upper <= 100:
            raise KitCompareError("%s: slew thresholds %g and %g %% for %s are not in order" % (path, lower, upper, edge))
        slew_pct[edge] = (lower, upper)
    derate = attribute_number(parsed, "slew_derate_from_library", path)
    return Liberty(path, parsed, time_ns, capacitance_pf, power_pw, slew_pct, derate)


def our_slew(value_ns, liberty, edge):
    """A slew figure of the kit's Liberty as the 20-80 time of the same straight ramp, in ns.

    The Liberty figure times the derate is the time between the kit's thresholds, and the ramp over the
    full swing is that time over the thresholds' span.
    """
    lower, upper = liberty.slew_pct[edge]
    ramp = value_ns * liberty.derate / ((upper - lower) / 100.0)
    return ramp * (engine.SLEW_PCT[1] - engine.SLEW_PCT[0]) / 100.0


def middle(values, where):
    """Position and value of the middle of an index, the lower of the two middle values for an even count."""
    if not values:
        raise KitCompareError("%s: empty index" % where)
    ordered = sorted(values)
    if any(low == high for low, high in zip(ordered[:-1], ordered[1:])):
        raise KitCompareError("%s: the index repeats a value" % where)
    value = ordered[(len(ordered) - 1) // 2]
    return list(values).index(value), value


def table_arrays(table, where):
    try:
        return libfile.table_arrays(table)
    except libfile.LibertyFileError as error:
        raise KitCompareError("%s: %s" % (where, error))


def check_template(liberty, table, where):
    """The table must give slew along index_1 and load along index_2."""
    name = str(table.args[0]).strip('"') if table.args else None
    templates = [group for group in liberty.parsed.get_groups("lu_table_template")
                 if str(group.args[0]).strip('"') == name]
    if not templates:
        raise KitCompareError("%s: no lu_table_template %s" % (where, name))
    variables = [str(templates[0].get("variable_%d" % number)).strip('"') for number in (1, 2)]
    if variables != [SLEW_VARIABLE, LOAD_VARIABLE]:
        raise KitCompareError("%s: template %s varies %s, not %s and %s"
                              % (where, name, " and ".join(variables), SLEW_VARIABLE, LOAD_VARIABLE))


@dataclass
class ArcPoint:
    """The kit's middle table point of one arc, with its four figures there in ns (transitions as 20-80 slews)."""
    slew_ns: float
    load_pf: float
    # input edge -> our 20-80 slew for the kit's slew
    input_slews: dict
    figures: dict

    def where(self):
        return "slew %.4g ns, load %.4g fF" % (self.slew_ns, self.load_pf * 1e3)


def liberty_pin(cell, pin, where):
    found = [group for group in cell.get_groups("pin") if str(group.args[0]).strip('"') == pin]
    if not found:
        raise KitCompareError("%s: no pin %s" % (where, pin))
    return found[0]


def unconditional_only(groups, unconditional):
    """The groups, or with unconditional set only those with no when, where a kit cell repeats an arc under
    a state."""
    return [group for group in groups if not (unconditional and group.get("when") is not None)]


def liberty_arc(liberty, kit, pin, output, where, unconditional=False):
    cell = liberty.cell(kit.name, where)
    timings = [group for group in unconditional_only(liberty_pin(cell, output, where).get_groups("timing"), unconditional)
               if str(group.get("related_pin")).strip('"') == pin]
    if len(timings) != 1:
        raise KitCompareError("%s: %s has %d timing groups from %s, not one" % (where, output, len(timings), pin))
    arrays = {}
    for name in TABLES:
        tables = timings[0].get_groups(name)
        if not tables:
            raise KitCompareError("%s: no %s table" % (where, name))
        check_template(liberty, tables[0], "%s, %s" % (where, name))
        arrays[name] = table_arrays(tables[0], "%s, %s" % (where, name))

    slews, loads, _ = arrays[TABLES[0]]
    _, slew = middle(slews, "%s, %s index_1" % (where, TABLES[0]))
    _, load = middle(loads, "%s, %s index_2" % (where, TABLES[0]))
    figures = {}
    for name, (slews, loads, values) in arrays.items():
        row = [index for index, value in enumerate(slews) if abs(value - slew) <= 1e-9 * slew]
        column = [index for index, value in enumerate(loads) if abs(value - load) <= 1e-9 * load]
        if not row or not column:
            raise KitCompareError("%s: %s has no point at slew %g and load %g" % (where, name, slew, load))
        value = values[row[0]][column[0]] * liberty.time_ns
        if "transition" in name:
            value = our_slew(value, liberty, name.split("_")[0])
        figures[name] = value
    slew_ns = slew * liberty.time_ns
    input_slews = {edge: our_slew(slew_ns, liberty, edge) for edge in ("rise", "fall")}
    return ArcPoint(slew_ns, load * liberty.capacitance_pf, input_slews, figures)


def check_function(liberty, kit, where):
    """Each output's function in the kit's Liberty must match the one the comparison expects."""
    cell = liberty.cell(kit.name, where)
    for output, expected in kit.functions.items():
        text = liberty_pin(cell, output, where).get("function")
        if text is None:
            raise KitCompareError("%s: pin %s has no function" % (where, output))
        text = str(text).strip('"')
        try:
            same = all(logic.evaluate(text, state) == logic.evaluate(expected, state)
                       for state in logic.assignments(list(kit.inputs)))
        except logic.LogicError as error:
            raise KitCompareError("%s: cannot read function '%s' of %s (%s)" % (where, text, output, error))
        if not same:
            raise KitCompareError("%s: %s is '%s' in the Liberty, not '%s'" % (where, output, text, expected))


def liberty_capacitance(liberty, kit, pin, where):
    """Rise and fall capacitance of an input, in pF."""
    found = liberty_pin(liberty.cell(kit.name, where), pin, where)
    return {edge: attribute_number(found, edge + "_capacitance", "%s, pin %s" % (where, pin)) * liberty.capacitance_pf
            for edge in ("rise", "fall")}


def when_state(when, design, where):
    """The input state named by a when-string that may also name the outputs."""
    pins = list(design.inputs) + list(design.outputs)
    try:
        covered = logic.matching(when, pins)
        states = {logic.state_name({pin: full[pin] for pin in design.inputs}) for full in covered
                  if all(logic.evaluate(function, full) == bool(full[output])
                         for output, function in design.functions.items())}
    except logic.LogicError as error:
        raise KitCompareError("%s: cannot read when '%s' (%s)" % (where, when, error))
    if len(states) != 1:
        raise KitCompareError("%s: when '%s' covers %d input states, not one" % (where, when, len(states)))
    return states.pop()


def liberty_leakage(liberty, kit, where):
    """Leakage of each input state in pW; a cell with no input may give only its cell_leakage_power."""
    cell = liberty.cell(kit.name, where)
    found = {}
    entries = cell.get_groups("leakage_power")
    for entry in entries:
        when = entry.get("when")
        if when is None and kit.inputs:
            raise KitCompareError("%s: a leakage_power entry has no when" % where)
        state = "" if when is None else when_state(str(when).strip('"'), kit, where)
        label = state or "no inputs"
        if state in found:
            raise KitCompareError("%s: the leakage of %s is given twice" % (where, label))
        found[state] = attribute_number(entry, "value", "%s, state %s" % (where, label)) * liberty.power_pw
    if not entries and not kit.inputs:
        found[""] = attribute_number(cell, "cell_leakage_power", where) * liberty.power_pw
    for state in logic.assignments(list(kit.inputs)):
        if logic.state_name(state) not in found:
            raise KitCompareError("%s: no leakage entry for %s" % (where, state_label(state)))
    return found


# the kit's energy tables

def energy_point(kit_slews, kit_loads, our_slews, our_loads, where):
    """(slew, load) of the energy comparison: the fastest slew inside both slew ranges and the lightest load
    that both load indices hold, slews in one measure in ns and loads in pF."""
    slew = max(min(kit_slews), min(our_slews))
    if slew > min(max(kit_slews), max(our_slews)):
        raise KitCompareError("%s: the kit's slews %g to %g ns and ours %g to %g ns do not overlap"
                              % (where, min(kit_slews), max(kit_slews), min(our_slews), max(our_slews)))
    common = [load for load in kit_loads if any(abs(load - ours) <= 1e-9 * load for ours in our_loads)]
    if not common:
        raise KitCompareError("%s: no load that both the kit's table and ours hold" % where)
    return slew, min(common)


def interpolated(index, values, at, where):
    """The value at a point of an index, linear between its two neighbours; outside the index fails."""
    pairs = sorted(zip(index, values))
    if len({entry for entry, _ in pairs}) != len(pairs):
        raise KitCompareError("%s: the index repeats a value" % where)
    for entry, value in pairs:
        if abs(entry - at) <= 1e-9 * abs(at):
            return value
    for (low, low_value), (high, high_value) in zip(pairs[:-1], pairs[1:]):
        if low < at < high:
            return low_value + (high_value - low_value) * (at - low) / (high - low)
    raise KitCompareError("%s: %g lies outside the index %g to %g" % (where, at, pairs[0][0], pairs[-1][0]))


def energy_unit_fj(liberty):
    """fJ of one of the Liberty's energy units, its voltage unit times its capacitance unit."""
    volts = unit_scale(liberty.parsed.get("voltage_unit"), VOLTAGE_V, "voltage_unit", liberty.path)
    return volts * liberty.capacitance_pf * 1e3


@dataclass
class EnergyPoint:
    """The kit's energy of one arc's output edges at the comparison's point and at its heaviest load, in fJ.
    The slew is the kit's own figure, and input_slews gives it as our 20-80 slew for each input edge."""
    slew_ns: float
    load_pf: float
    input_slews: dict
    figures: dict
    heavy_load_pf: float
    heavy: dict
    # whether the slew is a point of the kit's own index
    on_index: bool = True

    def where(self):
        return "slew %.4g ns, load %.4g fF" % (self.slew_ns, self.load_pf * 1e3)

    def slope(self, edge):
        """fJ per fF from the lightest load to the heaviest."""
        return (self.heavy[edge] - self.figures[edge]) / ((self.heavy_load_pf - self.load_pf) * 1e3)


def check_power_template(liberty, table, where):
    name = str(table.args[0]).strip('"') if table.args else None
    templates = [group for group in liberty.parsed.get_groups("power_lut_template")
                 if str(group.args[0]).strip('"') == name]
    if not templates:
        raise KitCompareError("%s: no power_lut_template %s" % (where, name))
    variables = tuple(str(templates[0].get("variable_%d" % number)).strip('"') for number in (1, 2))
    if variables != ENERGY_VARIABLES:
        raise KitCompareError("%s: template %s varies %s, not %s" % (where, name, " and ".join(variables),
                                                                     " and ".join(ENERGY_VARIABLES)))


def liberty_energy(liberty, kit, pin, output, where, unconditional=False):
    """rise_power and fall_power of the kit's arc at the comparison's point, interpolated in slew where the
    point is not on the kit's index, and at the kit's heaviest load."""
    # our range of slews in the kit's measure, for both input edges
    factors = {edge: our_slew(1.0, liberty, edge) for edge in ("rise", "fall")}
    ours = (max(min(engine.SLEWS_NS) / factor for factor in factors.values()),
            min(max(engine.SLEWS_NS) / factor for factor in factors.values()))
    groups = [group for group in unconditional_only(liberty_pin(liberty.cell(kit.name, where), output,
                                                                where).get_groups("internal_power"), unconditional)
              if str(group.get("related_pin")).strip('"') == pin]
    if len(groups) != 1:
        raise KitCompareError("%s: %s has %d internal_power groups from %s, not one" % (where, output, len(groups), pin))
    unit = energy_unit_fj(liberty)
    found, heavy, point, heavy_load, on_index = {}, {}, None, None, True
    for edge in ("rise", "fall"):
        name = edge + "_power"
        tables = groups[0].get_groups(name)
        if not tables:
            raise KitCompareError("%s: no %s table" % (where, name))
        check_power_template(liberty, tables[0], "%s, %s" % (where, name))
        slews, loads, values = table_arrays(tables[0], "%s, %s" % (where, name))
        slews = [value * liberty.time_ns for value in slews]
        loads = [value * liberty.capacitance_pf for value in loads]
        picked = energy_point(slews, loads, ours, engine.LOADS_PF, "%s, %s" % (where, name))
        if point is not None and (abs(picked[0] - point[0]) > 1e-9 * point[0] or picked[1] != point[1]):
            raise KitCompareError("%s: rise_power and fall_power give other points" % where)
        point = picked
        on_index = on_index and any(abs(slew - point[0]) <= 1e-9 * point[0] for slew in slews)
        heavy_load = max(loads)
        for target, load in ((found, point[1]), (heavy, heavy_load)):
            column = loads.index(load)
            target[edge] = interpolated(slews, [row[column] for row in values], point[0],
                                        "%s, %s index_1" % (where, name)) * unit
    if heavy_load <= point[1]:
        raise KitCompareError("%s: the table has no load above %g fF" % (where, point[1] * 1e3))
    input_slews = {edge: point[0] * factor for edge, factor in factors.items()}
    return EnergyPoint(point[0], point[1], input_slews, found, heavy_load, heavy, on_index)


def load_share(point, vdd):
    """The mean slope of the two edges as a share of VDD^2/2 in fJ/fF, and whether it carries the load's share."""
    share = (point.slope("rise") + point.slope("fall")) / 2 / (vdd ** 2 / 2)
    return share, share >= LOAD_SHARE


# areas

def kit_lef_area(path, cell, where):
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise KitCompareError("%s: cannot read the kit's LEF %s (%s)" % (where, path, error.strerror))
    macro = re.search(r"^\s*MACRO\s+%s\s*$(.*?)^\s*END\s+%s\s*$" % (re.escape(cell), re.escape(cell)),
                      text, re.MULTILINE | re.DOTALL)
    if macro is None:
        raise KitCompareError("%s: no MACRO %s in %s" % (where, cell, path))
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.MULTILINE)
    if size is None:
        raise KitCompareError("%s: MACRO %s in %s has no SIZE" % (where, cell, path))
    return round(float(size.group(1)) * float(size.group(2)), 4)


def our_area(cell, path, where):
    try:
        return engine.area(cell, path)
    except engine.CharacteriseError as error:
        raise KitCompareError("%s: %s" % (where, error))


# netlists

def netlist_ports(design, path, where):
    """Ports of the design's subcircuit, which must be exactly its pins, in whatever order the netlist has."""
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise KitCompareError("%s: cannot read the netlist %s (%s)" % (where, path, error.strerror))
    try:
        ports, _ = spice.subcircuit(text, design.name)
    except spice.SpiceError as error:
        raise KitCompareError("%s: %s: %s" % (where, path, error))
    if sorted(ports) != sorted(design.pins()):
        raise KitCompareError("%s: %s gives %s the ports %s, not %s"
                              % (where, path, design.name, " ".join(ports), " ".join(design.pins())))
    return ports


@contextmanager
def registered(designs):
    """Enters each design in flipcapture/library.py for the run, since the characteriser's jobs look cells up there."""
    added = []
    try:
        for design in designs:
            known = library.CELLS.get(design.name)
            if known is None:
                library.CELLS[design.name] = design.library_cell()
                added.append(design.name)
                continue
            inputs = library.signal_inputs(known)
            same = sorted(inputs) == sorted(design.inputs) and sorted(known.function) == sorted(design.functions) and all(
                logic.evaluate(known.function[output], state) == logic.evaluate(function, state)
                for output, function in design.functions.items() for state in logic.assignments(inputs))
            if not same:
                raise KitCompareError("%s: flipcapture/library.py gives it other pins or another function than %s"
                                      % (design.name, design.functions))
        yield
    finally:
        for name in added:
            del library.CELLS[name]


# figure names

def delay_name(pin, output, edge):
    return f"{pin} to {output} delay, {output} {edge}"


def transition_name(pin, output, edge):
    return f"{pin} to {output} transition, {output} {edge}"


def capacitance_name(pin, edge):
    return f"{pin} capacitance, {edge}"


def leakage_name(state):
    return "leakage, " + state_label(state)


def energy_name(pin, output, edge):
    return f"{pin} to {output} energy, {output} {edge}" if edge != "mean" else f"{pin} to {output} energy, mean"


def arcs(design):
    return [(pin, output) for output, function in design.functions.items()
            for pin, _, _ in logic.arcs(function, list(design.inputs))]


# bench runs

def bench_tasks(design, corner, netlist, ports, points, work, energy_points=None):
    """(key, function, arguments) of every run on one netlist: arcs at the kit's points, energy at the energy
    points, capacitance, leakage."""
    folder = os.path.join(work, corner.name, design.name)
    tasks = []
    for output, function in design.functions.items():
        for pin, _, sides in logic.arcs(function, list(design.inputs)):
            point = points[(pin, output)]
            for side in sides:
                for rising in (True, False):
                    edge = "rise" if rising else "fall"
                    name = engine.folder_name(f"{pin}_{output}_{edge}_{logic.state_name(side)}")
                    tasks.append((("timing", pin, output, logic.state_name(side), rising), combinational.timing_job,
                                  (design.name, corner, netlist, ports, pin, output, side, rising,
                                   point.input_slews[edge], [point.load_pf], os.path.join(folder, name), False)))
                    if energy_points is None:
                        continue
                    spot = energy_points[(pin, output)]
                    tasks.append((("energy", pin, output, logic.state_name(side), rising), combinational.timing_job,
                                  (design.name, corner, netlist, ports, pin, output, side, rising,
                                   spot.input_slews[edge], [spot.load_pf], os.path.join(folder, "energy_" + name),
                                   True)))
    for pin in design.inputs:
        for side in logic.assignments([other for other in design.inputs if other != pin]):
            for rising in (True, False):
                name = engine.folder_name(f"cap_{pin}_{'rise' if rising else 'fall'}_{logic.state_name(side)}")
                tasks.append((("capacitance", pin, logic.state_name(side), rising), combinational.capacitance_job,
                              (design.name, corner, netlist, ports, pin, side, rising, os.path.join(folder, name))))
    for state in logic.assignments(list(design.inputs)):
        name = engine.folder_name("leak_" + (logic.state_name(state) or "none"))
        tasks.append((("leakage", logic.state_name(state)), combinational.leakage_job,
                      (design.name, corner, netlist, ports, state, os.path.join(folder, name))))
    return tasks


def run_tasks(tasks, jobs):
    """Outcome of every task by its key, jobs runs at a time."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [(key, pool.submit(function, *arguments)) for key, function, arguments in tasks]
        return {key: future.result() for key, future in futures}


def bench_arc(outcomes, pin, output):
    """(delay, transition) in ns for each output edge of one arc, from the slowest side state."""
    candidates = {"rise": [], "fall": []}
    for key, outcome in outcomes.items():
        if key[0] == "timing" and key[1:3] == (pin, output):
            edge = "rise" if outcome["output_rises"] else "fall"
            candidates[edge].append((key[3], outcome["delay"][0], outcome["transition"][0]))
    found = {}
    for edge, listed in candidates.items():
        if not listed:
            raise KitCompareError("%s to %s: no run moves %s to %s" % (pin, output, output, edge))
        _, delay, transition = combinational.slowest(listed)
        found[edge] = (delay, transition)
    return found


def bench_energy(outcomes, pin, output):
    """Half of the rise and fall events of one arc in fJ, as our tables hold it, each event from the side
    state that takes the most; None where the arc has no energy run."""
    events = {"rise": [], "fall": []}
    for key, outcome in outcomes.items():
        if key[0] == "energy" and key[1:3] == (pin, output):
            events["rise" if outcome["output_rises"] else "fall"].append((key[3], outcome["energy"][0]))
    if not events["rise"] and not events["fall"]:
        return None
    for edge, listed in events.items():
        if not listed:
            raise KitCompareError("%s to %s: no energy run moves %s to %s" % (pin, output, output, edge))
    where = "%s to %s energy" % (pin, output)
    try:
        return energy.paired([[energy.greatest(events["rise"], where)[1]]], [[energy.greatest(events["fall"], where)[1]]],
                             where)[0][0]
    except engine.CharacteriseError as error:
        raise KitCompareError(str(error))


def bench_figures(design, outcomes):
    """Figure name -> value of every bench figure of one design, in ns, fF, pW and fJ."""
    values = {}
    for pin, output in arcs(design):
        for edge, (delay, transition) in bench_arc(outcomes, pin, output).items():
            values[delay_name(pin, output, edge)] = delay
            values[transition_name(pin, output, edge)] = transition
        half = bench_energy(outcomes, pin, output)
        if half is not None:
            for edge in ("rise", "fall", "mean"):
                values[energy_name(pin, output, edge)] = half
    for pin in design.inputs:
        for edge, rising in (("rise", True), ("fall", False)):
            found = [outcome for key, outcome in outcomes.items()
                     if key[0] == "capacitance" and key[1] == pin and key[3] == rising]
            values[capacitance_name(pin, edge)] = combinational.greatest(found) * 1e3
    for state in logic.assignments(list(design.inputs)):
        key = ("leakage", logic.state_name(state))
        if key not in outcomes:
            raise KitCompareError("%s: no leakage run for %s" % (design.name, state_label(state)))
        values[leakage_name(state)] = outcomes[key] + 0.0
    return values


# the comparison

@dataclass
class Plan:
    """One pair at one corner: the kit's figures and points, and the runs on the kit's netlists and ours."""
    pair: Pair
    corner: object
    figures: list
    points: dict
    kit_tasks: list
    our_tasks: list
    # (input, output) -> the kit's EnergyPoint
    energy_points: dict = field(default_factory=dict)


def plan_pair(pair, corner, liberty, kit_netlist, kit_lef, netlists, lefs, work):
    ours = pair.ours
    where = "%s (%s) at %s" % (ours.name, pair.kit_name, corner.name)
    figures = []

    def add(name, place, unit, value):
        figure = Figure(corner.name, ours.name, pair.kit_name, name, place, unit, value)
        figures.append(figure)
        return figure

    # area
    area = add("area", "Liberty area; LEF SIZE in both bench columns", "um2",
               sum(attribute_number(liberty.cell(kit.name, where + ", area"), "area", "%s, area of %s" % (where, kit.name))
                   for kit in pair.kit))
    area.kit_netlist = sum(kit_lef_area(kit_lef, kit.name, where + ", area") for kit in pair.kit)
    area.ours = our_area(ours.name, lefs.format(cell=ours.name), where + ", area")

    for kit in pair.kit:
        check_function(liberty, kit, where + ", function")
        if tuple(kit.inputs) != tuple(ours.inputs):
            raise KitCompareError("%s: %s has the inputs %s, not %s" % (where, kit.name, kit.inputs, ours.inputs))

    # arcs at the kit's middle point
    points = {}
    for pin, output in arcs(ours):
        if len(pair.kit) != 1:
            raise KitCompareError("%s: an arc needs exactly one kit cell" % where)
        point = liberty_arc(liberty, pair.kit[0], pin, output, "%s, %s to %s" % (where, pin, output))
        points[(pin, output)] = point
        for edge in ("rise", "fall"):
            add(delay_name(pin, output, edge), point.where(), "ns", point.figures["cell_" + edge])
            add(transition_name(pin, output, edge), point.where(), "ns", point.figures[edge + "_transition"])

    capacitance_point = "slew %g ns, load %g fF" % (engine.SLEWS_NS[engine.MIDDLE[0]],
                                                     engine.LOADS_PF[engine.MIDDLE[1]] * 1e3)
    for pin in ours.inputs:
        found = liberty_capacitance(liberty, pair.kit[0], pin, "%s, %s capacitance" % (where, pin))
        for edge in ("rise", "fall"):
            add(capacitance_name(pin, edge), capacitance_point, "fF", found[edge] * 1e3)

    # leakage, added over the kit cells
    leakage = {}
    for kit in pair.kit:
        for state, value in liberty_leakage(liberty, kit, "%s, leakage of %s" % (where, kit.name)).items():
            leakage[state] = leakage.get(state, 0.0) + value
    for state in logic.assignments(list(ours.inputs)):
        add(leakage_name(state), "DC", "pW", leakage[logic.state_name(state)])

    # energy per output edge at the lightest load
    energy_points = {}
    for pin, output in arcs(ours):
        spot = liberty_energy(liberty, pair.kit[0], pin, output, "%s, %s to %s energy" % (where, pin, output))
        energy_points[(pin, output)] = spot
        for edge in ("rise", "fall"):
            add(energy_name(pin, output, edge), spot.where(), "fJ", spot.figures[edge])
        add(energy_name(pin, output, "mean"), spot.where(), "fJ", (spot.figures["rise"] + spot.figures["fall"]) / 2)

    kit_tasks = []
    for kit in pair.kit:
        ports = netlist_ports(kit, kit_netlist, "%s, kit netlist" % where)
        kit_tasks.append(bench_tasks(kit, corner, kit_netlist, ports, points, work, energy_points))
    netlist = netlists.format(cell=ours.name)
    ports = netlist_ports(ours, netlist, "%s, our netlist" % where)
    return Plan(pair, corner, figures, points, kit_tasks,
                bench_tasks(ours, corner, netlist, ports, points, work, energy_points), energy_points)


def fill_in(plan, kit_outcomes, our_outcomes):
    """Puts the bench figures beside the kit's; the two tie cells' figures add up."""
    kit_values = {}
    for kit, outcomes in zip(plan.pair.kit, kit_outcomes):
        for name, value in bench_figures(kit, outcomes).items():
            kit_values[name] = kit_values.get(name, 0.0) + value
    our_values = bench_figures(plan.pair.ours, our_outcomes)
    for figure in plan.figures:
        if figure.figure == "area":
            continue
        for column, values in (("kit_netlist", kit_values), ("ours", our_values)):
            if figure.figure not in values:
                raise KitCompareError("%s at %s: no %s figure for %s"
                                      % (figure.cell, figure.corner, column.replace("_", " "), figure.figure))
            setattr(figure, column, values[figure.figure])


def compare(pairs, corners, netlists, lefs, work, jobs, kit_netlist=None, kit_lef=None, liberty_paths=None):
    """Every figure of every pair at every corner, and the kit's Liberty of each corner."""
    kit_netlist = kit_netlist or kit_path(KIT_NETLIST)
    kit_lef = kit_lef or kit_path(KIT_LEF)
    plans, liberties = [], {}
    for corner in corners:
        path = (liberty_paths or {}).get(corner.name) or kit_path("lib", KIT_LIBERTY[corner.name])
        liberties[corner.name] = read_liberty(path, corner)
        plans += [plan_pair(pair, corner, liberties[corner.name], kit_netlist, kit_lef, netlists, lefs, work)
                  for pair in pairs]

    # every run of every plan in one pool, each key led by the plan's and the netlist's number
    tasks = []
    for number, plan in enumerate(plans):
        for side, side_tasks in enumerate(plan.kit_tasks + [plan.our_tasks]):
            tasks += [((number, side) + key, function, arguments) for key, function, arguments in side_tasks]
    with registered([design for pair in pairs for design in (pair.ours,) + tuple(pair.kit)]):
        outcomes = run_tasks(tasks, jobs)

    figures = []
    for number, plan in enumerate(plans):
        sides = [{key[2:]: value for key, value in outcomes.items() if key[:2] == (number, side)}
                 for side in range(len(plan.kit_tasks) + 1)]
        fill_in(plan, sides[:-1], sides[-1])
        figures += plan.figures
    return figures, liberties


def write_csv(figures, path):
    rows = [figure.row() for figure in figures]
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    partial = path + ".partial"
    with open(partial, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    os.replace(partial, path)


# the document

def number(value):
    return "%.4g" % value


def difference(value, reference):
    if reference == 0:
        return "both 0" if value == 0 else "kit 0"
    percent = round(100.0 * (value / reference - 1), 1)
    return "%+.1f %%" % (percent + 0.0)


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append("   * - " + cells[0])
        lines += ["     - " + cell for cell in cells[1:]]
    return lines + [""]


def figure_label(figure):
    unit = "um^2" if figure.unit == "um2" else figure.unit
    return "%s%s (%s)" % (figure.figure[0].upper(), figure.figure[1:], unit)


def slew_sentence(liberties):
    """How the kit's slews become ours, from the thresholds and derate of each corner's Liberty."""
    settings = {(tuple(liberty.slew_pct[edge] for edge in ("rise", "fall")), liberty.derate)
                for liberty in liberties.values()}
    factors = {round(our_slew(1.0, liberty, edge), 9) for liberty in liberties.values() for edge in ("rise", "fall")}
    if len(settings) == 1:
        (((lower, upper), _), derate), = settings
        text = ("The kit's Liberty measures slews from %g %% to %g %% with slew_derate_from_library at %g"
                % (lower, upper, derate))
    else:
        text = "The kit's Liberty files differ in their slew thresholds or derate"
    if factors == {1.0}:
        return text + (", so its index and its transition figures are already 20-80 slews, and our ramp lasts the "
                       "slew divided by 0.6, as in our own tables.")
    return text + (". We take its ramp as the straight one that these imply, so its slews are multiplied by %s to give "
                   "the 20-80 slews that our bench drives and that the tables list."
                   % " or ".join("%.4g" % factor for factor in sorted(factors)))


def ours_sentence(netlists):
    if netlists == engine.EXTRACTED:
        return ("Ours is extracted from the layout by ``signoff extract``, which sets pre_layout=0 on every device "
                "and lists the wiring capacitance in place of that allowance. A difference between the last two "
                "columns therefore mixes our sizing, the wiring and the allowance.")
    return "Ours are stand-ins for the extracted netlists and leave out the wiring as well."


def corner_table(corners, liberties):
    rows = [[corner.name, "mos_%s" % corner.process, "%.2f V" % corner.vdd, "%g C" % corner.temp,
             os.path.basename(liberties[corner.name].path)] for corner in corners]
    return list_table(["Corner", "Models", "VDD", "Temperature", "Kit Liberty"], rows)


def document(figures, liberties, run, netlists, corners, pairs=PAIRS, contrast=CONTRAST):
    for figure in figures:
        figure.numbers()
    capacitance_point = "%g ns and %g fF" % (engine.SLEWS_NS[engine.MIDDLE[0]],
                                              engine.LOADS_PF[engine.MIDDLE[1]] * 1e3)
    lines = [
        '.. Generated by %s --run "%s"; edit the generator, not this file.' % (COMMAND, run),
        "",
        "Logic cells against the kit",
        "===========================",
        "",
        "inv_1, inv_4, buf_2, tiehilo, fill_1 and fill_4 sit on our row template beside the receivers. Each has a "
        "counterpart in the kit's sg13g2_stdcell library, and this page holds them side by side at typ and slow. Every "
        "figure comes from the run named here: %s. Their layouts, and what sets the width of each, are in "
        "doc/logic_layout.rst." % run,
        "",
        "Each figure is given three ways. The first is the kit's own Liberty. The second is our testbench on the kit "
        "cell's netlist from the kit's SPICE library, and the third is the same testbench on our netlist (``%s``). "
        "The kit's netlist holds the devices with their diffusion areas and perimeters but no wiring parasitics. "
        "Its devices set no pre_layout, so the kit's models add their own allowance for layout capacitance at "
        "each gate (pre_layout=1). %s For area, both bench columns hold the LEF SIZE." % (netlists, ours_sentence(netlists)),
        "",
        "How the cells are measured",
        "--------------------------",
        "",
        "The testbench is the characteriser's own (Liberty and Verilog views, How a table point is measured), run "
        "through its job functions on both netlists. Delays run between the 50 % crossings of input and output, "
        "transitions are taken from 20 % to 80 %, and the input is a straight ramp. The kit's subcircuits have their "
        "own port order (the output first, and no VREF), so each instance is connected by port name from its "
        "subcircuit's own line.",
        "",
        "Delay and transition are taken at one point of each arc, the middle slew and the middle load of the kit's own "
        "table for that arc, the lower of the two middle values where an index has an even count. " + slew_sentence(liberties),
        "",
        "Input capacitance is the charge drawn through the input's source over its swing, at our characteriser's middle "
        "point (%s), for each input edge. Leakage is the power drawn from every source at the DC point of "
        "each input state, with VREF at VDD/2 on our cells. Where the kit needs sg13g2_tiehi and sg13g2_tielo for our "
        "one tiehilo, the kit's columns give the sum of the two. Where the kit's Liberty gives a cell with no input "
        "only its cell_leakage_power, that figure is used." % capacitance_point,
        "",
        "The two columns on the right compare the kit's netlist with its Liberty, and our netlist with the kit's. "
        "The first of them is the second method for the testbench itself, since the kit's Liberty was made by "
        "another characteriser. ``tests/test_kitcompare.py`` holds it at one point in CI: our bench on the kit's "
        "inv_1 at typ must come within 15 % of the kit's delay, rise and fall, with the two edges in the same order.",
        "",
    ]
    lines += corner_table(corners, liberties)

    for pair in pairs:
        title = "%s against %s" % (pair.ours.name, pair.kit_name)
        lines += [title, "-" * len(title), ""]
        for corner in corners:
            rows = [figure for figure in figures if figure.cell == pair.ours.name and figure.corner == corner.name
                    and figure.unit != "fJ"]
            if not rows:
                raise KitCompareError("%s: no figures at %s" % (pair.ours.name, corner.name))
            arcs_at = sorted({figure.where for figure in rows if figure.unit == "ns"})
            text = "At %s" % corner.name
            if arcs_at:
                text += ", the arc is taken at %s" % " and ".join(arcs_at)
            lines += [text + ":", ""]
            lines += list_table(
                ["Figure", "Kit Liberty", "Kit netlist", "Our netlist", "Kit netlist against Liberty", "Ours against kit netlist"],
                [[figure_label(figure), number(figure.kit_liberty), number(figure.kit_netlist), number(figure.ours),
                  difference(figure.kit_netlist, figure.kit_liberty), difference(figure.ours, figure.kit_netlist)]
                 for figure in rows])
    lines += energy_section(figures, liberties, run, corners, pairs, contrast)
    return "\n".join(lines)


def energy_section(figures, liberties, run, corners, pairs, contrast):
    """The energy per output edge of every pair with an arc, and whether the kit's tables carry the load's share."""
    rows, shares, points, means, interpolated_slew = [], [], set(), [], False

    def share_row(kit, pin, output, corner, spot):
        share, carries = load_share(spot, corner.vdd)
        return [kit, "%s to %s" % (pin, output), corner.name, "%.4g" % (spot.heavy_load_pf * 1e3),
                "%.3g" % spot.slope("rise"), "%.3g" % spot.slope("fall"), "%.3g" % (corner.vdd ** 2 / 2),
                "%d %%" % round(share * 100), "yes" if carries else "no"]

    for pair in pairs:
        for corner in corners:
            for pin, output in arcs(pair.ours):
                where = "%s (%s) at %s, %s to %s energy" % (pair.ours.name, pair.kit_name, corner.name, pin, output)
                spot = liberty_energy(liberties[corner.name], pair.kit[0], pin, output, where)
                points.add(spot.where())
                interpolated_slew = interpolated_slew or not spot.on_index
                for edge in ("rise", "fall", "mean"):
                    name = energy_name(pin, output, edge)
                    found = [figure for figure in figures if figure.cell == pair.ours.name
                             and figure.corner == corner.name and figure.figure == name]
                    if len(found) != 1:
                        raise KitCompareError("%s at %s: no figure %s" % (pair.ours.name, corner.name, name))
                    figure = found[0]
                    if edge == "mean":
                        means.append(figure)
                    rows.append([pair.ours.name, corner.name, "%s %s" % (output, edge) if edge != "mean" else "mean",
                                 number(figure.kit_liberty), number(figure.kit_netlist), number(figure.ours),
                                 difference(figure.kit_netlist, figure.kit_liberty),
                                 difference(figure.ours, figure.kit_netlist)])
                shares.append(share_row(pair.kit_name, pin, output, corner, spot))
    if not rows:
        return []
    compared = len(shares)
    if contrast is not None:
        kit, pin, output = contrast
        for corner in corners:
            where = "%s at %s, %s to %s energy" % (kit.name, corner.name, pin, output)
            shares.append(share_row(kit.name, pin, output, corner, liberty_energy(liberties[corner.name], kit, pin,
                                                                                   output, where)))

    carrying = sorted({row[0] for row in shares[:compared] if row[-1] == "yes"})
    if carrying:
        verdict = ("The tables of %s carry it, so their figures at heavier loads are not comparable with ours."
                   % " and ".join(carrying))
    else:
        verdict = "None of the counterparts of our logic cells carries it, so their tables leave the load out as ours do."
    if contrast is not None:
        contrast_rows = [row for row in shares[compared:] if row[-1] == "yes"]
        verdict += (" %s (%s), listed for contrast, %s." % (contrast[0].name, shares[-1][1],
                                                             "does" if contrast_rows else "does not either"))
    first = means[0]
    example = ("For %s at %s, for example, our netlist takes %s fJ over a rising and a falling output together, so "
               "each of its edges is given %s fJ." % (first.cell, first.corner, number(2 * first.ours), number(first.ours)))
    slew_note = ("Its table is interpolated linearly in slew where the point is not on the kit's index."
                 if interpolated_slew else "The point lies on the kit's own index, so its tables are read as they "
                 "stand.")
    lines = [
        "Switching energy",
        "----------------",
        "",
        "The energy of an output edge is VDD times the charge that VDD delivers from the start of the input edge "
        "until the cell has settled, less the standing current's charge over the same time, and less the load's "
        "C VDD^2 on a rising output. It is compared at %s, the fastest slew that both the kit's table and ours "
        "(%g to %g ns) reach, and the lightest load that both hold. %s The figures come from the run named at the "
        "top of this page (%s)."
        % (" and ".join(sorted(points)), min(engine.SLEWS_NS), max(engine.SLEWS_NS), slew_note, run),
        "",
        "Both bench columns run the characteriser's own timing job with energy on the rising and the falling input "
        "edge and take half of the pair for each output edge, as our tables do, because the input's own edge "
        "couples charge into VDD through the gate overlaps and takes some of it back on the other edge. Their rise "
        "and fall figures are therefore the same number. %s The kit's Liberty gives each edge by itself, so its "
        "mean is the figure to set against ours." % example,
        "",
    ]
    lines += list_table(["Cell", "Corner", "Edge", "Kit Liberty (fJ)", "Kit netlist (fJ)", "Our netlist (fJ)",
                         "Kit netlist against Liberty", "Ours against kit netlist"], rows)
    lines += [
        "A kit table that adds half of the load's C VDD^2 to each edge climbs with the load at VDD^2/2 per "
        "farad (0.72 fJ/fF at 1.2 V). The table below reads each kit table at the same slew from the lightest load "
        "to its heaviest, and calls the load's share carried where the mean slope of the two edges reaches "
        "%g %% of VDD^2/2. %s" % (LOAD_SHARE * 100, verdict),
        "",
    ]
    lines += list_table(["Kit cell", "Arc", "Corner", "Heaviest load (fF)", "Rise slope (fJ/fF)", "Fall slope (fJ/fF)",
                         "VDD^2/2 (fJ/fF)", "Share", "Carries the load's share"], shares)
    return lines


def write_document(text, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    partial = path + ".partial"
    with open(partial, "w") as file:
        file.write(text)
    os.replace(partial, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flipcapture.kitcompare", description=__doc__)
    parser.add_argument("--work", default=WORK, help="run folders and %s go here" % FIGURES)
    parser.add_argument("--netlist", default=engine.EXTRACTED, help="our netlists, a path with {cell}")
    parser.add_argument("--lef", default=engine.LEF, help="our LEF, a path with {cell}")
    parser.add_argument("--doc", nargs="?", const=DOC, help="also write the document, by default %s" % DOC)
    parser.add_argument("--run", help="the run that made the figures, as the document names it (commit and date)")
    parser.add_argument("--jobs", type=int, default=engine.cores())
    args = parser.parse_args(argv)
    try:
        if args.doc and not args.run:
            raise KitCompareError("--doc needs --run, naming the run that makes the figures")
        # the committed page must describe the layout, so a run on stand-in netlists writes elsewhere
        if args.doc and os.path.abspath(args.doc) == os.path.abspath(DOC) and (
                args.netlist != engine.EXTRACTED or args.lef != engine.LEF):
            raise KitCompareError("%s comes from the extracted netlists and the committed LEF; write a run on "
                                  "other netlists elsewhere with --doc PATH" % DOC)
        known = engine.corners()
        corners = [known[name] for name in engine.CORNERS]
        figures, liberties = compare(PAIRS, corners, args.netlist, args.lef, args.work, args.jobs)
        path = os.path.join(args.work, FIGURES)
        write_csv(figures, path)
        print("wrote", path)
        if args.doc:
            write_document(document(figures, liberties, args.run, args.netlist, corners), args.doc)
            print("wrote", args.doc)
    except (KitCompareError, engine.CharacteriseError, logic.LogicError, OSError) as error:
        print("error:", error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
