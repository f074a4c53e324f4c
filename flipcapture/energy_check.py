"""Second methods for the switching-energy tables: inv_1 by hand, and buf_2 from a whole-run supply integral."""

import argparse
import ast
import math
import operator
import os
import re
import sys
from dataclasses import dataclass

from flipcapture import characterise, libfile, ngspice, spice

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


def liberty_pair(path, cell, related, output, corner, slew_ns=None, load_pf=None):
    """(slew, load, rise_power + fall_power in fJ) of one arc at a point of its tables, by default the fastest
    slew and the lightest load."""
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
    where = "%s, %s %s to %s" % (path, cell, related, output)
    pins = [group for group in cells[0].get_groups("pin") if str(group.args[0]).strip('"') == output]
    if not pins:
        raise EnergyCheckError("%s: no pin %s" % (where, output))
    groups = [group for group in pins[0].get_groups("internal_power")
              if str(group.get("related_pin", "")).strip('"') == related]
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


def read_deck(path):
    text = read_text(path, "the deck")
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip()[:1] in ".*+":
        raise EnergyCheckError("%s: the first line must be the deck's title" % path)
    parameters, windows, dut, stop = {}, {}, None, None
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
            stop = spice_number(words[2], "%s, tran" % path)
        elif lower.startswith("meas "):
            times = {name: spice_number(value, "%s, %s" % (path, words[2]))
                     for name, value in assignments(line, path).items() if name in ("from", "to", "at")}
            windows[words[2].lower()] = times
    missing = [name for name in ("slew", "load", "rise", "fall", "stop") if name not in parameters]
    if missing:
        raise EnergyCheckError("%s: no .param %s" % (path, ", ".join(missing)))
    if dut is None:
        raise EnergyCheckError("%s: no xdut instance" % path)
    if stop is None or abs(stop - parameters["stop"]) > 1e-15:
        raise EnergyCheckError("%s: the tran line does not stop at the .param stop" % path)
    for name in ("charge", "standing", "standing_high", "tail", "x_high", "x_low"):
        if name not in windows:
            raise EnergyCheckError("%s: no meas %s" % (path, name))
    if windows["charge"] != {"from": 0.0, "to": parameters["stop"]} or windows["standing"] != {"at": parameters["stop"]}:
        raise EnergyCheckError("%s: the charge must run over the whole run and the standing current be taken at "
                               "its end" % path)
    return Deck(path, lines[0].strip(), lines[1:], parameters, dut, windows)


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


# the command

def check_hand(liberty, corner, netlist, models):
    terms = hand_terms(netlist, models, corner)
    total = sum(term.energy_fj for term in terms)
    slew, load, reference = liberty_pair(liberty, HAND_CELL, HAND_INPUT, HAND_OUTPUT, corner)
    ratio, passed = within(total, reference, HAND_BOUND, "%s at %s" % (HAND_CELL, corner.name))
    lines = ["%s by hand at %s (%.2f V, %g C), per cycle from VDD beyond the load's C VDD^2:"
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flipcapture.energy_check", description=__doc__)
    parser.add_argument("liberty", help="our Liberty of the corner")
    parser.add_argument("--corner", required=True, choices=characterise.CORNERS)
    parser.add_argument("--netlist", default=characterise.EXTRACTED, help="netlist path with {cell}")
    parser.add_argument("--deck", default=RUN_DECK)
    parser.add_argument("--models", help="the kit's ngspice model folder, by default the one under PDK_ROOT")
    parser.add_argument("--work", help="run folder, by default %s/CORNER" % WORK)
    args = parser.parse_args(argv)
    try:
        corner = characterise.corners()[args.corner]
        models = args.models or ngspice.models()
        work = args.work or os.path.join(WORK, corner.name)
        hand_passed, lines = check_hand(args.liberty, corner, args.netlist.format(cell=HAND_CELL), models)
        print("\n".join(lines))
        run_passed, lines = check_run(args.liberty, corner, args.netlist.format(cell=RUN_CELL), models, args.deck,
                                      os.path.join(work, RUN_CELL))
        print("\n".join(lines))
    except (EnergyCheckError, characterise.CharacteriseError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0 if hand_passed and run_passed else 1


if __name__ == "__main__":
    sys.exit(main())
