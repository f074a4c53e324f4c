"""Input offset budget of rx_dmc_sl_1 from the kit's mismatch parameters."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

from flipcapture import ngspice, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "rx_dmc_sl_1"
SCHEMATIC = os.path.join(ROOT, "cells", CELL, CELL + ".spice")
RUNS = os.path.join(ROOT, "build", "offset_budget")

KIT = "ihp-sg13g2"
MODELS = os.path.join("libs.tech", "ngspice", "models")
PARAMETER_FILE = "sg13g2_moslv_mismatch.lib"
MODEL_FILE = "sg13g2_moslv_mod_mismatch.lib"

# corner: (model section, VDD in V, temperature in C)
CORNERS = {
    "typ": ("mos_tt", 1.2, 25),
    "slow_hot": ("mos_ss", 1.08, 125),
    "slow_cold": ("mos_ss", 1.08, -40),
}

PAIRS = {"pair": ("XQ1", "XQ2"), "load": ("XQ1L", "XQ2L")}
MODEL_KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
TERMS = ("delvto", "factuo", "dw", "dl")
SIGMAS = 3

# How sg13g2_moslv_mod_mismatch.lib applies each term. agauss(nominal, spread, 1) has a
# standard deviation of spread, and w is the total width over all fingers. We stop if the
# kit writes any of these differently, because the formulas below follow them.
APPLIED = {
    "delvto": "delvto='agauss(0,{name}/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))'",
    "factuo": "factuo='agauss(1,{name}/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))'",
    "dw": "w='agauss(w,{name},(mm_ok!=1?0:1))'",
    "dl": "l='agauss(l,{name},(mm_ok!=1?0:1))'",
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPICE_NUMBER = re.compile(r"(%s)(meg|mil|[tgkmunpfa])?[a-z]*$" % NUMBER, re.IGNORECASE)
END_MARK = "end of operating point"


class BudgetError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    ng: int
    m: float

    @property
    def kind(self):
        return MODEL_KINDS[self.model]

    @property
    def internal(self):
        return "n.xdut.%s.n%s" % (self.name.lower(), self.model)


@dataclass
class Bias:
    gm: float
    current: float


# kit parameters

def parameter_name(kind, term):
    return "sg13g2_lv_%s_%s_mm" % (kind, term)


def read_parameters(text, source=PARAMETER_FILE):
    values = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                values[name.lower()] = value

    parameters = {}
    for kind in MODEL_KINDS.values():
        for term in TERMS:
            name = parameter_name(kind, term)
            if name not in values:
                raise BudgetError("%s has no %s" % (source, name))
            try:
                parameters[name] = spice_value(values[name])
            except ValueError:
                raise BudgetError("%s gives %s as %s, which we cannot read as a number" % (source, name, values[name]))
            if parameters[name] <= 0:
                raise BudgetError("%s gives %s = %s, which is no spread" % (source, name, values[name]))
    return parameters


def check_applied(text, source=MODEL_FILE):
    flat = re.sub(r"\s+", "", text.lower())
    for kind in MODEL_KINDS.values():
        for term in TERMS:
            expected = APPLIED[term].format(name=parameter_name(kind, term))
            if expected not in flat:
                raise BudgetError("%s no longer applies %s as %s" % (source, parameter_name(kind, term), expected))


def read_kit(kit):
    models = os.path.join(kit, MODELS)
    texts = {}
    for name in (PARAMETER_FILE, MODEL_FILE):
        try:
            with open(os.path.join(models, name)) as handle:
                texts[name] = handle.read()
        except OSError as error:
            raise BudgetError("cannot read the kit's %s (%s)" % (name, error.strerror))
    check_applied(texts[MODEL_FILE])
    return read_parameters(texts[PARAMETER_FILE])


# schematic

def spice_value(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise ValueError("not a number: %s" % text)
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1)


def subcircuit_lines(text, cell=CELL):
    try:
        return spice.subcircuit(text, cell)[1]
    except spice.SpiceError as error:
        raise BudgetError("no complete .subckt %s (%s)" % (cell, error))


def read_devices(text, names):
    found = {}
    for line in subcircuit_lines(text):
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        if words[0].upper() not in names:
            continue
        name = words[0].upper()
        plain = [word for word in words[1:] if "=" not in word]
        settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = plain[-1].lower() if plain else ""
        if model not in MODEL_KINDS:
            raise BudgetError("%s is a %s, not a kit LV MOSFET" % (name, model or "device without a model"))
        try:
            size = {key: spice_value(settings[key]) for key in ("w", "l")}
            ng = int(spice_value(settings.get("ng", "1")))
            m = spice_value(settings.get("m", "1"))
        except KeyError as error:
            raise BudgetError("%s gives no %s" % (name, error.args[0]))
        except ValueError as error:
            raise BudgetError("%s: %s" % (name, error))
        found[name] = Device(name, model, size["w"], size["l"], ng, m)

    missing = [name for name in names if name not in found]
    if missing:
        raise BudgetError("the schematic has no %s in .subckt %s" % (" ".join(missing), CELL))
    return found


def read_pairs(text):
    devices = read_devices(text, [name for pair in PAIRS.values() for name in pair])
    pairs = {}
    for role, (first, second) in PAIRS.items():
        one, other = devices[first], devices[second]
        if (one.model, one.w, one.l, one.ng, one.m) != (other.model, other.w, other.l, other.ng, other.m):
            raise BudgetError("%s and %s are not drawn alike, so they are no matched pair" % (first, second))
        pairs[role] = (one, other)
    return pairs


# operating point

def bias_keys(device):
    return {quantity: "@%s[%s]" % (device.internal, quantity) for quantity in ("gm", "ids")}


def write_deck(path, corner, kit, pairs):
    section, vdd, temperature = CORNERS[corner]
    printed = " ".join(key for pair in pairs.values() for device in pair for key in bias_keys(device).values())
    deck = """rx_dmc_sl_1 operating point at A = VREF = VDD/2, corner {corner}
.lib {library} {section}
.include {cell}.spice
.temp {temperature}

vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF 0 {half}
va A 0 {half}
vsleep SLEEP 0 0
xdut A VREF SLEEP Y VDD VSS {cell}

.control
op
print {printed}
echo {end}
.endc
.end
""".format(corner=corner, library=os.path.join(kit, MODELS, "cornerMOSlv.lib"), section=section,
           cell=CELL, temperature=temperature, vdd=vdd, half=vdd / 2, printed=printed, end=END_MARK)
    with open(path, "w") as handle:
        handle.write(deck)


def read_printed(text, keys):
    try:
        values = ngspice.printed(text, END_MARK)
    except ngspice.OutputError as error:
        raise BudgetError(str(error))
    missing = [key for key in keys if key.lower() not in values]
    if missing:
        raise BudgetError("ngspice printed no %s" % " ".join(missing))
    return {key: values[key.lower()] for key in keys}


def pair_bias(values, pair):
    gm = []
    current = []
    for device in pair:
        keys = bias_keys(device)
        gm.append(values[keys["gm"]])
        current.append(abs(values[keys["ids"]]))
    if min(gm) <= 0 or min(current) <= 0:
        raise BudgetError("%s carry no current (gm %s, Id %s)" % (" and ".join(device.name for device in pair), gm, current))
    return Bias(sum(gm) / len(gm), sum(current) / len(current))


def operating_point(corner, kit, schematic_text, pairs, folder):
    # The schematic is copied into the run so that the sizes and the simulation see one version.
    try:
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, CELL + ".spice"), "w") as handle:
            handle.write(schematic_text)
        write_deck(os.path.join(folder, "deck.sp"), corner, kit, pairs)
        status, output = ngspice.run(folder, "deck.sp")
    except OSError as error:
        raise BudgetError("cannot run ngspice in %s (%s)" % (folder, error))

    log = os.path.join(folder, "log.txt")
    with open(log, "w") as handle:
        handle.write(output)

    keys = [key for pair in pairs.values() for device in pair for key in bias_keys(device).values()]
    try:
        values = read_printed(output, keys)
    except BudgetError as error:
        raise BudgetError("%s, see %s" % (error, log))
    if status != 0:
        raise BudgetError("ngspice exited with status %d, see %s" % (status, log))
    return {role: pair_bias(values, pair) for role, pair in pairs.items()}


# mismatch of one device, one sigma

def threshold_sigma(parameters, device):
    # sg13g2_lv_*_delvto_mm: delvto = agauss(0, delvto_mm/sqrt(m*l*w*1e12), 1), in V
    return parameters[parameter_name(device.kind, "delvto")] / math.sqrt(device.m * device.l * device.w * 1e12)


def conductance_sigma(parameters, device):
    # sg13g2_lv_*_factuo_mm: factuo = agauss(1, factuo_mm/sqrt(m*l*w*1e12), 1), a mobility factor
    mobility = parameters[parameter_name(device.kind, "factuo")] / math.sqrt(device.m * device.l * device.w * 1e12)
    # sg13g2_lv_*_dw_mm: w = agauss(w, dw_mm, 1), a shift of the total width
    width = parameters[parameter_name(device.kind, "dw")] / device.w
    # sg13g2_lv_*_dl_mm: l = agauss(l, dl_mm, 1), a shift of the length
    length = parameters[parameter_name(device.kind, "dl")] / device.l
    return math.sqrt(mobility ** 2 + width ** 2 + length ** 2)


def pair_spread(sigma):
    return SIGMAS * math.sqrt(2) * sigma


# referral to the input

def load_threshold_factor(load, pair):
    return load.gm / pair.gm


def conductance_factor(pair):
    return pair.current / pair.gm


@dataclass
class Term:
    label: str
    unit: str
    one_device: float
    spread: float
    factor: float

    @property
    def input_mv(self):
        return 1e3 * self.spread * self.factor


def budget(parameters, pairs, bias):
    pair, load = pairs["pair"][0], pairs["load"][0]
    input_pair, load_pair = bias["pair"], bias["load"]
    terms = []

    for label, unit, sigma, factor in (
        ("pair threshold", "V", threshold_sigma(parameters, pair), 1.0),
        ("load threshold", "V", threshold_sigma(parameters, load), load_threshold_factor(load_pair, input_pair)),
        ("pair conductance", "relative", conductance_sigma(parameters, pair), conductance_factor(input_pair)),
        ("load conductance", "relative", conductance_sigma(parameters, load), conductance_factor(input_pair)),
    ):
        terms.append(Term(label, unit, sigma, pair_spread(sigma), factor))

    # independent terms, added in the sign that adds
    totals = {
        "threshold_mv": sum(abs(term.input_mv) for term in terms if term.unit == "V"),
        "conductance_mv": sum(abs(term.input_mv) for term in terms if term.unit == "relative"),
    }
    totals["total_mismatch_mv"] = totals["threshold_mv"] + totals["conductance_mv"]
    return terms, totals


# report

def report(corner, pairs, bias, terms, totals):
    section, vdd, temperature = CORNERS[corner]
    lines = ["%s offset budget, %s (%s, %g V, %g C), A = VREF = %g V, %d sigma of each pair's difference"
             % (CELL, corner, section, vdd, temperature, vdd / 2, SIGMAS), ""]

    lines.append("%-5s %-10s %-13s %7s %7s %3s %8s %8s" % ("role", "devices", "model", "W/um", "L/um", "ng", "gm/uS", "Id/uA"))
    for role, pair in pairs.items():
        device = pair[0]
        lines.append("%-5s %-10s %-13s %7.3f %7.3f %3d %8.2f %8.3f" % (
            role, " ".join(item.name for item in pair), device.model, device.w * 1e6, device.l * 1e6,
            device.ng, bias[role].gm * 1e6, bias[role].current * 1e6))
    lines.append("")

    lines.append("%-17s %12s %12s %18s %10s" % ("term", "one device", "pair", "to input", "input/mV"))
    for term in terms:
        if term.unit == "V":
            one, spread, factor = "%.3f mV" % (term.one_device * 1e3), "%.3f mV" % (term.spread * 1e3), "x %.3f" % term.factor
        else:
            one, spread, factor = "%.3f %%" % (term.one_device * 1e2), "%.3f %%" % (term.spread * 1e2), "x Id/gm %.1f mV" % (term.factor * 1e3)
        lines.append("%-17s %12s %12s %18s %10.3f" % (term.label, one, spread, factor, term.input_mv))
    lines.append("")

    for name, value in totals.items():
        if not value > 0 or not math.isfinite(value):
            raise BudgetError("%s came out as %r" % (name, value))
        lines.append("%s = %.3f" % (name, value))
    return "\n".join(lines)


def run(corner, schematic, runs=RUNS):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BudgetError("PDK_ROOT is not set (it must hold %s)" % KIT)
    kit = os.path.join(pdk_root, KIT)
    parameters = read_kit(kit)

    try:
        with open(schematic) as handle:
            text = handle.read()
    except OSError as error:
        raise BudgetError("cannot read the schematic %s (%s)" % (schematic, error.strerror))
    try:
        pairs = read_pairs(text)
    except BudgetError as error:
        raise BudgetError("%s: %s" % (schematic, error))

    bias = operating_point(corner, kit, text, pairs, os.path.join(runs, corner))
    terms, totals = budget(parameters, pairs, bias)
    return report(corner, pairs, bias, terms, totals)


def main(argv=None, runs=RUNS):
    parser = argparse.ArgumentParser(prog="python -m flipcapture.offset_budget",
                                     description="Input offset budget of %s from the kit's mismatch parameters." % CELL)
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--schematic", default=SCHEMATIC, help="schematic holding .subckt %s (default cells/%s/%s.spice)" % (CELL, CELL, CELL))
    args = parser.parse_args(argv)

    try:
        text = run(args.corner, args.schematic, runs)
    except BudgetError as error:
        print("offset_budget: error: %s: %s" % (args.corner, error), file=sys.stderr)
        return 1

    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
