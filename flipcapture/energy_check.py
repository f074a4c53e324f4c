"""Second methods for the switching-energy tables: inv_1 against a hand calculation from its netlist and the
model cards, buf_2 from a whole-run supply integral, and rx_dmc_sl_1's SLEEP pair from a run that sleeps and
wakes."""

import argparse
import ast
import math
import operator
import os
import re
import sys
from dataclasses import dataclass, field

import numpy

from flipcapture import engine, libfile, ngspice, spice

HAND_CELL = "inv_1"
HAND_INPUT = "A"
HAND_OUTPUT = "Y"
HAND_BOUND = 0.30
RUN_CELL = "buf_2"
RUN_INPUT = "A"
RUN_OUTPUT = "X"
RUN_BOUND = 0.10
RUN_DECK = "benches/buf_2_energy.sp"
RUN_END_MARK = "buf_2 energy finished"
SLEEP_CELL = "rx_dmc_sl_1"
SLEEP_PIN = "SLEEP"
SLEEP_OUTPUT = "Y"
SLEEP_WHEN = "!A"
SLEEP_BOUND = 0.10
SLEEP_DECK = "benches/rx_dmc_sleep_energy.sp"
SLEEP_END_MARK = "rx_dmc_sl_1 sleep energy finished"
SLEEP_VECTORS = ["i(vdd)", "v(y)"]
# the short window after each edge that the run reports beside its halves
SHORT_WINDOW = 12e-9
WORK = "build/energy_check"

# nodes that hold their level while the output switches
STEADY = ("VDD", "VSS", "VREF")
SUPPLY, GROUND = "VDD", "VSS"

CORNER_FILE = "cornerMOSlv.lib"
SUBCIRCUIT_FILE = "sg13g2_moslv_mod.lib"
CARD_FILE = "sg13g2_moslv_parm.lib"
# the kit's device subcircuits and the PSP card that each instantiates when rfmode=0 and the netlist gives
# the diffusion areas
CARDS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}

# constants and limits of the kit's PSP 103.6 and JUNCAP2 source
KBOL = 1.3806505e-23
QELE = 1.6021918e-19
EPSO = 8.8541878176e-12
KELVIN = 273.15
VBILOW = 0.05
WEN = 1e-6
LEN = 1e-6

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s'{}=]+)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class EnergyCheckError(Exception):
    pass


# numbers and expressions

def spice_number(text, where):
    found = SPICE_NUMBER.match(text.strip())
    if found is None:
        raise EnergyCheckError("%s: '%s' is no number" % (where, text))
    return float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)


def evaluate(text, names, where):
    """Value of a model-card expression of numbers, names, + - * / and brackets."""
    text = text.strip().strip("'{}").strip()
    try:
        return spice_number(text, where)
    except EnergyCheckError:
        pass
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise EnergyCheckError("%s: cannot read the expression '%s'" % (where, text))

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise EnergyCheckError("%s: the expression '%s' names %s, which is not given" % (where, text, node.id))
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise EnergyCheckError("%s: cannot evaluate '%s'" % (where, text))

    try:
        return value(tree)
    except ZeroDivisionError:
        raise EnergyCheckError("%s: '%s' divides by zero" % (where, text))


def assignments(text, where):
    found = {}
    for name, value in ASSIGNMENT.findall(text):
        if name.lower() in found:
            raise EnergyCheckError("%s: %s is given twice" % (where, name))
        found[name.lower()] = value
    return found


def read_text(path, what):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise EnergyCheckError("cannot read %s %s (%s)" % (what, path, error.strerror))


# the kit's model files

def corner_parameters(models, process):
    """The .param values of the .LIB mos_PROCESS section of cornerMOSlv.lib."""
    path = os.path.join(models, CORNER_FILE)
    text = read_text(path, "the kit's corner file")
    section = re.search(r"^\s*\.lib\s+mos_%s\s*$(.*?)^\s*\.endl\s+mos_%s\s*$" % (re.escape(process), re.escape(process)),
                        text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if section is None:
        raise EnergyCheckError("%s has no section mos_%s" % (path, process))
    names = {}
    for line in section.group(1).splitlines():
        if line.strip().lower().startswith(".param"):
            for name, value in assignments(line.strip()[len(".param"):], "%s, mos_%s" % (path, process)).items():
                names[name] = evaluate(value, names, "%s, mos_%s, %s" % (path, process, name))
    return names


def subcircuit_defaults(models, subcircuit):
    """Instance parameters and their defaults from the kit's .subckt line, whose body must use the card."""
    path = os.path.join(models, SUBCIRCUIT_FILE)
    text = read_text(path, "the kit's device file")
    found = re.search(r"^\s*\.subckt\s+%s\s+d\s+g\s+s\s+b[ \t]*\n((?:\+[^\n]*\n)*)(.*?)^\s*\.ends" % re.escape(subcircuit),
                      text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if found is None:
        raise EnergyCheckError("%s has no subcircuit %s d g s b" % (path, subcircuit))
    where = "%s, .subckt %s" % (path, subcircuit)
    defaults = {name: evaluate(value, {}, "%s, %s" % (where, name))
                for name, value in assignments(found.group(1).replace("+", " "), where).items()}
    if not re.search(r"\b%s\b" % re.escape(CARDS[subcircuit]), found.group(2)):
        raise EnergyCheckError("%s does not instantiate the card %s" % (where, CARDS[subcircuit]))
    return defaults


def model_card(models, name):
    """Parameter name -> text of the .model card name in sg13g2_moslv_parm.lib."""
    path = os.path.join(models, CARD_FILE)
    lines = read_text(path, "the kit's model cards").splitlines()
    start = [number for number, line in enumerate(lines) if re.match(r"^\s*\.model\s+%s\s" % re.escape(name), line, re.I)]
    if len(start) != 1:
        raise EnergyCheckError("%s holds %d .model cards %s, not one" % (path, len(start), name))
    body = [lines[start[0]].split(None, 3)[3] if len(lines[start[0]].split(None, 3)) > 3 else ""]
    for line in lines[start[0] + 1:]:
        if not line.strip().startswith("+"):
            break
        body.append(line.strip()[1:])
    return assignments(" ".join(body), "%s, .model %s" % (path, name))


class Card:
    """One PSP card with its corner's and its instance's names, read a parameter at a time."""

    def __init__(self, models, subcircuit, process, instance):
        self.name = CARDS[subcircuit]
        self.where = "%s, .model %s" % (os.path.join(models, CARD_FILE), self.name)
        self.text = model_card(models, self.name)
        self.names = dict(corner_parameters(models, process))
        self.names.update(subcircuit_defaults(models, subcircuit))
        self.names.update(instance)
        self.names["trise"] = self.names.get("trise", 0.0)

    def __getitem__(self, parameter):
        if parameter not in self.text:
            raise EnergyCheckError("%s has no parameter %s" % (self.where, parameter))
        return evaluate(self.text[parameter], self.names, "%s, %s" % (self.where, parameter))


# the extracted netlist

@dataclass
class Device:
    name: str
    subcircuit: str
    # drain, gate, source, bulk
    nodes: tuple
    parameters: dict


@dataclass
class Netlist:
    path: str
    ports: list
    devices: list
    # (name, node, node, farads)
    capacitors: list
    # (name, nodes) of every other element
    others: list


def read_netlist(path, cell):
    text = read_text(path, "the extracted netlist")
    try:
        ports, body = spice.subcircuit(text, cell)
    except spice.SpiceError as error:
        raise EnergyCheckError("%s: %s" % (path, error))
    found = Netlist(path, ports, [], [], [])
    for line in body:
        words = line.split()
        where = "%s, %s" % (path, words[0])
        kind = words[0][0].lower()
        if kind == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) != 5:
                raise EnergyCheckError("%s: '%s' is no device of four terminals and a subcircuit" % (where, line))
            parameters = {name: spice_number(value, "%s, %s" % (where, name))
                          for name, value in assignments(" ".join(words[1:]), where).items()}
            found.devices.append(Device(words[0], positional[4], tuple(positional[:4]), parameters))
        elif kind == "c":
            if len(words) != 4:
                raise EnergyCheckError("%s: '%s' is no capacitor of two nodes and a value" % (where, line))
            found.capacitors.append((words[0], words[1], words[2], spice_number(words[3], where)))
        else:
            found.others.append((words[0], [word for word in words[1:] if "=" not in word]))
    return found


# the hand calculation
#
# Read from the .model cards sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp of sg13g2_moslv_parm.lib (the rfmode=0
# cards of the sg13_lv_nmos and sg13_lv_pmos subcircuits), with the multipliers of the corner's .LIB mos_tt or
# mos_ss section of cornerMOSlv.lib: the JUNCAP2 parameters TRJ, CJORBOT, CJORSTI, CJORGAT, VBIRBOT, VBIRSTI,
# VBIRGAT, PBOT, PSTI, PGAT, PHIGBOT, PHIGSTI and PHIGGAT; the overlap's EPSROXO, LOV and TOXOVO; the outer
# fringe's CFRW; and the widths' WOT, DWQ, WVARO, WVARL and WVARW. The formulas follow the kit's PSP 103.6
# Verilog-A source: built-in voltage and zero-bias capacitance scaled from TRJ to the corner's temperature, the
# depletion charge taken over the whole swing, and CGOV and CFR as PSP sizes them. The outer fringe couples gate
# and drain exactly as the overlap does, so it is counted twice as well.

@dataclass
class Term:
    label: str
    energy_fj: float
    detail: str


def junction_charge(card, area, sidewall, gate_edge, swing, temp):
    """Charge in C that a reverse swing from 0 to swing volts puts on one diffusion, and its zero-bias
    capacitance in F, both at temp (C), from the JUNCAP2 bottom, STI-edge and gate-edge parts."""
    tkr = KELVIN + card["trj"]
    tkd = KELVIN + temp + card.names["trise"]
    auxt = tkd / tkr
    phitr = KBOL / QELE * tkr
    phitd = KBOL / QELE * tkd
    shift_r = -(7.02e-4 * tkr * tkr) / (1108.0 + tkr)
    shift_d = -(7.02e-4 * tkd * tkd) / (1108.0 + tkd)
    charge = zero_bias = 0.0
    for part, size in (("bot", area), ("sti", sidewall), ("gat", gate_edge)):
        cjor, vbir, grading, bandgap = (card[name + part] for name in ("cjor", "vbir", "p", "phig"))
        ftd = auxt ** 1.5 * math.exp(0.5 * ((bandgap + shift_r) / phitr - (bandgap + shift_d) / phitd))
        unlimited = vbir * auxt - 2.0 * phitd * math.log(ftd)
        vbi = unlimited + phitd * math.log(1.0 + math.exp((VBILOW - unlimited) / phitd))
        cjo = cjor * (vbir / vbi) ** grading
        charge += size * cjo * vbi / (1.0 - grading) * ((1.0 + swing / vbi) ** (1.0 - grading) - 1.0)
        zero_bias += size * cjo
    return charge, zero_bias


def device_terms(device, netlist, models, corner, output):
    """Junction, overlap and fringe terms of one device whose drain or source is the output."""
    where = "%s, %s" % (netlist.path, device.name)
    if device.subcircuit not in CARDS:
        raise EnergyCheckError("%s: %s is none of the kit's devices %s" % (where, device.subcircuit, ", ".join(CARDS)))
    drain, gate, source, bulk = device.nodes
    if (drain == output) == (source == output):
        raise EnergyCheckError("%s: %s is on both or neither of drain and source" % (where, output))
    if gate != HAND_INPUT:
        raise EnergyCheckError("%s: its gate is %s, not the input %s" % (where, gate, HAND_INPUT))
    if bulk not in (SUPPLY, GROUND):
        raise EnergyCheckError("%s: its bulk is %s, so its junction does not swing between the rails" % (where, bulk))
    side = "d" if drain == output else "s"
    for name in ("w", "l", "a" + side, "p" + side, "as"):
        if device.parameters.get(name, 0.0) <= 0:
            raise EnergyCheckError("%s: no %s, so the kit's subcircuit would size the diffusion itself" % (where, name))

    card = Card(models, device.subcircuit, corner.process, device.parameters)
    for name, expected in (("swjuncap", 3), ("swjunasym", 0), ("swgeo", 1)):
        if card[name] != expected:
            raise EnergyCheckError("%s: %s is %g, and the hand calculation takes the geometry of %s = %d"
                                   % (card.where, name, card[name], name, expected))
    if card.names.get("rfmode", 0) != 0:
        raise EnergyCheckError("%s: rfmode is set, so the device takes another card" % where)

    # PSP's geometry: per finger, the STI edge is the perimeter less the gate edge (SWJUNCAP = 3)
    fingers = max(1, round(card.names.get("ng", 1)))
    copies = fingers * card.names.get("m", 1)
    width = card.names["w"] / fingers
    wider = card["wvaro"] * (1 + card["wvarl"] * LEN / card.names["l"]) * (1 + card["wvarw"] * WEN / width)
    effective = width + wider - 2 * card["wot"]
    area = card.names["a" + side] / fingers
    sidewall = card.names["p" + side] / fingers - effective
    if sidewall < 0:
        raise EnergyCheckError("%s: its perimeter is shorter than its gate edge" % where)

    vdd = corner.vdd
    charge, zero_bias = junction_charge(card, area, sidewall, effective, vdd, corner.temp)
    overlap = EPSO * card["epsroxo"] * (effective + card["dwq"]) * card["lov"] / card["toxovo"] * copies
    fringe = card["cfrw"] * (width + wider + card["dwq"]) / WEN * copies
    name = "%s (%s)" % (device.name, device.subcircuit)
    return [
        Term("drain junction, %s" % name, charge * copies * vdd * 1e15,
             "%.4g um2, %.4g um STI edge, %.4g um gate edge: %.4g fF at zero bias, %.4g fF over the swing"
             % (area * 1e12, sidewall * 1e6, effective * 1e6, zero_bias * copies * 1e15, charge * copies / vdd * 1e15)),
        Term("gate-drain overlap x 2, %s" % name, 2 * overlap * vdd ** 2 * 1e15, "CGOV %.4g fF" % (overlap * 1e15)),
        Term("gate-drain fringe x 2, %s" % name, 2 * fringe * vdd ** 2 * 1e15, "CFR %.4g fF" % (fringe * 1e15)),
    ]


def wiring_terms(netlist, corner, output, steady=STEADY):
    """The extracted capacitance on the output: to a steady node once, to the input twice, since the input
    swings the other way (an inverter)."""
    to_steady = to_input = 0.0
    for name, first, second, farads in netlist.capacitors:
        if output not in (first, second) or first == second:
            continue
        other = second if first == output else first
        if other in steady:
            to_steady += farads
        elif other == HAND_INPUT:
            to_input += farads
        else:
            raise EnergyCheckError("%s, %s: couples %s to %s, which is neither a rail nor the input"
                                   % (netlist.path, name, output, other))
    vdd = corner.vdd
    return [Term("wiring to %s" % ", ".join(steady), to_steady * vdd ** 2 * 1e15, "%.4g fF" % (to_steady * 1e15)),
            Term("wiring to %s x 2" % HAND_INPUT, 2 * to_input * vdd ** 2 * 1e15, "%.4g fF" % (to_input * 1e15))]


def hand_terms(netlist_path, models, corner, cell=HAND_CELL, output=HAND_OUTPUT):
    """Energy per cycle from VDD beyond the load's C VDD^2, term by term, in fJ.

    VDD charges the output's drain junctions over the swing, twice the gate-drain overlap and fringe (the
    input swings the other way), and the output's wiring. The gate itself is charged by the driver and billed
    to it through the pin capacitance, and the short-circuit current at the fastest slew is left out.
    """
    netlist = read_netlist(netlist_path, cell)
    for name, nodes in netlist.others:
        if output in nodes:
            raise EnergyCheckError("%s, %s: an element other than a device or a capacitor on %s"
                                   % (netlist_path, name, output))
    on_output = [device for device in netlist.devices if output in device.nodes]
    if not on_output:
        raise EnergyCheckError("%s: no device on %s" % (netlist_path, output))
    terms = []
    for device in on_output:
        terms += device_terms(device, netlist, models, corner, output)
    return terms + wiring_terms(netlist, corner, output)


# our Liberty

def unit_value(text, units, name, path):
    found = re.fullmatch(r'"?\s*([0-9.]+)\s*([A-Za-z]+)\s*"?', str(text).strip()) if text is not None else None
    if found is None or found.group(2).lower() not in units:
        raise EnergyCheckError("%s: cannot read %s '%s'" % (path, name, text))
    return float(found.group(1)) * units[found.group(2).lower()]


def energy_scale(parsed, path):
    """fJ of one Liberty energy unit, the voltage unit times the capacitance unit."""
    volts = unit_value(parsed.get("voltage_unit"), {"v": 1.0, "mv": 1e-3}, "voltage_unit", path)
    load_unit = parsed.get("capacitive_load_unit")
    try:
        picofarads = float(load_unit[0]) * {"pf": 1.0, "ff": 1e-3}[str(load_unit[1]).lower()]
    except (TypeError, IndexError, KeyError, ValueError):
        raise EnergyCheckError("%s: cannot read capacitive_load_unit '%s'" % (path, load_unit))
    return volts * picofarads * 1e3


def position(index, value, name, where):
    if value is None:
        return index.index(min(index))
    found = [number for number, entry in enumerate(index) if abs(entry - value) <= 1e-6 * abs(value)]
    if not found:
        raise EnergyCheckError("%s: %s has no point at %g" % (where, name, value))
    return found[0]


def liberty_cell(path, cell, corner):
    """The cell's group and the fJ of one energy unit, from a Liberty of the corner's voltage."""
    try:
        parsed = libfile.parse(path)
    except libfile.LibertyFileError as error:
        raise EnergyCheckError(str(error))
    try:
        nominal = float(str(parsed.get("nom_voltage")))
    except ValueError:
        raise EnergyCheckError("%s: cannot read nom_voltage '%s'" % (path, parsed.get("nom_voltage")))
    if abs(nominal - corner.vdd) > 1e-6:
        raise EnergyCheckError("%s: nom_voltage is %g, not the %g of corner %s" % (path, nominal, corner.vdd, corner.name))
    scale = energy_scale(parsed, path)
    cells = [group for group in parsed.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if not cells:
        raise EnergyCheckError("%s: no cell %s" % (path, cell))
    return cells[0], scale


def cell_pin(group, pin, where):
    pins = [entry for entry in group.get_groups("pin") if str(entry.args[0]).strip('"') == pin]
    if not pins:
        raise EnergyCheckError("%s: no pin %s" % (where, pin))
    return pins[0]


def liberty_pair(path, cell, related, output, corner, slew_ns=None, load_pf=None):
    """(slew, load, rise_power + fall_power in fJ) of one arc at a point of its tables, by default the fastest
    slew and the lightest load."""
    group, scale = liberty_cell(path, cell, corner)
    where = "%s, %s %s to %s" % (path, cell, related, output)
    groups = [entry for entry in cell_pin(group, output, where).get_groups("internal_power")
              if str(entry.get("related_pin", "")).strip('"') == related]
    if len(groups) != 1:
        raise EnergyCheckError("%s: %d internal_power groups, not one" % (where, len(groups)))
    total, point = 0.0, None
    for name in ("rise_power", "fall_power"):
        tables = groups[0].get_groups(name)
        if not tables:
            raise EnergyCheckError("%s: no %s table" % (where, name))
        try:
            slews, loads, values = libfile.table_arrays(tables[0])
        except libfile.LibertyFileError as error:
            raise EnergyCheckError("%s, %s: %s" % (where, name, error))
        row = position(slews, slew_ns, "index_1 of %s" % name, where)
        column = position(loads, load_pf, "index_2 of %s" % name, where)
        if point is not None and point != (slews[row], loads[column]):
            raise EnergyCheckError("%s: rise_power and fall_power have other indices" % where)
        point = (slews[row], loads[column])
        total += values[row][column] * scale
    return point[0], point[1], total


def liberty_passive_pair(path, cell, pin, when, corner, slew_ns=None):
    """(slew, rise_power + fall_power in fJ) of a pin's passive table under one when-state, at one slew, by
    default the fastest."""
    group, scale = liberty_cell(path, cell, corner)
    where = "%s, %s %s when %s" % (path, cell, pin, when)
    groups = [entry for entry in cell_pin(group, pin, where).get_groups("internal_power")
              if entry.get("related_pin") is None and str(entry.get("when", "")).strip('"').replace(" ", "") == when]
    if len(groups) != 1:
        raise EnergyCheckError("%s: %d passive internal_power groups, not one" % (where, len(groups)))
    total, slew = 0.0, None
    for name in ("rise_power", "fall_power"):
        tables = groups[0].get_groups(name)
        if not tables:
            raise EnergyCheckError("%s: no %s table" % (where, name))
        try:
            slews = [float(value) for value in tables[0].get_array("index_1")[0]]
            values = tables[0].get_array("values")
            values = [float(value) for value in values[0]] if len(values) == 1 else None
        except Exception as error:
            raise EnergyCheckError("%s, %s: cannot read the table (%s)" % (where, name, error))
        if values is None or len(values) != len(slews):
            raise EnergyCheckError("%s, %s: the values are no single row of %d" % (where, name, len(slews)))
        row = position(slews, slew_ns, "index_1 of %s" % name, where)
        if slew is not None and slew != slews[row]:
            raise EnergyCheckError("%s: rise_power and fall_power have other indices" % where)
        slew = slews[row]
        total += values[row] * scale
    return slew, total


def within(found, reference, bound, what):
    """found over reference, which must be positive; fails outside 1 +- bound."""
    if reference <= 0:
        raise EnergyCheckError("%s: the Liberty's %.4g fJ is no positive energy" % (what, reference))
    ratio = found / reference
    return ratio, abs(ratio - 1.0) <= bound


# the whole-run integral

@dataclass
class Deck:
    path: str
    title: str
    body: list
    # the deck's .param values, in SI units
    parameters: dict
    dut: list
    # meas name -> its from, to or at times
    windows: dict
    # the tran line's numbers, and the file and vectors of its wrdata line
    tran: list = field(default_factory=list)
    written: tuple = None


def parse_deck(path, needed):
    """The deck's title, .param values, meas windows, xdut, tran and wrdata lines; needed names the .param
    values it must give."""
    text = read_text(path, "the deck")
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip()[:1] in ".*+":
        raise EnergyCheckError("%s: the first line must be the deck's title" % path)
    parameters, windows, dut, tran, written = {}, {}, None, [], None
    for raw in lines[1:]:
        line = raw.strip()
        words = line.split()
        lower = line.lower()
        if lower.startswith(".param"):
            for name, value in assignments(line[len(".param"):], path).items():
                if not value.startswith("{"):
                    parameters[name] = spice_number(value, "%s, .param %s" % (path, name))
        elif words and words[0].lower() == "xdut":
            dut = words[1:]
        elif words and words[0].lower() == "tran" and len(words) >= 3:
            tran = [spice_number(word, "%s, tran" % path) for word in words[1:]]
        elif words and words[0].lower() == "wrdata" and len(words) >= 2:
            written = (words[1], [word.lower() for word in words[2:]])
        elif lower.startswith("meas "):
            times = {name: spice_number(value, "%s, %s" % (path, words[2]))
                     for name, value in assignments(line, path).items() if name in ("from", "to", "at")}
            windows[words[2].lower()] = times
    missing = [name for name in needed if name not in parameters]
    if missing:
        raise EnergyCheckError("%s: no .param %s" % (path, ", ".join(missing)))
    if dut is None:
        raise EnergyCheckError("%s: no xdut instance" % path)
    if not tran or abs(tran[1] - parameters["stop"]) > 1e-9 * parameters["stop"]:
        raise EnergyCheckError("%s: the tran line does not stop at the .param stop" % path)
    return Deck(path, lines[0].strip(), lines[1:], parameters, dut, windows, tran, written)


def read_deck(path):
    deck = parse_deck(path, ("slew", "load", "rise", "fall", "stop"))
    parameters, windows = deck.parameters, deck.windows
    for name in ("charge", "standing", "standing_high", "tail", "x_high", "x_low"):
        if name not in windows:
            raise EnergyCheckError("%s: no meas %s" % (path, name))
    if windows["charge"] != {"from": 0.0, "to": parameters["stop"]} or windows["standing"] != {"at": parameters["stop"]}:
        raise EnergyCheckError("%s: the charge must run over the whole run and the standing current be taken at "
                               "its end" % path)
    return deck


def read_sleep_deck(path):
    """The sleep deck, whose two halves must be equal, whose step may grow to 1/1000 of a half, and which
    writes the supply current and the output."""
    deck = parse_deck(path, ("slew", "load", "rise", "fall", "stop"))
    rise, fall, stop = (deck.parameters[name] for name in ("rise", "fall", "stop"))
    half = fall - rise
    if not 0 < rise < fall < stop or abs(stop - fall - half) > 1e-6 * half:
        raise EnergyCheckError("%s: rise, fall and stop must give two equal halves after a lead-in" % path)
    if len(deck.tran) != 4 or abs(deck.tran[3] - half / 1000) > 1e-6 * half / 1000:
        raise EnergyCheckError("%s: the tran line's largest step must be 1/1000 of a half, %g s" % (path, half / 1000))
    if deck.written is None or deck.written[1] != SLEEP_VECTORS:
        raise EnergyCheckError("%s: no wrdata line that writes %s" % (path, " ".join(SLEEP_VECTORS)))
    return deck


def deck_header(deck, corner, models, netlist):
    return [deck.title,
            ".lib %s mos_%s" % (os.path.join(models, CORNER_FILE), corner.process),
            ".temp %g" % corner.temp,
            ".param vdd=%g" % corner.vdd,
            ".include %s" % os.path.abspath(netlist)]


def whole_run(deck_path, netlist_path, models, corner, folder, cell=RUN_CELL):
    """Energy in fJ of the deck's full pulse beyond the load's C VDD^2, with the figures it came from."""
    deck = read_deck(deck_path)
    ports = read_netlist(netlist_path, cell).ports
    if deck.dut != ports + [cell]:
        raise EnergyCheckError("%s: xdut connects %s, and %s gives %s the ports %s"
                               % (deck_path, " ".join(deck.dut), netlist_path, cell, " ".join(ports)))
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as file:
        file.write("\n".join(deck_header(deck, corner, models, netlist_path) + deck.body) + "\n")
    status, log = ngspice.run(folder, "run.sp")
    with open(os.path.join(folder, "run.log"), "w") as file:
        file.write(log)
    where = "%s at %s" % (deck_path, corner.name)
    if status != 0:
        raise EnergyCheckError("%s: ngspice exited with %d (%s)" % (where, status, os.path.join(folder, "run.log")))
    try:
        values = ngspice.printed(log, RUN_END_MARK)
    except ngspice.OutputError as error:
        raise EnergyCheckError("%s: %s" % (where, error))
    missing = [name for name in deck.windows if name not in values]
    if missing:
        raise EnergyCheckError("%s: no value for %s" % (where, ", ".join(missing)))
    return run_energy(deck, values, corner, where)


def run_energy(deck, values, corner, where):
    vdd = corner.vdd
    if values["x_high"] < 0.99 * vdd or values["x_low"] > 0.01 * vdd:
        raise EnergyCheckError("%s: the output is at %.4g V after the rise and %.4g V at the end, not at the rails"
                               % (where, values["x_high"], values["x_low"]))
    stop = deck.parameters["stop"]
    delivered = -values["charge"]
    standing = -values["standing"]
    load = deck.parameters["load"] * vdd
    switching = delivered - standing * stop - load
    if switching <= 0:
        raise EnergyCheckError("%s: the supply gives %.4g fC over the run, no more than the standing current and "
                               "the load take" % (where, delivered * 1e15))

    # the run must end settled, and the high state's own standing current must not matter
    tail = deck.windows["tail"]
    moving = -values["tail"] - standing * (tail["to"] - tail["from"])
    if abs(moving) > 1e-3 * switching:
        raise EnergyCheckError("%s: the supply still moves %.4g fC in the run's last %.4g ns" %
                               (where, moving * 1e15, (tail["to"] - tail["from"]) * 1e9))
    high = (-values["standing_high"] - standing) * (deck.parameters["fall"] - deck.parameters["rise"])
    if abs(high) > 1e-2 * switching:
        raise EnergyCheckError("%s: the high state's standing current differs by %.4g fC over its stretch, too "
                               "much for one standing current over the run" % (where, high * 1e15))
    return {"energy_fj": switching * vdd * 1e15, "delivered_fc": delivered * 1e15,
            "standing_fc": standing * stop * 1e15, "load_fc": load * 1e15,
            "slew_ns": deck.parameters["slew"] * 1e9, "load_pf": deck.parameters["load"] * 1e12}


# the sleep and wake run

def read_waveform(path, vectors, where):
    """Times and columns of a wrdata file of one scale and the given vectors."""
    lines = read_text(path, "the written waveform").splitlines()
    if not lines or [word.lower() for word in lines[0].split()] != ["time"] + vectors:
        raise EnergyCheckError("%s: %s does not begin with the names time %s" % (where, path, " ".join(vectors)))
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(vectors) + 1 or not all(math.isfinite(value) for value in row):
            raise EnergyCheckError("%s: %s line %d is not %d numbers: '%s'"
                                   % (where, path, number, len(vectors) + 1, line.strip()))
        if rows and row[0] < rows[-1][0]:
            raise EnergyCheckError("%s: %s line %d goes back in time" % (where, path, number))
        rows.append(row)
    if len(rows) < 3:
        raise EnergyCheckError("%s: %s holds %d points, too few to integrate" % (where, path, len(rows)))
    columns = numpy.array(rows).T
    return columns[0], columns[1:]


def charge(times, currents, start, stop):
    """Trapezoidal integral of currents from start to stop, the ends interpolated."""
    inside = (times > start) & (times < stop)
    grid = numpy.concatenate(([start], times[inside], [stop]))
    return float(numpy.trapezoid(numpy.interp(grid, times, currents), grid))


def sleep_energy(deck, times, delivered, output, corner, where):
    """The SLEEP pair in fJ from the current that the supply delivers and the output's voltage.

    Each half, from its edge to the next edge or the end, has its own standing current taken off over its
    whole length: the sleep current just before SLEEP falls for the first, the awake current at the end for
    the second. The lead-in before the rise has the awake current at the rise taken off, and must come to
    nothing, as must the last tenth of each half. The awake current at the end must be the one before the rise.
    """
    vdd = corner.vdd
    rise, fall, stop = (deck.parameters[name] for name in ("rise", "fall", "stop"))
    if times[-1] < stop <= times[-1] * (1 + 1e-9):
        stop = float(times[-1])
    if times[0] > 0 or times[-1] < stop:
        raise EnergyCheckError("%s: the waveform runs from %.4g to %.4g s, not over the run to %.4g s"
                               % (where, times[0], times[-1], stop))
    highest = float(numpy.max(output))
    if highest > 0.1 * vdd:
        raise EnergyCheckError("%s: %s rises to %.4g V, so the edges are no passive ones" % (where, SLEEP_OUTPUT, highest))

    def at(time):
        return float(numpy.interp(time, times, delivered))

    awake_start, asleep, awake_end = at(rise), at(fall), at(stop)
    lead = charge(times, delivered, 0.0, rise) - awake_start * rise
    halves = []
    for start, end, standing in ((rise, fall, asleep), (fall, stop, awake_end)):
        supplied = charge(times, delivered, start, end)
        tail = end - 0.1 * (end - start)
        halves.append({"supplied_fc": supplied * 1e15, "standing": standing,
                       "energy_fj": (supplied - standing * (end - start)) * vdd * 1e15,
                       "tail_fc": (charge(times, delivered, tail, end) - standing * (end - tail)) * 1e15,
                       "short_fj": (charge(times, delivered, start, start + SHORT_WINDOW)
                                    - at(start + SHORT_WINDOW) * SHORT_WINDOW) * vdd * 1e15})
    whole = (charge(times, delivered, 0.0, stop) - awake_start * rise - asleep * (fall - rise)
             - awake_end * (stop - fall)) * vdd * 1e15
    if whole <= 0:
        raise EnergyCheckError("%s: the run gives %.4g fJ beyond its standing currents, no positive energy"
                               % (where, whole))
    switching_fc = whole / vdd
    if abs(lead) * 1e15 > 1e-3 * switching_fc:
        raise EnergyCheckError("%s: the supply moves %.4g fC before the rise, so the run does not start at its DC point"
                               % (where, lead * 1e15))
    for name, half in zip(("asleep", "awake"), halves):
        if abs(half["tail_fc"]) > 1e-3 * switching_fc:
            raise EnergyCheckError("%s: the supply still moves %.4g fC in the last tenth of the %s half"
                                   % (where, half["tail_fc"], name))
    returned = (awake_end - awake_start) * (stop - fall) * 1e15
    if abs(returned) > 1e-2 * switching_fc:
        raise EnergyCheckError("%s: the awake current is %.10g uA at the end and %.10g uA before the rise, %.4g fC "
                               "apart over a half" % (where, awake_end * 1e6, awake_start * 1e6, returned))
    return {"energy_fj": whole, "lead_fc": lead * 1e15, "asleep": halves[0], "awake": halves[1],
            "awake_start": awake_start, "awake_end": awake_end, "half": fall - rise,
            "slew_ns": deck.parameters["slew"] * 1e9, "load_pf": deck.parameters["load"] * 1e12}


def sleep_run(deck_path, netlist_path, models, corner, folder, cell=SLEEP_CELL):
    """sleep_energy of the deck's run on the extracted netlist."""
    deck = read_sleep_deck(deck_path)
    ports = read_netlist(netlist_path, cell).ports
    if deck.dut != ports + [cell]:
        raise EnergyCheckError("%s: xdut connects %s, and %s gives %s the ports %s"
                               % (deck_path, " ".join(deck.dut), netlist_path, cell, " ".join(ports)))
    os.makedirs(folder, exist_ok=True)
    waveform = os.path.join(folder, deck.written[0])
    # a waveform left by an earlier run must not stand in for one that this run failed to write
    if os.path.exists(waveform):
        os.remove(waveform)
    with open(os.path.join(folder, "run.sp"), "w") as file:
        file.write("\n".join(deck_header(deck, corner, models, netlist_path) + deck.body) + "\n")
    status, log = ngspice.run(folder, "run.sp")
    with open(os.path.join(folder, "run.log"), "w") as file:
        file.write(log)
    where = "%s at %s" % (deck_path, corner.name)
    if status != 0:
        raise EnergyCheckError("%s: ngspice exited with %d (%s)" % (where, status, os.path.join(folder, "run.log")))
    try:
        ngspice.check(log, SLEEP_END_MARK)
    except ngspice.OutputError as error:
        raise EnergyCheckError("%s: %s" % (where, error))
    times, (current, output) = read_waveform(waveform, SLEEP_VECTORS, where)
    # a source's current is positive into its + node, so the supply delivers the negative of it
    return sleep_energy(deck, times, -current, output, corner, where)


# the command

def check_hand(liberty, corner, netlist, models):
    terms = hand_terms(netlist, models, corner)
    total = sum(term.energy_fj for term in terms)
    slew, load, reference = liberty_pair(liberty, HAND_CELL, HAND_INPUT, HAND_OUTPUT, corner)
    ratio, passed = within(total, reference, HAND_BOUND, "%s at %s" % (HAND_CELL, corner.name))
    lines = ["%s hand calculation at %s (%.2f V, %g C), per cycle from VDD beyond the load's C VDD^2:"
             % (HAND_CELL, corner.name, corner.vdd, corner.temp)]
    lines += ["  %-44s %8.4f fJ  %s" % (term.label, term.energy_fj, term.detail) for term in terms]
    lines += ["  %-44s %8.4f fJ" % ("total", total),
              "  %-44s %8.4f fJ  at slew %g ns, load %g pF" % ("Liberty rise_power + fall_power", reference, slew, load),
              "  ratio %.4f against a bound of %g %%: %s" % (ratio, HAND_BOUND * 100, "pass" if passed else "FAIL")]
    return passed, lines


def check_run(liberty, corner, netlist, models, deck, folder):
    found = whole_run(deck, netlist, models, corner, folder)
    slew, load, reference = liberty_pair(liberty, RUN_CELL, RUN_INPUT, RUN_OUTPUT, corner,
                                         found["slew_ns"], found["load_pf"])
    ratio, passed = within(found["energy_fj"], reference, RUN_BOUND, "%s at %s" % (RUN_CELL, corner.name))
    lines = ["%s whole run at %s, slew %g ns, load %g pF:" % (RUN_CELL, corner.name, slew, load),
             "  supply charge %.4f fC, standing current over the run %.4f fC, load %.4f fC"
             % (found["delivered_fc"], found["standing_fc"], found["load_fc"]),
             "  %-44s %8.4f fJ" % ("energy beyond the load's C VDD^2", found["energy_fj"]),
             "  %-44s %8.4f fJ" % ("Liberty rise_power + fall_power", reference),
             "  ratio %.4f against a bound of %g %%: %s" % (ratio, RUN_BOUND * 100, "pass" if passed else "FAIL")]
    return passed, lines


def check_sleep(liberty, corner, netlist, models, deck, folder):
    found = sleep_run(deck, netlist, models, corner, folder)
    slew, reference = liberty_passive_pair(liberty, SLEEP_CELL, SLEEP_PIN, SLEEP_WHEN, corner, found["slew_ns"])
    ratio, passed = within(found["energy_fj"], reference, SLEEP_BOUND, "%s at %s" % (SLEEP_CELL, corner.name))
    asleep, awake = found["asleep"], found["awake"]
    milliseconds = found["half"] * 1e3
    short = asleep["short_fj"] + awake["short_fj"]
    lines = ["%s %s rise, %g ms asleep and fall when %s at %s, slew %g ns, %s at %g pF:"
             % (SLEEP_CELL, SLEEP_PIN, milliseconds, SLEEP_WHEN, corner.name, slew, SLEEP_OUTPUT, found["load_pf"]),
             "  awake current %.6f uA before the rise and %.6f uA at the end, sleep current %.4f pA before the fall"
             % (found["awake_start"] * 1e6, found["awake_end"] * 1e6, asleep["standing"] * 1e12),
             "  %-44s %8.4f fJ  supply %.6g fC less %.4f pA over %g ms"
             % ("asleep half, rise to fall", asleep["energy_fj"], asleep["supplied_fc"], asleep["standing"] * 1e12,
                milliseconds),
             "  %-44s %8.4f fJ  supply %.10g nC less %.6f uA over %g ms"
             % ("awake half, fall to end", awake["energy_fj"], awake["supplied_fc"] * 1e-6, awake["standing"] * 1e6,
                milliseconds),
             "  %-44s %8.4f fJ  lead-in %.3g fC" % ("whole run beyond its standing currents", found["energy_fj"],
                                                  found["lead_fc"]),
             "  %-44s %8.4f fJ  %.4f + %.4f, each less its current at %g ns, %.4f of the Liberty"
             % ("first %g ns after each edge" % (SHORT_WINDOW * 1e9), short, asleep["short_fj"], awake["short_fj"],
                SHORT_WINDOW * 1e9, short / reference),
             "  %-44s %8.4f fJ" % ("Liberty rise_power + fall_power when %s" % SLEEP_WHEN, reference),
             "  ratio %.4f against a bound of %g %%: %s" % (ratio, SLEEP_BOUND * 100, "pass" if passed else "FAIL")]
    return passed, lines


CHECKS = ("hand", "run", "sleep")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flipcapture.energy_check", description=__doc__)
    parser.add_argument("liberty", help="our Liberty of the corner")
    parser.add_argument("--corner", required=True, choices=engine.CORNERS)
    parser.add_argument("--netlist", default=engine.EXTRACTED, help="netlist path with {cell}")
    parser.add_argument("--deck", default=RUN_DECK)
    parser.add_argument("--sleep-deck", default=SLEEP_DECK)
    parser.add_argument("--models", help="the kit's ngspice model folder, by default the one under PDK_ROOT")
    parser.add_argument("--work", help="run folder, by default %s/CORNER" % WORK)
    parser.add_argument("--check", action="append", choices=CHECKS, help="default: every check")
    args = parser.parse_args(argv)
    checks = args.check or list(CHECKS)
    try:
        corner = engine.corners()[args.corner]
        models = args.models or ngspice.models()
        work = args.work or os.path.join(WORK, corner.name)
        passed = []
        if "hand" in checks:
            ok, lines = check_hand(args.liberty, corner, args.netlist.format(cell=HAND_CELL), models)
            print("\n".join(lines))
            passed.append(ok)
        if "run" in checks:
            ok, lines = check_run(args.liberty, corner, args.netlist.format(cell=RUN_CELL), models, args.deck,
                                  os.path.join(work, RUN_CELL))
            print("\n".join(lines))
            passed.append(ok)
        if "sleep" in checks:
            ok, lines = check_sleep(args.liberty, corner, args.netlist.format(cell=SLEEP_CELL), models,
                                    args.sleep_deck, os.path.join(work, SLEEP_CELL))
            print("\n".join(lines))
            passed.append(ok)
    except (EnergyCheckError, engine.CharacteriseError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0 if all(passed) else 1


if __name__ == "__main__":
    sys.exit(main())
