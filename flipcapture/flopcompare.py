"""dfrbp_1 against sg13g2_dfrbp_1: the kit's Liberty, and our bench on both netlists."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from flipcapture import characterise, constraints, kitcompare, library, sequential
from flipcapture.constraints import Measure
from flipcapture.kitcompare import Figure, KitCompareError, kit_path

OURS = "dfrbp_1"
KIT = "sg13g2_dfrbp_1"
DOC = "doc/flip_flops.rst"
WORK = "build/flopcompare"
FIGURES = "figures.csv"
COMMAND = "python3 -m flipcapture.flopcompare --doc"

# Storage nodes of the kit's netlist, as expressions of the inputs and Q, for the DC point of a stored state.
# net6 and net4 are the master, net5 and net2 the slave, and net1 drives Q.
KIT_STORAGE = {
    "net4": "CLK&Q | !CLK&D&RESET_B",
    "net6": "!(CLK&Q | !CLK&D&RESET_B)",
    "net5": "Q",
    "net2": "!Q",
    "net1": "!Q",
}

# figure -> (Liberty timing type, pin, table, measure) of every constraint that the page compares
CONSTRAINTS = (
    ("setup, D rise", "setup_rising", "D", "rise_constraint", Measure("setup", 1)),
    ("setup, D fall", "setup_rising", "D", "fall_constraint", Measure("setup", 0)),
    ("hold, D rise", "hold_rising", "D", "rise_constraint", Measure("hold", 1)),
    ("hold, D fall", "hold_rising", "D", "fall_constraint", Measure("hold", 0)),
    ("recovery, RESET_B rise", "recovery_rising", "RESET_B", "rise_constraint", Measure("recovery", 1)),
    ("removal, RESET_B rise", "removal_rising", "RESET_B", "rise_constraint", Measure("removal", 1)),
)
# figure -> (pin, table, measures whose greatest is taken)
PULSES = (
    ("CLK high pulse width", "CLK", "rise_constraint", (Measure("clock_high", 1), Measure("clock_high", 0))),
    ("CLK low pulse width", "CLK", "fall_constraint", (Measure("clock_low", 1), Measure("clock_low", 0))),
    ("RESET_B low pulse width", "RESET_B", "fall_constraint", (Measure("reset_low", 0), Measure("reset_low", 1))),
)
CAPACITANCE_PINS = ("CLK", "D")


# sg13g2_dfrbp_1 as our bench sees it: dfrbp_1's pins but VREF, and the kit's storage nodes
KIT_DESIGN = kitcompare.Design(KIT, ("D", "CLK", "RESET_B"), {"Q": "IQ", "Q_N": "IQN"},
                               flop=library.Flop("CLK", "D", "!RESET_B", KIT_STORAGE))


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


def liberty_leakage(liberty, cell, where):
    """Leakage of each state in pW, named as our characteriser names it (D, CLK, RESET_B, then Q)."""
    found = {}
    pins = library.signal_inputs(library.CELLS[OURS]) + [sequential.STATE_PIN]
    from flipcapture import logic
    for entry in cell.get_groups("leakage_power"):
        when = entry.get("when")
        if when is None:
            raise KitCompareError("%s: a leakage_power entry has no when" % where)
        text = str(when).strip('"')
        try:
            covered = logic.matching(text, pins + ["Q_N"])
        except logic.LogicError as error:
            raise KitCompareError("%s: cannot read when '%s' (%s)" % (where, text, error))
        states = {sequential.state_name({pin: full[pin] for pin in pins[:-1]}, full["Q"]) for full in covered
                  if full["Q_N"] != full["Q"]}
        if len(states) != 1:
            raise KitCompareError("%s: when '%s' covers %d states, not one" % (where, text, len(states)))
        state = states.pop()
        if state in found:
            raise KitCompareError("%s: the leakage of %s is given twice" % (where, state))
        found[state] = kitcompare.attribute_number(entry, "value", "%s, %s" % (where, state)) * liberty.power_pw
    wanted = [sequential.state_name(assignment, stored) for assignment, stored in sequential.states(OURS)]
    missing = [state for state in wanted if state not in found]
    if missing:
        raise KitCompareError("%s: no leakage entry for %s" % (where, ", ".join(missing)))
    return found


# bench runs

def constraint_job(cell, corner, netlist, ports, measures, clock_slew, pin_slew, folder, point):
    """The greatest over the measures of the least time at one point, found by the characteriser's search."""
    found = []
    for number, measure in enumerate(measures):
        place = os.path.join(folder, str(number))
        os.makedirs(place, exist_ok=True)
        base = None
        if measure.kind != "removal":
            base = constraints.reference(cell, corner, netlist, ports, measure, clock_slew, pin_slew, place, point)
        found.append(constraints.find_point(cell, corner, netlist, ports, measure, clock_slew, pin_slew,
                                            constraints.START_NS[measure.kind], place, point, base))
    return constraints.greatest(found)[0]


def bench_tasks(cell, corner, netlist, points, work):
    """(figure, function, arguments) of every bench run on one netlist at the kit's points."""
    ports = characterise.read_netlist(cell, netlist)
    folder = os.path.join(work, corner.name, cell)
    tasks = []
    slew, load = points["clock"]
    for output, direct in sequential.outputs(cell):
        for stored_after in (1, 0):
            edge = "rise" if (stored_after if direct else 1 - stored_after) else "fall"
            side = {"D": stored_after, "RESET_B": 1}
            tasks.append(("CLK to %s delay, %s %s" % (output, output, edge), "delay", sequential.timing_job,
                          (cell, corner, netlist, ports, "CLK", True, side, 1 - stored_after, output, slew, [load],
                           os.path.join(folder, "clock_%s_%s" % (output, edge)), False)))
    for name, _, _, _, measure in CONSTRAINTS:
        pin_slew, clock_slew = points[name]
        point = constraints.ConstraintPoint(cell, corner.name, name, "kit middle", clock_slew, pin_slew)
        tasks.append((name, "value", constraint_job,
                      (cell, corner, netlist, ports, (measure,), clock_slew, pin_slew,
                       os.path.join(folder, name.replace(", ", "_").replace(" ", "_")), point)))
    for name, pin, _, measures in PULSES:
        pin_slew, _ = points[name]
        point = constraints.ConstraintPoint(cell, corner.name, name, "kit middle", None, pin_slew, pin)
        tasks.append((name, "value", constraint_job,
                      (cell, corner, netlist, ports, measures, None, pin_slew,
                       os.path.join(folder, name.replace(" ", "_")), point)))
    for number, (pin, rising, side) in enumerate(sequential.capacitance_cases(cell)):
        if pin in CAPACITANCE_PINS:
            tasks.append(("%s capacitance, %s" % (pin, "rise" if rising else "fall"), "greatest",
                          sequential.capacitance_job,
                          (cell, corner, netlist, ports, pin, rising, side, os.path.join(folder, "cap%d" % number))))
    for number, (assignment, stored) in enumerate(sequential.states(cell)):
        tasks.append(("leakage, " + sequential.state_name(assignment, stored), "value", sequential.leakage_job,
                      (cell, corner, netlist, ports, assignment, stored, os.path.join(folder, "leak%d" % number))))
    return tasks


def bench_figures(tasks, jobs):
    """figure -> value: a delay in ns, a constraint in ns, the greatest capacitance in fF, leakage in pW."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(name, kind, pool.submit(function, *arguments)) for name, kind, function, arguments in tasks]
        outcomes = [(name, kind, future.result()) for name, kind, future in futures]
    found = {}
    for name, kind, outcome in outcomes:
        if kind == "delay":
            found[name] = outcome["delay"][0]
        elif kind == "greatest":
            found[name] = max(found.get(name, 0.0), outcome * 1e3)
        else:
            found[name] = outcome
    return found


def plan(corner, liberty, kit_lef, lefs):
    """The kit's Liberty figures, and the slews and loads at which both netlists are run."""
    where = "%s at %s" % (KIT, corner.name)
    cell = liberty.cell(KIT, where)
    figures, points = [], {}

    def add(name, place, unit, value):
        figures.append(Figure(corner.name, OURS, KIT, name, place, unit, value))
        return figures[-1]

    area = add("area", "Liberty area; LEF SIZE in both bench columns", "um2",
               kitcompare.attribute_number(cell, "area", where + ", area"))
    area.kit_netlist = kitcompare.kit_lef_area(kit_lef, KIT, where + ", area")
    area.ours = kitcompare.our_area(OURS, lefs.format(cell=OURS), where + ", area")

    for state, value in sorted(liberty_leakage(liberty, cell, where + ", leakage").items()):
        add("leakage, " + state, "DC", "pW", value)

    arc = kitcompare.liberty_arc(liberty, KIT_DESIGN, "CLK", "Q", where + ", CLK to Q")
    arc_n = kitcompare.liberty_arc(liberty, KIT_DESIGN, "CLK", "Q_N", where + ", CLK to Q_N")
    points["clock"] = (arc.input_slews["rise"], arc.load_pf)
    for output, found in (("Q", arc), ("Q_N", arc_n)):
        for edge in ("rise", "fall"):
            add("CLK to %s delay, %s %s" % (output, output, edge), found.where(), "ns", found.figures["cell_" + edge])

    for name, kind, pin, table, _ in CONSTRAINTS:
        group = timing_group(cell, pin, "CLK", kind, where)
        pin_slew, clock_slew, value = constraint_point(liberty, group, table, "%s, %s" % (where, name))
        edge = "rise" if table.startswith("rise") else "fall"
        points[name] = (kitcompare.our_slew(pin_slew, liberty, edge), kitcompare.our_slew(clock_slew, liberty, "rise"))
        add(name, "%s slew %.4g ns, CLK slew %.4g ns" % (pin, pin_slew, clock_slew), "ns", value)
    for name, pin, table, _ in PULSES:
        group = timing_group(cell, pin, pin, "min_pulse_width", where)
        pin_slew, _, value = constraint_point(liberty, group, table, "%s, %s" % (where, name))
        points[name] = (kitcompare.our_slew(pin_slew, liberty, "rise"), None)
        add(name, "%s slew %.4g ns" % (pin, pin_slew), "ns", value)

    capacitance_point = "slew %g ns, load %g fF" % (characterise.SLEWS_NS[characterise.MIDDLE[0]],
                                                     characterise.LOADS_PF[characterise.MIDDLE[1]] * 1e3)
    for pin in CAPACITANCE_PINS:
        found = kitcompare.liberty_pin(cell, pin, where)
        for edge in ("rise", "fall"):
            value = kitcompare.attribute_number(found, edge + "_capacitance", "%s, pin %s" % (where, pin))
            add("%s capacitance, %s" % (pin, edge), capacitance_point, "fF", value * liberty.capacitance_pf * 1e3)
    return figures, points


def compare(corners, netlists, lefs, work, jobs, kit_netlist=None, kit_lef=None, liberty_paths=None):
    kit_netlist = kit_netlist or kit_path(kitcompare.KIT_NETLIST)
    kit_lef = kit_lef or kit_path(kitcompare.KIT_LEF)
    figures, liberties = [], {}
    with kitcompare.registered([KIT_DESIGN]):
        for corner in corners:
            path = (liberty_paths or {}).get(corner.name) or kit_path("lib", kitcompare.KIT_LIBERTY[corner.name])
            liberty = liberties[corner.name] = kitcompare.read_liberty(path, corner)
            found, points = plan(corner, liberty, kit_lef, lefs)
            kit_values = bench_figures(bench_tasks(KIT, corner, kit_netlist, points, work), jobs)
            our_values = bench_figures(bench_tasks(OURS, corner, netlists.format(cell=OURS), points, work), jobs)
            for figure in found:
                if figure.figure == "area":
                    continue
                for column, values in (("kit_netlist", kit_values), ("ours", our_values)):
                    if figure.figure not in values:
                        raise KitCompareError("%s at %s: no %s figure for %s"
                                              % (OURS, corner.name, column.replace("_", " "), figure.figure))
                    setattr(figure, column, values[figure.figure])
            figures += found
    return figures, liberties


# the document

def order(figure):
    """Leakage and clock-to-Q first, as the read-out team asked for them, then the rest as planned."""
    if figure.figure.startswith("leakage"):
        return 0
    if figure.figure.startswith("CLK to"):
        return 1
    if figure.figure == "area":
        return 2
    return 3


def document(figures, liberties, run, netlists, corners):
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
        "output inverter. Its nearest kit cell is sg13g2_dfrbp_1, and this page sets the two side by side at typ "
        "and slow. Every figure comes from the run named here: %s." % run,
        "",
        "Each figure is given three ways: the kit's own Liberty, our testbench on the kit cell's netlist from the "
        "kit's SPICE library, and the same testbench on our netlist (``%s``). %s For area, both bench columns hold "
        "the LEF SIZE." % (netlists, kitcompare.ours_sentence(netlists)),
        "",
        "How the cells are measured",
        "--------------------------",
        "",
        "The testbench is the characteriser's own, run through its job functions on both netlists. Clock-to-output "
        "delays run between the 50 % crossings of CLK and the output, from a state set by a reset and, for a "
        "falling output, a clock pulse that stores a 1. They are taken at the middle slew and load of the kit's "
        "CLK to Q table. Setup, hold, recovery, removal and the pulse widths are found by the characteriser's "
        "constraint search, by its 10 % definitions (flipcapture/constraints.py), at the middle point of the kit's "
        "own constraint tables. Where the kit's index has an even count the lower of its two middle values is "
        "taken. " + kitcompare.slew_sentence(liberties),
        "",
        "Input capacitance is the charge drawn through the input's source over its swing, at our characteriser's "
        "middle point, with Q held low, and the greatest over the other pins' levels. Leakage is the power drawn "
        "from every source at the DC point of each input state and stored value. The stored value is set by a "
        "nodeset on the storage nodes of each netlist, and the run fails unless Q holds it.",
        "",
        "The fourth column compares the kit's netlist with its Liberty, which another characteriser made, so it "
        "is the second method for our testbench. ``tests/test_flopcompare.py`` holds our CLK to Q on the kit's "
        "netlist within 15 % of the kit's Liberty at typ in CI.",
        "",
    ]
    lines += kitcompare.corner_table(corners, liberties)
    lines += [
        "Reading the figures",
        "-------------------",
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
    for corner in corners:
        rows = sorted([figure for figure in figures if figure.corner == corner.name], key=order)
        if not rows:
            raise KitCompareError("%s: no figures at %s" % (OURS, corner.name))
        title = "At %s" % corner.name
        lines += [title, "-" * len(title), ""]
        lines += kitcompare.list_table(
            ["Figure", "Where", "Kit Liberty", "Kit netlist", "Our netlist", "Kit netlist against Liberty",
             "Ours against kit netlist"],
            [[kitcompare.figure_label(figure), figure.where, kitcompare.number(figure.kit_liberty),
              kitcompare.number(figure.kit_netlist), kitcompare.number(figure.ours),
              difference(figure.kit_netlist, figure.kit_liberty), difference(figure.ours, figure.kit_netlist)]
             for figure in rows])
    return "\n".join(lines)


def difference(value, reference):
    """A ratio where both are positive, and a difference in ps for a time that may be negative."""
    if reference > 0 and value > 0:
        return kitcompare.difference(value, reference)
    return "%+.1f ps" % (1e3 * (value - reference))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flipcapture.flopcompare", description=__doc__)
    parser.add_argument("--work", default=WORK)
    parser.add_argument("--netlist", default=characterise.EXTRACTED, help="our netlists, a path with {cell}")
    parser.add_argument("--lef", default=characterise.LEF, help="our LEF, a path with {cell}")
    parser.add_argument("--doc", nargs="?", const=DOC, help="also write the document, by default %s" % DOC)
    parser.add_argument("--run", help="the run that made the figures, as the document names it (commit and date)")
    parser.add_argument("--corner", action="append", choices=characterise.CORNERS)
    parser.add_argument("--jobs", type=int, default=characterise.cores())
    args = parser.parse_args(argv)
    try:
        if args.doc and not args.run:
            raise KitCompareError("--doc needs --run, naming the run that makes the figures")
        if args.doc and os.path.abspath(args.doc) == os.path.abspath(DOC) and (
                args.netlist != characterise.EXTRACTED or args.lef != characterise.LEF or args.corner):
            raise KitCompareError("%s comes from the extracted netlist and the committed LEF at every corner; "
                                  "write another run elsewhere with --doc PATH" % DOC)
        known = characterise.corners()
        corners = [known[name] for name in (args.corner or characterise.CORNERS)]
        figures, liberties = compare(corners, args.netlist, args.lef, args.work, args.jobs)
        path = os.path.join(args.work, FIGURES)
        kitcompare.write_csv(figures, path)
        print("wrote", path)
        if args.doc:
            kitcompare.write_document(document(figures, liberties, args.run, args.netlist, corners), args.doc)
            print("wrote", args.doc)
    except (KitCompareError, characterise.CharacteriseError, OSError) as error:
        print("error:", error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
