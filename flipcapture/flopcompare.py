"""dfrbp_1 and sdfrbp_1 against the kit's flip-flops: the kit's Liberty, and our bench on both netlists."""

import argparse
import dataclasses
import math
import os
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field

from flipcapture import constraints, energy, engine, kitcompare, library, logic, sequential
from flipcapture.kitcompare import Figure, KitCompareError, kit_path

OURS = "dfrbp_1"
KIT = "sg13g2_dfrbp_1"
SCAN = "sdfrbp_1"
KIT_SCAN = "sg13g2_sdfrbp_1"
DOC = "doc/flip_flops.rst"
WORK = "build/flopcompare"
FIGURES = "figures.csv"
COMMAND = "python3 -m flipcapture.flopcompare --doc"
CLOCK = "CLK"
ENERGY_OUTPUT = "Q"
# a figure that the kit's Liberty does not give
NOT_GIVEN = float("nan")

# Storage nodes of the kit's netlist, as expressions of the inputs and Q, for the DC point of a stored state.
# net6 and net4 are the master, net5 and net2 the slave, and net1 drives Q.
KIT_STORAGE = {
    "net4": "CLK&Q | !CLK&D&RESET_B",
    "net6": "!(CLK&Q | !CLK&D&RESET_B)",
    "net5": "Q",
    "net2": "!Q",
    "net1": "!Q",
}

# Read from the kit's sg13g2_sdfrbp_1 subcircuit. Db is an AOI22 of D under !SCE and SCD under SCE, net13
# inverts it and Dbb is the NAND of net13 with RESET_B, which is where the kit's dfrbp_1 has its Db. From Dbb
# on, the devices and their net names are those of sg13g2_dfrbp_1, so the master and slave nodes are the same
# with the multiplexer's output in place of D. The multiplexer's and the clock's nodes are set as well,
# because with the latches' nodes alone the DC point of 3 of the 48 states at typ and 2 at slow went through
# gmin stepping and came out holding the other value.
KIT_SCAN_STORAGE = {
    "net4": "CLK&Q | !CLK&(SCE&SCD | !SCE&D)&RESET_B",
    "net6": "!(CLK&Q | !CLK&(SCE&SCD | !SCE&D)&RESET_B)",
    "net5": "Q",
    "net2": "!Q",
    "net1": "!Q",
    "SCEb": "!SCE",
    "Db": "!(SCE&SCD | !SCE&D)",
    "net13": "SCE&SCD | !SCE&D",
    "Dbb": "!((SCE&SCD | !SCE&D)&RESET_B)",
    "clkneg": "!CLK",
    "clkpos": "CLK",
}

# After a clock edge the supply current of the kit's flip-flops is still more than 1 % away from its final
# value 100 ns later, and at typ once even after 800 ns, while 10 us is enough at typ and slow. Their clock
# energy therefore runs in transients of 10 us of their own, as our dfrbp_1's reset does.
KIT_ENERGY_NS = {"CLK": 1e4}


@dataclass(frozen=True)
class KitFlop(kitcompare.Design):
    energy_ns: dict = field(default_factory=dict)

    def library_cell(self):
        return dataclasses.replace(super().library_cell(), energy_ns=dict(self.energy_ns))


# the kit's flip-flops as our bench sees them: their own pins, no VREF, and their storage nodes
KIT_DESIGN = KitFlop(KIT, ("D", "CLK", "RESET_B"), {"Q": "IQ", "Q_N": "IQN"},
                     flop=library.Flop("CLK", "D", "!RESET_B", KIT_STORAGE), energy_ns=KIT_ENERGY_NS)
KIT_SCAN_DESIGN = KitFlop(KIT_SCAN, ("D", "SCD", "SCE", "CLK", "RESET_B"), {"Q": "IQ", "Q_N": "IQN"},
                          flop=library.Flop("CLK", "(SCE&SCD) | (!SCE&D)", "!RESET_B", KIT_SCAN_STORAGE),
                          energy_ns=KIT_ENERGY_NS)


@dataclass(frozen=True)
class Pairing:
    ours: str
    kit: kitcompare.Design
    # the kit's pin -> ours, where the names differ
    pins: dict = field(default_factory=dict)
    # whether the kit's Liberty must give the leakage of every state
    every_state: bool = True
    pulses: bool = False
    capacitance: tuple = ()

    def our_pin(self, pin):
        return self.pins.get(pin, pin)

    def kit_pin(self, pin):
        found = [kit for kit, ours in self.pins.items() if ours == pin]
        return found[0] if found else pin

    def our_state(self, kit_levels):
        """A state of the kit's pins as ours, in the order of our library's inputs and then Q."""
        levels = {self.our_pin(pin): level for pin, level in kit_levels.items()}
        order = library.signal_inputs(library.CELLS[self.ours]) + [sequential.STATE_PIN]
        unknown = sorted(set(levels) - set(order))
        if unknown:
            raise KitCompareError("%s: the kit's %s maps to no pin of ours" % (self.kit.name, ", ".join(unknown)))
        return {pin: levels[pin] for pin in order if pin in levels}

    def kit_state(self, levels):
        return {self.kit_pin(pin): level for pin, level in levels.items()}


PAIRINGS = (
    Pairing(OURS, KIT_DESIGN, pulses=True, capacitance=("CLK", "D")),
    Pairing(SCAN, KIT_SCAN_DESIGN, {"SCD": "SI", "SCE": "SE"}, every_state=False),
)


def pairing_of(cell):
    for pairing in PAIRINGS:
        if cell in (pairing.ours, pairing.kit.name):
            return pairing
    raise KitCompareError("%s is in no pairing" % cell)


def check_pairing(pairing):
    """The kit's pins, mapped, must be ours, with the same next state and data pins in the same order."""
    ours = library.CELLS[pairing.ours]
    inputs = [pairing.our_pin(pin) for pin in pairing.kit.inputs]
    if sorted(inputs) != sorted(library.signal_inputs(ours)):
        raise KitCompareError("%s: the kit's inputs %s map to %s, not to %s's %s"
                              % (pairing.kit.name, " ".join(pairing.kit.inputs), " ".join(inputs), pairing.ours,
                                 " ".join(library.signal_inputs(ours))))
    data = [pairing.our_pin(pin) for pin in sequential.data_pins(pairing.kit.name)]
    if data != sequential.data_pins(pairing.ours):
        raise KitCompareError("%s: the kit's data pins map to %s, not %s"
                              % (pairing.kit.name, " ".join(data), " ".join(sequential.data_pins(pairing.ours))))
    for levels in logic.assignments(sequential.data_pins(pairing.ours)):
        if sequential.next_value(pairing.ours, levels) != sequential.next_value(pairing.kit.name,
                                                                                pairing.kit_state(levels)):
            raise KitCompareError("%s: the next state differs from %s's at %s"
                                  % (pairing.kit.name, pairing.ours, logic.state_name(levels)))


def table_name(table, pin=None):
    """The figure of a constraint table, named by our pin."""
    pin = pin or table.pin
    if table.group == "min_pulse_width":
        return "%s %s pulse width" % (pin, "high" if table.constraint == "rise" else "low")
    return "%s, %s %s" % (table.group.split("_")[0], pin, table.constraint)


def compared_tables(pairing, cell):
    """(figure, table) of each constraint compared, for our cell or the kit's, named by our pins."""
    return [(table_name(table, pairing.our_pin(table.pin)), table) for table in constraints.tables(cell)
            if pairing.pulses or table.group != "min_pulse_width"]


def side_names(name, table, pairing):
    """Figures of each side of a data pin's table that holds the greater of several, named by the other data
    pins' levels in our pins."""
    if table.group == "min_pulse_width" or len(table.measures) < 2:
        return ()
    return tuple("%s, %s" % (name, " and ".join("%s=%d" % (pairing.our_pin(pin), level)
                                                for pin, level in measure.levels)) for measure in table.measures)


# the kit's Liberty

def timing_group(cell, pin, related, kind, where):
    found = [group for group in kitcompare.liberty_pin(cell, pin, where).get_groups("timing")
             if str(group.get("related_pin")).strip('"') == related and str(group.get("timing_type")) == kind]
    if len(found) != 1:
        raise KitCompareError("%s: %d %s groups of %s from %s, not one" % (where, len(found), kind, pin, related))
    return found[0]


def constraint_point(liberty, group, table, where):
    """(constrained slew, related slew, value) at the middle of a one- or two-index constraint table, in ns;
    both slews are the kit's own figures."""
    tables = group.get_groups(table)
    if len(tables) != 1:
        raise KitCompareError("%s: %d %s tables, not one" % (where, len(tables), table))
    name = str(tables[0].args[0]).strip('"')
    templates = [item for item in liberty.parsed.get_groups("lu_table_template") if str(item.args[0]).strip('"') == name]
    if not templates:
        raise KitCompareError("%s: no lu_table_template %s" % (where, name))
    variables = [str(templates[0].get("variable_%d" % number)).strip('"') for number in (1, 2)
                 if templates[0].get("variable_%d" % number) is not None]
    try:
        first = [float(value) for value in tables[0].get_array("index_1")[0]]
        values = [[float(value) for value in row] for row in tables[0].get_array("values")]
        second = [float(value) for value in tables[0].get_array("index_2")[0]] if len(variables) == 2 else None
    except Exception as error:
        raise KitCompareError("%s: cannot read the %s table (%s)" % (where, table, error))
    row, first_value = kitcompare.middle(first, where + " index_1")
    if second is None:
        if variables != ["constrained_pin_transition"] or len(values) != 1 or len(values[0]) != len(first):
            raise KitCompareError("%s: the %s table is not one row by constrained_pin_transition" % (where, table))
        return first_value * liberty.time_ns, None, values[0][row] * liberty.time_ns
    column, second_value = kitcompare.middle(second, where + " index_2")
    if len(values) != len(first) or any(len(line) != len(second) for line in values):
        raise KitCompareError("%s: the %s table is not %d by %d" % (where, table, len(first), len(second)))
    slews = dict(zip(variables, (first_value, second_value)))
    if set(slews) != {"constrained_pin_transition", "related_pin_transition"}:
        raise KitCompareError("%s: the %s template varies %s" % (where, table, " and ".join(variables)))
    return (slews["constrained_pin_transition"] * liberty.time_ns, slews["related_pin_transition"] * liberty.time_ns,
            values[row][column] * liberty.time_ns)


def kit_constraint(liberty, cell, pairing, table, where):
    """(constrained slew, related slew, value) of one of our tables, read from the kit pin's group."""
    pin = pairing.kit_pin(table.pin)
    related = pin if table.group == "min_pulse_width" else CLOCK
    group = timing_group(cell, pin, related, table.group, where)
    return constraint_point(liberty, group, table.constraint + "_constraint", where)


def liberty_leakage(liberty, cell, where, pairing=None, dropped=None):
    """Leakage of each state in pW, named as our characteriser names it (our inputs, then Q). A state that the
    clear does not allow is left out and its when-string added to dropped."""
    pairing = pairing or PAIRINGS[0]
    found = {}
    pins = list(pairing.kit.inputs) + [sequential.STATE_PIN]
    wanted = [sequential.state_name(assignment, stored) for assignment, stored in sequential.states(pairing.ours)]
    for entry in cell.get_groups("leakage_power"):
        when = entry.get("when")
        if when is None:
            raise KitCompareError("%s: a leakage_power entry has no when" % where)
        text = str(when).strip('"')
        try:
            covered = logic.matching(text, pins + ["Q_N"])
        except logic.LogicError as error:
            raise KitCompareError("%s: cannot read when '%s' (%s)" % (where, text, error))
        states = {logic.state_name(pairing.our_state({pin: full[pin] for pin in pins})) for full in covered
                  if full["Q_N"] != full["Q"]}
        if len(states) != 1:
            raise KitCompareError("%s: when '%s' covers %d states, not one" % (where, text, len(states)))
        state = states.pop()
        if state not in wanted:
            if dropped is not None:
                dropped.append(text)
            continue
        if state in found:
            raise KitCompareError("%s: the leakage of %s is given twice" % (where, state))
        found[state] = kitcompare.attribute_number(entry, "value", "%s, %s" % (where, state)) * liberty.power_pw
    missing = [state for state in wanted if state not in found]
    if missing and pairing.every_state:
        raise KitCompareError("%s: no leakage entry for %s" % (where, ", ".join(missing)))
    if not found:
        raise KitCompareError("%s: no leakage entry for any state" % where)
    return found


def covers(when, state, pins):
    """Whether a when-string holds in a state for every level of the pins that the state leaves open."""
    open_pins = [pin for pin in pins if pin not in state]
    try:
        return all(logic.evaluate(when, dict(state, **rest)) for rest in logic.assignments(open_pins))
    except logic.LogicError as error:
        raise KitCompareError("cannot read when '%s' (%s)" % (when, error))


@dataclass
class PassivePoint:
    """The kit's passive energy of one pin under one state at the comparison's slew, in fJ."""
    when: str
    figures: dict


def passive_table(liberty, group, name, slew_ns, where):
    """The value of a one-index passive table at a slew in ns, linear between its points."""
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise KitCompareError("%s: %d %s tables, not one" % (where, len(tables), name))
    template = str(tables[0].args[0]).strip('"') if tables[0].args else None
    templates = [item for item in liberty.parsed.get_groups("power_lut_template")
                 if str(item.args[0]).strip('"') == template]
    if not templates:
        raise KitCompareError("%s: the %s table has no power_lut_template (%s), so the kit gives no table for "
                              "this edge" % (where, name, template))
    variables = [str(templates[0].get("variable_%d" % number)).strip('"') for number in (1, 2)
                 if templates[0].get("variable_%d" % number) is not None]
    if variables != ["input_transition_time"]:
        raise KitCompareError("%s: template %s varies %s, not input_transition_time alone"
                              % (where, template, " and ".join(variables)))
    try:
        index = [float(value) * liberty.time_ns for value in tables[0].get_array("index_1")[0]]
        values = [[float(value) for value in row] for row in tables[0].get_array("values")]
    except Exception as error:
        raise KitCompareError("%s: cannot read the %s table (%s)" % (where, name, error))
    if len(values) != 1 or len(values[0]) != len(index):
        raise KitCompareError("%s: the %s table is not one row of %d" % (where, name, len(index)))
    return kitcompare.interpolated(index, values[0], slew_ns, where + ", " + name) * kitcompare.energy_unit_fj(liberty)


def passive_point(liberty, cell, pin, state, slew_ns, where):
    """rise_power and fall_power of the kit pin's passive table under the one when-string that covers the state
    (kit pins and Q), with Q_N the complement of Q. The table without a when is the kit's catch-all and is
    never picked."""
    group = kitcompare.liberty_pin(cell, pin, where)
    inputs = [str(item.args[0]).strip('"') for item in cell.get_groups("pin")
              if str(item.get("direction")).strip('"') == "input"]
    pins = sorted(set(inputs) | {"Q", "Q_N"})
    full = dict(state, Q_N=1 - state[sequential.STATE_PIN])
    picked = []
    for entry in group.get_groups("internal_power"):
        when = entry.get("when")
        if when is None or entry.get("related_pin") is not None:
            continue
        if covers(str(when).strip('"'), full, pins):
            picked.append(entry)
    label = logic.state_name(state)
    if len(picked) != 1:
        listed = ", ".join(str(entry.get("when")).strip('"') for entry in picked)
        raise KitCompareError("%s: %d passive tables of %s cover %s, not one%s"
                              % (where, len(picked), pin, label, " (%s)" % listed if listed else ""))
    when = str(picked[0].get("when")).strip('"')
    figures = {edge: passive_table(liberty, picked[0], edge + "_power", slew_ns,
                                   "%s, %s when %s" % (where, pin, when)) for edge in ("rise", "fall")}
    return PassivePoint(when, figures)


# figure names

def delay_name(output, edge):
    return "CLK to %s delay, %s %s" % (output, output, edge)


def passive_name(stored, edge):
    return "CLK energy, Q = %d held, %s" % (stored, "CLK " + edge if edge != "mean" else "mean")


def arc_energy_name(edge):
    return {"rise": "CLK to Q energy, Q rise", "fall": "CLK to Q energy, Q fall", "mean": "CLK to Q energy, mean",
            "net": "CLK to Q energy, mean less the kit's load share"}[edge]


# bench runs

def constraint_job(cell, corner, netlist, ports, measures, clock_slew, pin_slew, folder, point):
    """The least time of each measure at one point, found by the characteriser's search."""
    found = []
    for number, measure in enumerate(measures):
        place = os.path.join(folder, str(number))
        os.makedirs(place, exist_ok=True)
        base = None
        if measure.kind != "removal":
            base = constraints.reference(cell, corner, netlist, ports, measure, clock_slew, pin_slew, place, point)
        found.append(constraints.find_point(cell, corner, netlist, ports, measure, clock_slew, pin_slew,
                                            constraints.START_NS[measure.kind], place, point, base)[0])
    return found


def bench_tasks(cell, corner, netlist, points, work):
    """(figure, kind, function, arguments[, side figures]) of every bench run on one netlist at the kit's
    points."""
    pairing = pairing_of(cell)
    ports = engine.read_netlist(cell, netlist)
    folder = os.path.join(work, corner.name, cell)
    clear, clear_level = sequential.clear_pin(cell)
    released = {clear: 1 - clear_level}
    tasks = []

    # clock to output, the slowest of the data levels that give each value
    slew, load = points["clock"]
    for output, direct in sequential.outputs(cell):
        for stored_after in (1, 0):
            edge = "rise" if (stored_after if direct else 1 - stored_after) else "fall"
            for number, levels in enumerate(sequential.giving(cell, stored_after)):
                tasks.append((delay_name(output, edge), "delay", sequential.timing_job,
                              (cell, corner, netlist, ports, CLOCK, True, dict(levels, **released), 1 - stored_after,
                               output, slew, [load], os.path.join(folder, "clock_%s_%s_%d" % (output, edge, number)),
                               False)))

    for name, table in compared_tables(pairing, cell):
        if name not in points:
            raise KitCompareError("%s at %s: no point for %s, which the kit's Liberty did not give"
                                  % (cell, corner.name, name))
        pin_slew, clock_slew = points[name]
        pulse = table.group == "min_pulse_width"
        point = constraints.ConstraintPoint(cell, corner.name, name, "kit middle", None if pulse else clock_slew,
                                            pin_slew, table.pin)
        tasks.append((name, "constraint", constraint_job,
                      (cell, corner, netlist, ports, table.measures, None if pulse else clock_slew, pin_slew,
                       os.path.join(folder, engine.folder_name(name.replace(", ", "_").replace(" ", "_"))),
                       point), side_names(name, table, pairing)))

    for number, (pin, rising, side) in enumerate(sequential.capacitance_cases(cell)):
        if pairing.our_pin(pin) in pairing.capacitance:
            tasks.append(("%s capacitance, %s" % (pairing.our_pin(pin), "rise" if rising else "fall"), "greatest",
                          sequential.capacitance_job,
                          (cell, corner, netlist, ports, pin, rising, side, os.path.join(folder, "cap%d" % number))))

    for number, (assignment, stored) in enumerate(sequential.states(cell)):
        name = logic.state_name(pairing.our_state(dict(assignment, **{sequential.STATE_PIN: stored})))
        tasks.append(("leakage, " + name, "value", sequential.leakage_job,
                      (cell, corner, netlist, ports, assignment, stored, os.path.join(folder, "leak%d" % number))))

    # switching energy at the lightest load: the clock's edges with the next state equal to Q, and the clock
    # to Q events, the greatest of the data levels that give each value
    slew, load = points["energy"]
    for pin, side, stored in sequential.passive_cases(cell):
        if pin != CLOCK:
            continue
        for rising in (True, False):
            edge = "rise" if rising else "fall"
            tasks.append((passive_name(stored, edge), "value", sequential.passive_job,
                          (cell, corner, netlist, ports, pin, rising, side, stored, slew,
                           os.path.join(folder, "passive_%d_%s" % (stored, edge)))))
    for stored_after in (1, 0):
        edge = "rise" if stored_after else "fall"
        for number, levels in enumerate(sequential.giving(cell, stored_after)):
            tasks.append((arc_energy_name(edge), "energy", sequential.timing_job,
                          (cell, corner, netlist, ports, CLOCK, True, dict(levels, **released), 1 - stored_after,
                           ENERGY_OUTPUT, slew, [load], os.path.join(folder, "energy_%s_%d" % (edge, number)), True)))
    return tasks


def reduce(outcomes):
    """figure -> value from (figure, kind, outcome, side figures): delays in ns (the slowest), constraints in ns
    (the greatest, and each side by itself), the greatest capacitance in fF, leakage in pW and energy in fJ
    (the greatest)."""
    found = {}
    for name, kind, outcome, sides in outcomes:
        if kind == "delay":
            found[name] = max(found.get(name, -math.inf), outcome["delay"][0])
        elif kind == "energy":
            found[name] = max(found.get(name, -math.inf), outcome["energy"][0])
        elif kind == "greatest":
            found[name] = max(found.get(name, 0.0), outcome * 1e3)
        elif kind == "constraint":
            found[name] = constraints.greatest([(value, 0) for value in outcome])[0]
            if sides:
                if len(sides) != len(outcome):
                    raise KitCompareError("%s: %d sides for %d values" % (name, len(sides), len(outcome)))
                found.update(zip(sides, outcome))
        else:
            found[name] = outcome
    return found


def run_all(groups, jobs):
    """The tasks of every group in one pool; figure -> value for each group. The first run that fails stops
    the ones that have not begun."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [(key, [(task[0], task[1], pool.submit(task[2], *task[3]), task[4] if len(task) > 4 else ())
                          for task in tasks]) for key, tasks in groups]
        everything = [future for _, submitted in futures for _, _, future, _ in submitted]
        done, _ = wait(everything, return_when=FIRST_EXCEPTION)
        failed = [future for future in everything if future in done and future.exception() is not None]
        if failed:
            pool.shutdown(cancel_futures=True)
            raise failed[0].exception()
        return {key: reduce([(name, kind, future.result(), sides) for name, kind, future, sides in submitted])
                for key, submitted in futures}


def bench_figures(tasks, jobs):
    return run_all([("one", tasks)], jobs)["one"]


def derived(values, vdd, load_pf, kit_liberty=False):
    """The means of the energy figures, from the rise and fall figures of one column. A bench column holds the
    rise and fall events, and its mean is half of the pair as our tables hold it; the kit's Liberty gives each
    edge with half of the load's C VDD^2 in it, which its last row takes off."""
    found = {}
    for stored in (0, 1):
        if passive_name(stored, "rise") in values:
            found[passive_name(stored, "mean")] = (values[passive_name(stored, "rise")]
                                                   + values[passive_name(stored, "fall")]) / 2
    rise, fall = values[arc_energy_name("rise")], values[arc_energy_name("fall")]
    if kit_liberty:
        found[arc_energy_name("mean")] = (rise + fall) / 2
        found[arc_energy_name("net")] = (rise + fall) / 2 - load_pf * 1e-12 * vdd ** 2 / 2 * 1e15
    else:
        try:
            half = energy.paired([[rise]], [[fall]], "CLK to Q energy")[0][0]
        except engine.CharacteriseError as error:
            raise KitCompareError(str(error))
        found[arc_energy_name("mean")] = found[arc_energy_name("net")] = half
    return found


# the comparison

@dataclass
class Plan:
    pairing: Pairing
    corner: object
    figures: list
    points: dict
    energy_point: object
    passive: dict
    # the kit's leakage when-strings of states that the clear does not allow
    dropped: list


def plan(pairing, corner, liberty, kit_lef, lefs):
    """The kit's Liberty figures, and the slews and loads at which both netlists are run."""
    check_pairing(pairing)
    kit, ours = pairing.kit.name, pairing.ours
    where = "%s at %s" % (kit, corner.name)
    cell = liberty.cell(kit, where)
    figures, points = [], {}

    def add(name, place, unit, value):
        figures.append(Figure(corner.name, ours, kit, name, place, unit, value))
        return figures[-1]

    area = add("area", "Liberty area; LEF SIZE in both bench columns", "um2",
               kitcompare.attribute_number(cell, "area", where + ", area"))
    area.kit_netlist = kitcompare.kit_lef_area(kit_lef, kit, where + ", area")
    area.ours = kitcompare.our_area(ours, lefs.format(cell=ours), where + ", area")

    dropped = []
    leakage = liberty_leakage(liberty, cell, where + ", leakage", pairing, dropped)
    for state, value in sorted(leakage.items()):
        add("leakage, " + state, "DC", "pW", value)
    if not pairing.every_state:
        count = len(sequential.states(ours))
        add("leakage, mean of every state", "DC, %d states" % count, "pW", NOT_GIVEN)

    arcs = {output: kitcompare.liberty_arc(liberty, pairing.kit, CLOCK, output, "%s, CLK to %s" % (where, output),
                                           unconditional=True) for output in ("Q", "Q_N")}
    points["clock"] = (arcs["Q"].input_slews["rise"], arcs["Q"].load_pf)
    for output, found in arcs.items():
        for edge in ("rise", "fall"):
            add(delay_name(output, edge), found.where(), "ns", found.figures["cell_" + edge])

    for name, table in compared_tables(pairing, ours):
        pin_slew, clock_slew, value = kit_constraint(liberty, cell, pairing, table, "%s, %s" % (where, name))
        if table.group == "min_pulse_width":
            points[name] = (kitcompare.our_slew(pin_slew, liberty, "rise"), None)
            add(name, "%s slew %.4g ns" % (table.pin, pin_slew), "ns", value)
            continue
        points[name] = (kitcompare.our_slew(pin_slew, liberty, table.constraint),
                        kitcompare.our_slew(clock_slew, liberty, "rise"))
        place = "%s slew %.4g ns, CLK slew %.4g ns" % (table.pin, pin_slew, clock_slew)
        add(name, place, "ns", value)
        for side in side_names(name, table, pairing):
            add(side, place + "; the kit's one table beside each side", "ns", value)

    capacitance_point = "slew %g ns, load %g fF" % (engine.SLEWS_NS[engine.MIDDLE[0]],
                                                     engine.LOADS_PF[engine.MIDDLE[1]] * 1e3)
    for pin in pairing.capacitance:
        found = kitcompare.liberty_pin(cell, pairing.kit_pin(pin), where)
        for edge in ("rise", "fall"):
            value = kitcompare.attribute_number(found, edge + "_capacitance", "%s, pin %s" % (where, pin))
            add("%s capacitance, %s" % (pin, edge), capacitance_point, "fF", value * liberty.capacitance_pf * 1e3)

    # energy at the kit's lightest load and the fastest slew that both give
    spot = kitcompare.liberty_energy(liberty, pairing.kit, CLOCK, ENERGY_OUTPUT, "%s, CLK to Q energy" % where,
                                     unconditional=True)
    points["energy"] = (spot.input_slews["rise"], spot.load_pf)
    passive = {}
    values = {}
    for pin, side, stored in sequential.passive_cases(ours):
        if pin != CLOCK:
            continue
        state = dict(pairing.kit_state(side), **{sequential.STATE_PIN: stored})
        found = passive[stored] = passive_point(liberty, cell, CLOCK, state, spot.slew_ns,
                                                "%s, CLK passive energy" % where)
        for edge in ("rise", "fall"):
            values[passive_name(stored, edge)] = found.figures[edge]
    if sorted(passive) != [0, 1]:
        raise KitCompareError("%s: no passive clock case for each stored value" % where)
    for edge in ("rise", "fall"):
        values[arc_energy_name(edge)] = spot.figures[edge]
    values.update(derived(values, corner.vdd, spot.load_pf, kit_liberty=True))
    for stored in (0, 1):
        place = "slew %.4g ns, kit when %s" % (spot.slew_ns, passive[stored].when)
        for edge in ("rise", "fall", "mean"):
            add(passive_name(stored, edge), place, "fJ", values[passive_name(stored, edge)])
    for edge in ("rise", "fall", "mean", "net"):
        add(arc_energy_name(edge), spot.where(), "fJ", values[arc_energy_name(edge)])
    return Plan(pairing, corner, figures, points, spot, passive, dropped)


def fill_in(plan_, kit_values, our_values):
    for column, values in (("kit_netlist", kit_values), ("ours", our_values)):
        values = dict(values)
        values.update(derived(values, plan_.corner.vdd, plan_.energy_point.load_pf))
        leakage = [value for name, value in values.items() if name.startswith("leakage, ")]
        values["leakage, mean of every state"] = sum(leakage) / len(leakage)
        for figure in plan_.figures:
            if figure.figure == "area":
                continue
            if figure.figure not in values:
                raise KitCompareError("%s at %s: no %s figure for %s"
                                      % (figure.cell, figure.corner, column.replace("_", " "), figure.figure))
            setattr(figure, column, values[figure.figure])


def compare(corners, netlists, lefs, work, jobs, kit_netlist=None, kit_lef=None, liberty_paths=None,
            pairings=PAIRINGS):
    kit_netlist = kit_netlist or kit_path(kitcompare.KIT_NETLIST)
    kit_lef = kit_lef or kit_path(kitcompare.KIT_LEF)
    plans, liberties, groups = [], {}, []
    with kitcompare.registered([pairing.kit for pairing in pairings]):
        for corner in corners:
            path = (liberty_paths or {}).get(corner.name) or kit_path("lib", kitcompare.KIT_LIBERTY[corner.name])
            liberty = liberties[corner.name] = kitcompare.read_liberty(path, corner)
            for pairing in pairings:
                found = plan(pairing, corner, liberty, kit_lef, lefs)
                plans.append(found)
                number = len(plans) - 1
                groups.append(((number, "kit"), bench_tasks(pairing.kit.name, corner, kit_netlist, found.points, work)))
                groups.append(((number, "ours"), bench_tasks(pairing.ours, corner, netlists.format(cell=pairing.ours),
                                                             found.points, work)))
        values = run_all(groups, jobs)
    figures = []
    for number, found in enumerate(plans):
        fill_in(found, values[(number, "kit")], values[(number, "ours")])
        figures += found.figures
    return figures, liberties, plans


# the document

def order(figure):
    """Leakage and clock-to-Q first, as the read-out team asked for them, then the rest as planned."""
    if figure.figure == "leakage, mean of every state":
        return 1
    if figure.figure.startswith("leakage"):
        return 0
    if figure.figure.startswith("CLK to"):
        return 2
    if figure.figure == "area":
        return 3
    return 4


def number(value):
    return "not given" if math.isnan(value) else kitcompare.number(value)


def difference(value, reference):
    """A ratio where both are positive, and a difference in ps for a time that may be negative."""
    if math.isnan(reference) or math.isnan(value):
        return "not given"
    if reference > 0 and value > 0:
        return kitcompare.difference(value, reference)
    return "%+.1f ps" % (1e3 * (value - reference))


def energy_difference(value, reference):
    if reference > 0 and value > 0:
        return kitcompare.difference(value, reference)
    return "%+.2f fJ" % (value - reference)


def figure_rows(rows, differ=difference, unit=True):
    label = kitcompare.figure_label if unit else (lambda figure: figure.figure[0].upper() + figure.figure[1:])
    return [[label(figure), figure.where, number(figure.kit_liberty), number(figure.kit_netlist), number(figure.ours),
             differ(figure.kit_netlist, figure.kit_liberty), differ(figure.ours, figure.kit_netlist)]
            for figure in rows]


HEADER = ["Figure", "Where", "Kit Liberty", "Kit netlist", "Our netlist", "Kit netlist against Liberty",
          "Ours against kit netlist"]


def cell_tables(figures, cell, corners):
    lines = []
    for corner in corners:
        rows = sorted([figure for figure in figures if figure.cell == cell and figure.corner == corner.name
                       and figure.unit != "fJ"], key=order)
        if not rows:
            raise KitCompareError("%s: no figures at %s" % (cell, corner.name))
        title = "%s at %s" % (cell, corner.name)
        lines += [title, "~" * len(title), ""]
        lines += kitcompare.list_table(HEADER, figure_rows(rows))
    return lines


# two sides of an SE table closer than this on the kit's netlist do not show which one the kit's figure follows
SIDE_GAP_NS = 0.02


def places(found):
    """'setup SE fall at typ and slow, hold SE rise at typ' from (table, corner) pairs, in their order."""
    corners = {}
    for table, corner in found:
        corners.setdefault(table.replace(", ", " "), []).append(corner)
    return ", ".join("%s at %s" % (table, " and ".join(names)) for table, names in corners.items())


def scan_sentence(figures):
    """Which side of each SE table the kit's one figure follows on the kit's own netlist."""
    tables = {}
    for figure in figures:
        parts = figure.figure.split(", ")
        if figure.cell == SCAN and len(parts) == 3 and parts[1].startswith("SE "):
            tables.setdefault((", ".join(parts[:2]), figure.corner), []).append((figure, parts[2]))
    if not tables:
        return ""
    close, apart, followed, lesser = [], [], set(), []
    close_ps = kit_close_ps = apart_ps = short_ps = 0.0
    for key, sides in tables.items():
        values = [figure.kit_netlist for figure, _ in sides]
        if max(values) - min(values) <= SIDE_GAP_NS:
            close.append(key)
            close_ps = max(close_ps, 1e3 * (max(values) - min(values)))
            kit_close_ps = max(kit_close_ps, max(1e3 * abs(value - sides[0][0].kit_liberty) for value in values))
            continue
        apart.append(key)
        nearest, levels = min(sides, key=lambda side: abs(side[0].kit_netlist - side[0].kit_liberty))
        greater = max(sides, key=lambda side: side[0].kit_netlist)[0]
        apart_ps = max(apart_ps, 1e3 * abs(nearest.kit_netlist - nearest.kit_liberty))
        followed.add(levels)
        if nearest is not greater:
            lesser.append(key)
            short_ps = max(short_ps, 1e3 * (greater.kit_netlist - greater.kit_liberty))
    text = []
    if close:
        text.append("In %s the two sides lie within %.0f ps of each other on the kit's netlist, and the kit's "
                    "figure within %.0f ps of both." % (places(close), close_ps, kit_close_ps))
    if apart:
        if len(followed) == 1:
            text.append("In %s they are further apart, and the kit's figure lies within %.0f ps of the side with %s, "
                        "which reads as a table measured at those levels only."
                        % (places(apart), apart_ps, followed.pop().replace("=", " = ")))
        else:
            text.append("In %s they are further apart, and the kit's figure lies within %.0f ps of one of them."
                        % (places(apart), apart_ps))
        if lesser:
            text.append("That side is the lesser in %s, where the kit's Liberty is up to %.0f ps short of the "
                        "greater side, which is the one our tables hold." % (places(lesser), short_ps))
        else:
            text.append("That side is always the greater, which is the one our tables hold.")
    return " ".join(text)


def document(figures, liberties, run, netlists, corners, plans=()):
    for figure in figures:
        figure.numbers()
    lines = [
        '.. Generated by %s --run "%s"; edit the generator, not this file.' % (COMMAND, run),
        "",
        "Flip-flops against the kit",
        "==========================",
        "",
        "dfrbp_1 is a rising-edge master-slave flip-flop of transmission gates with an asynchronous active-low "
        "reset (cells/dfrbp_1/dfrbp_1.spice). CLK drives one inverter and a second one makes the other phase. "
        "RESET_B acts on the feedback gate of both latches, a NOR in the master (through one inverter) and a "
        "NAND in the slave, so that a reset at either clock level clears both. Q and Q_N each have their own "
        "output inverter. sdfrbp_1 is the same flip-flop with a multiplexer of two transmission gates in front "
        "of the master (cells/sdfrbp_1/sdfrbp_1.spice), which passes SI while SE is high and D while it is low. "
        "Their nearest kit cells are sg13g2_dfrbp_1 and sg13g2_sdfrbp_1, and this page sets each pair side by "
        "side at typ and slow. Every figure comes from the run named here: %s." % run,
        "",
        "Each figure is given three ways: the kit's own Liberty, our testbench on the kit cell's netlist from the "
        "kit's SPICE library, and the same testbench on our netlist (``%s``). %s For area, both bench columns hold "
        "the LEF SIZE." % (netlists, kitcompare.ours_sentence(netlists)),
        "",
        "The kit's scan flip-flop names its scan pins differently, and its rows are named by our pins throughout.",
        "",
    ]
    lines += kitcompare.list_table(["Our pin", "Kit pin", "Meaning"],
                                   [["SI", "SCD", "scan data, taken while the scan enable is high"],
                                    ["SE", "SCE", "scan enable"]])
    lines += [
        "How the cells are measured",
        "--------------------------",
        "",
        "The testbench is the characteriser's own, run through its job functions on both netlists. Clock-to-output "
        "delays run between the 50 % crossings of CLK and the output, from a state set by a reset and, for a "
        "falling output, a clock pulse that stores a 1. They are taken at the middle slew and load of the kit's "
        "CLK to Q table, and on the scan flip-flops each is the slowest over the levels of D, SI and SE that give "
        "the new value, as in our own tables. Setup, hold, recovery, removal and the pulse widths are found by "
        "the characteriser's constraint search, by its 10 % definitions (flipcapture/constraints.py), at the "
        "middle point of the kit's own constraint tables. Where the kit's index has an even count the lower of "
        "its two middle values is taken. " + kitcompare.slew_sentence(liberties),
        "",
        "On the scan flip-flops each data pin is measured under levels of the other two at which its edge "
        "changes the stored value: D with SE low, SI with SE high, and SE with D and SI at opposite levels. SE "
        "then has two sides, one with D low and SI high and one the other way round, and its figure is the "
        "greater of the two, as our characteriser writes it. Both sides are listed under it. Recovery and "
        "removal run through D with SE low.",
        "",
        "Input capacitance is the charge drawn through the input's source over its swing, at our characteriser's "
        "middle point, with Q held low, and the greatest over the other pins' levels. Leakage is the power drawn "
        "from every source at the DC point of each input state and stored value. The stored value is set by a "
        "nodeset on the storage nodes of each netlist, and the run fails unless Q holds it.",
        "",
        "The fourth column compares the kit's netlist with its Liberty, which another characteriser made, so it "
        "is the second method for our testbench. ``tests/test_flopcompare.py`` holds our CLK to Q on the kit's "
        "netlists within 15 % of the kit's Liberty at typ in CI, on sg13g2_sdfrbp_1 through its scan path.",
        "",
    ]
    lines += kitcompare.corner_table(corners, liberties)
    lines += [
        "dfrbp_1 against sg13g2_dfrbp_1",
        "------------------------------",
        "",
        "Most of the differences follow from the two circuits. The kit's D passes through a NAND with RESET_B "
        "before the master's gate, so its D pin loads one gate pair, its setup includes that gate's delay and its "
        "hold is negative. Our D drives the master's transmission gate directly. While CLK is low it sees the "
        "master's storage node through the open gate, which makes its capacitance larger, its setup shorter and "
        "its hold positive. A positive hold must be covered by the clock-to-Q of the flop that drives D. In the "
        "Liberty tables a chain of these cells covers it where the clock and data slews are alike, but not a slow "
        "D edge against a fast clock, nor a clock skew larger than the difference.",
        "",
        "Our reset acts only on the two feedback gates, so a release shortly after the clock edge still lets the "
        "edge take D. Recovery is therefore negative and removal positive, the other way round from the kit's, "
        "whose reset also holds its D gate.",
        "",
        "Q_N is one inverter further from the slave's storage node than Q, because it is driven from the slave's "
        "own inverter, so its delay is longer than Q's. A trial on the schematic with that inverter at the output "
        "sizes (0.74 / 1.12 um) made Q slower and left Q_N's rise as it was, so it was not kept.",
        "",
        "The kit's minimum pulse widths grow as 1.65 times the pin's slew above its first index point, which reads "
        "as the time for a pulse of that slew to reach its full swing rather than a measured least width. How the "
        "kit made them is not known here. Our bench on the kit's netlist finds the narrowest pulse after which the "
        "cell still stores or clears by the 10 % definition, so those two columns are not the same figure.",
        "",
    ]
    lines += cell_tables(figures, OURS, corners)
    lines += scan_section(figures, plans)
    lines += cell_tables(figures, SCAN, corners)
    lines += energy_section(figures, plans, corners)
    return "\n".join(lines)


def scan_section(figures, plans):
    scan_plans = [found for found in plans if found.pairing.ours == SCAN]
    dropped = sorted({when for found in scan_plans for when in found.dropped})
    given = sorted({len([figure for figure in found.figures if figure.figure.startswith("leakage, ")
                         and figure.figure != "leakage, mean of every state"]) for found in scan_plans})
    states = len(sequential.states(SCAN))
    leakage = ("The kit's Liberty gives the leakage of %s of the %d states of sdfrbp_1, and those are compared "
               "state by state. The last leakage row is the mean over all %d states on each netlist."
               % (" or ".join(str(count) for count in given), states, states))
    if dropped:
        leakage += (" The kit's Liberty also gives %s, in which Q is high while RESET_B is low. The reset does not "
                    "allow that state, so the entry is left out." % " and ".join(dropped))
    return [
        "sdfrbp_1 against sg13g2_sdfrbp_1",
        "--------------------------------",
        "",
        "The kit's scan flip-flop puts an AOI22 of D and SCD under SCE, an inverter and a NAND with RESET_B in "
        "front of the latches of its sg13g2_dfrbp_1, whose devices it repeats from there on. Ours passes D or SI "
        "through one transmission gate of the multiplexer to the master's gate, so what is said of dfrbp_1's D "
        "holds for D and SI here, with the multiplexer's gate in the path. Against dfrbp_1 their setup is longer "
        "and their hold shorter, and the hold of a rising edge stays positive. Recovery, removal and clock-to-Q "
        "follow dfrbp_1's.",
        "",
        "The kit's Liberty gives CLK to Q twice, once when SCE is high and once with no condition, with the same "
        "tables, and the group with no condition is the one compared. It gives SCE one table for each edge. "
        + scan_sentence(figures),
        "",
        leakage,
        "",
    ]


def energy_section(figures, plans, corners):
    spots = {(found.pairing.ours, found.corner.name): found.energy_point for found in plans}
    slews = sorted({"%.4g ps" % (spot.slew_ns * 1e3) for spot in spots.values()})
    loads = sorted({"%.4g fF" % (spot.load_pf * 1e3) for spot in spots.values()})
    share = " and ".join("%.2f fJ at %s" % (spot.load_pf * 1e-12 * corner.vdd ** 2 / 2 * 1e15, corner.name)
                         for corner in corners for spot in [spots[(OURS, corner.name)]])
    lines = [
        "Switching energy",
        "----------------",
        "",
        "The energy of an event is VDD times the charge that VDD delivers from the start of the input edge until "
        "the cell has settled, less the standing current's charge over the same time, and less the load's C VDD^2 "
        "on a rising output. Both flip-flops are compared at %s, the kit's lightest load, and at %s, the kit's "
        "fastest slew, which lies inside our own range of slews. The load is on both outputs in the passive runs "
        "and on Q alone in the arc runs. After a clock edge the supply current of the kit's cells is not within "
        "1 %% of its final value 100 ns later, and in one run at typ not after 800 ns, so their clock energy "
        "runs over 10 us. Our cells settle within the window that the characteriser gives each of them after "
        "the edge (%s)."
        % (" and ".join(loads), " and ".join(slews), " and ".join("%g ns for %s" % (library.CELLS[cell].window_ns, cell)
                                                               for cell in (OURS, SCAN))),
        "",
        "The first figure is the energy of a clock edge that moves no output, the data levels giving the value "
        "that Q already holds (the passive CLK table). These levels are D low with SI and SE low for Q = 0, and "
        "D high for Q = 1 on dfrbp_1 or SI and SE high with D low on sdfrbp_1. The kit's passive table of CLK is "
        "read under the when-string that covers the same state, which the Where column gives, and its table with "
        "no condition is never used. Our bench runs the rising and the falling edge each by itself, and our "
        "Liberty writes their mean for both.",
        "",
        "The second is the CLK to Q arc. Our bench runs the clock edge that makes Q rise and the one that makes it "
        "fall, each the greatest over the data levels that give the new value, and our tables hold half of the "
        "pair on both edges, which the bench columns give as their mean. The kit's rise_power and fall_power each "
        "carry half of the load's C VDD^2 as well (design review R23), %s, which the last row takes off the "
        "kit's mean." % share,
        "",
    ]
    for corner in corners:
        title = "Energy at %s" % corner.name
        lines += [title, "~" * len(title), ""]
        rows = [[found.pairing.ours] + row for found in plans if found.corner.name == corner.name
                for row in figure_rows([figure for figure in found.figures if figure.unit == "fJ"],
                                       energy_difference, unit=False)]
        if not rows:
            raise KitCompareError("no energy figures at %s" % corner.name)
        header = ["Cell"] + [label + " (fJ)" if label in ("Kit Liberty", "Kit netlist", "Our netlist") else label
                             for label in HEADER]
        lines += kitcompare.list_table(header, rows)
    lines += passive_sentences(figures) + ["",
        "The kit's CLK to Q tables climb with the load. The table below reads them at the same slew from the "
        "lightest load to the heaviest, and calls the load's share carried where the mean slope of the two edges "
        "reaches %g %% of VDD^2/2." % (kitcompare.LOAD_SHARE * 100),
        "",
    ]
    shares = []
    for found in plans:
        spot = found.energy_point
        part, carries = kitcompare.load_share(spot, found.corner.vdd)
        shares.append([found.pairing.kit.name, found.corner.name, "%.4g" % (spot.heavy_load_pf * 1e3),
                       "%.3g" % spot.slope("rise"), "%.3g" % spot.slope("fall"), "%.3g" % (found.corner.vdd ** 2 / 2),
                       "%d %%" % round(part * 100), "yes" if carries else "no"])
    lines += kitcompare.list_table(["Kit cell", "Corner", "Heaviest load (fF)", "Rise slope (fJ/fF)",
                                    "Fall slope (fJ/fF)", "VDD^2/2 (fJ/fF)", "Share", "Carries the load's share"],
                                   shares)
    return lines


# a kit passive table whose mean is this far from our bench on its netlist is named in the text
ODD_SHARE = 0.3


def passive_sentences(figures):
    """How our bench on the kit's netlists splits a clock edge's energy against the kit's tables, and which of
    the kit's tables stand apart."""
    edges, means, odd = [], [], []
    for figure in figures:
        if not figure.figure.startswith("CLK energy,"):
            continue
        ratio = figure.kit_netlist / figure.kit_liberty - 1
        if figure.figure.endswith(", mean"):
            if abs(ratio) > ODD_SHARE:
                odd.append(figure)
            else:
                means.append(ratio)
        else:
            edges.append(figure)
    if not edges:
        return []
    rises = [figure.kit_netlist / figure.kit_liberty - 1 for figure in edges if figure.figure.endswith("CLK rise")]
    text = ("On the kit's netlists our bench finds %.0f to %.0f %% less than the kit's tables on the rising clock "
            "edge" % (-100 * max(rises), -100 * min(rises)) if max(rises) < 0 else
            "On the kit's netlists our bench finds %+.0f to %+.0f %% against the kit's tables on the rising clock "
            "edge" % (100 * min(rises), 100 * max(rises)))
    if means:
        text += (", and the means of the two edges come within %.0f %% of the kit's" % (100 * max(abs(value)
                                                                                            for value in means)))
    text += "."
    for figure in odd:
        fall = one(figures, figure.cell, figure.corner, figure.figure.replace(", mean", ", CLK fall"))
        rise = one(figures, figure.cell, figure.corner, figure.figure.replace(", mean", ", CLK rise"))
        text += (" The kit's table of %s at %s under %s gives the falling clock edge %s fJ against %s fJ on the "
                 "rising one and %s fJ from our bench on its netlist, so its mean is %.0f %% above the bench's."
                 % (figure.kit, figure.corner, figure.where.split("kit when ", 1)[1], number(fall.kit_liberty),
                    number(rise.kit_liberty), number(fall.kit_netlist),
                    100 * (figure.kit_liberty / figure.kit_netlist - 1)))
    return [text]


def one(figures, cell, corner, name):
    found = [figure for figure in figures if figure.cell == cell and figure.corner == corner and figure.figure == name]
    if len(found) != 1:
        raise KitCompareError("%s at %s: %d figures %s, not one" % (cell, corner, len(found), name))
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flipcapture.flopcompare", description=__doc__)
    parser.add_argument("--work", default=WORK)
    parser.add_argument("--netlist", default=engine.EXTRACTED, help="our netlists, a path with {cell}")
    parser.add_argument("--lef", default=engine.LEF, help="our LEF, a path with {cell}")
    parser.add_argument("--doc", nargs="?", const=DOC, help="also write the document, by default %s" % DOC)
    parser.add_argument("--run", help="the run that made the figures, as the document names it (commit and date)")
    parser.add_argument("--corner", action="append", choices=engine.CORNERS)
    parser.add_argument("--jobs", type=int, default=engine.cores())
    args = parser.parse_args(argv)
    try:
        if args.doc and not args.run:
            raise KitCompareError("--doc needs --run, naming the run that makes the figures")
        if args.doc and os.path.abspath(args.doc) == os.path.abspath(DOC) and (
                args.netlist != engine.EXTRACTED or args.lef != engine.LEF or args.corner):
            raise KitCompareError("%s comes from the extracted netlist and the committed LEF at every corner; "
                                  "write another run elsewhere with --doc PATH" % DOC)
        known = engine.corners()
        corners = [known[name] for name in (args.corner or engine.CORNERS)]
        figures, liberties, plans = compare(corners, args.netlist, args.lef, args.work, args.jobs)
        path = os.path.join(args.work, FIGURES)
        kitcompare.write_csv(figures, path)
        print("wrote", path)
        if args.doc:
            kitcompare.write_document(document(figures, liberties, args.run, args.netlist, corners, plans), args.doc)
            print("wrote", args.doc)
    except (KitCompareError, engine.CharacteriseError, logic.LogicError, OSError) as error:
        print("error:", error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
