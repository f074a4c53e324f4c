"""Leakage recompute: every leakage entry of a Liberty file against a DC run of its own."""

import argparse
import os
import sys

from flipcapture import engine, libfile, library, logic, ngspice, sequential

TOLERANCE = 0.10
END_MARK = "leakage finished"
NO_INPUTS = "(no inputs)"


class LeakageError(Exception):
    pass


def states(cell):
    """Every input combination of the cell's function, named as a when-string; one empty name for a cell with
    no inputs, and none for a cell with no function."""
    info = library.CELLS[cell]
    if not info.function:
        return []
    if info.flop is not None:
        return [sequential.state_name(assignment, stored) for assignment, stored in sequential.states(cell)]
    return [logic.state_name(state) for state in logic.assignments(library.signal_inputs(info))]


def state_pins(cell):
    """The pins that a when-state names: the inputs, and Q for a flip-flop's stored value."""
    info = library.CELLS[cell]
    pins = library.signal_inputs(info)
    return pins + [sequential.STATE_PIN] if info.flop is not None else pins


def read_liberty(path):
    """cell -> [(when or None, value)] from every leakage_power group, and cell -> cell_leakage_power or None,
    read with liberty-parser."""
    try:
        parsed = libfile.parse(path)
    except libfile.LibertyFileError as error:
        raise LeakageError(str(error))
    entries, figures = {}, {}
    for group in parsed.get_groups("cell"):
        cell = str(group.args[0])
        found = []
        for leakage in group.get_groups("leakage_power"):
            when = leakage.get("when")
            try:
                value = float(leakage["value"])
            except (KeyError, TypeError, ValueError):
                raise LeakageError("%s: a leakage_power of %s has no number as its value" % (path, cell))
            found.append((None if when is None else str(when).strip('"'), value))
        entries[cell] = found
        figure = group.get("cell_leakage_power")
        try:
            figures[cell] = None if figure is None else float(figure)
        except (TypeError, ValueError):
            raise LeakageError("%s: the cell_leakage_power of %s is no number" % (path, cell))
    return entries, figures


def liberty_entries(path):
    """cell -> [(when or None, value)] from every leakage_power group."""
    return read_liberty(path)[0]


def compare(cell, entries, own, inputs):
    """Problems found: an entry more than 10 % from its own value, a missing, extra or repeated when-state.
    For a cell with no inputs, an entry with no when (its cell_leakage_power) is its one state."""
    problems, seen, lines = [], set(), []
    for when, value in entries:
        if when is None and inputs:
            problems.append("%s: a leakage entry has no when-state" % cell)
            continue
        if when is None:
            covered = [{}]
        else:
            try:
                covered = logic.matching(when, inputs)
            except logic.LogicError as error:
                problems.append("%s: cannot read when '%s' (%s)" % (cell, when, error))
                continue
        if len(covered) != 1:
            problems.append("%s: extra when-state '%s', which covers %d input combinations, not one"
                            % (cell, when, len(covered)))
            continue
        when = NO_INPUTS if when is None else when
        state = logic.state_name(covered[0])
        if state not in own:
            problems.append("%s: extra when-state '%s'" % (cell, when))
            continue
        if state in seen:
            problems.append("%s: when-state '%s' is given twice" % (cell, when))
            continue
        seen.add(state)
        reference = own[state]
        error = (value - reference) / reference if reference else float("inf") if value else 0.0
        lines.append("%s %s: Liberty %.6g pW, recomputed %.6g pW (%+.1f %%)" % (cell, when, value, reference, 100 * error))
        if abs(error) > TOLERANCE:
            problems.append("%s when %s: Liberty gives %.6g pW, more than 10 %% from the recomputed %.6g pW (%+.1f %%)"
                            % (cell, when, value, reference, 100 * error))
    for state in own:
        if state not in seen:
            problems.append("%s: missing when-state %s" % (cell, state or NO_INPUTS))
    return problems, lines


def without_logic(cell, entries, figure, netlist):
    """Problems and report lines of a cell with no function, which has no state to recompute: its netlist must
    hold no device, and its Liberty no leakage figure but zero."""
    try:
        found = engine.devices(cell, netlist)
    except engine.CharacteriseError as error:
        raise LeakageError(str(error))
    problems = []
    if found:
        problems.append("%s: %s holds %s, but the cell has no function, so it has no leakage state to recompute"
                        % (cell, netlist, ", ".join(found)))
    if entries:
        problems.append("%s: %d leakage_power groups for a cell with no function" % (cell, len(entries)))
    if figure:
        problems.append("%s: cell_leakage_power %.6g pW for a cell with no device" % (cell, figure))
    if problems:
        return problems, []
    return [], ["%s: no function and no device, so no leakage state is recomputed" % cell]


def check_cell(cell, corner, entries, figure, netlist, folder):
    """(problems, report lines, entries compared) of one cell against its own DC run."""
    inputs = state_pins(cell)
    if not states(cell):
        problems, lines = without_logic(cell, entries, figure, netlist)
        return problems, lines, len(entries) + (figure is not None)
    if not inputs and figure is not None:
        entries = entries + [(None, figure)]
    own = recompute(cell, corner, netlist, folder)
    problems, lines = compare(cell, entries, own, inputs)
    return problems, lines, len(entries)


def greatest_state(entries, pin, level):
    """(when, value) of the greatest leakage entry among the states with pin at level."""
    chosen = None
    for when, value in entries:
        if when is None:
            continue
        assignment = logic.matching(when, sorted(logic.names(logic.parse(when)) | {pin}))
        if len(assignment) == 1 and assignment[0][pin] == level and (chosen is None or value > chosen[1]):
            chosen = (when, value)
    if chosen is None:
        raise LeakageError("no leakage entry with %s at %d" % (pin, level))
    return chosen


def recompute(cell, corner, netlist, folder):
    """Power from every source for each state, all states as copies in one DC run, in pW. A flip-flop's
    stored value is set by a nodeset on its storage nodes, and each copy's Q must hold it."""
    info = library.CELLS[cell]
    try:
        ports = engine.read_netlist(cell, netlist)
    except engine.CharacteriseError as error:
        raise LeakageError(str(error))
    lines = [f"{cell} leakage recompute at {corner.name}",
             f".lib {ngspice.models()}/cornerMOSlv.lib mos_{corner.process}",
             f".temp {corner.temp:g}", f".include {os.path.abspath(netlist)}"]
    if info.flop is not None:
        cases = sequential.states(cell)
    else:
        cases = [(state, None) for state in logic.assignments(library.signal_inputs(info))]
    sums, held = [], []
    for number, (state, stored) in enumerate(cases):
        prefix = f"s{number}_"
        try:
            if stored is None:
                volts = engine.port_volts(cell, ports, corner, state)
                lines += [f"v{prefix}{port} {prefix}{port} 0 {value:g}" for port, value in volts.items()]
                lines.append(f"x{number} " + " ".join(prefix + port for port in ports) + f" {cell}")
                name = logic.state_name(state)
            else:
                deck, volts = sequential.leakage_deck(cell, corner, netlist, ports, state, stored, prefix, f"x{number}")
                lines += deck
                name = sequential.state_name(state, stored)
                held.append((name, f"q{number}", f"let q{number} = v({prefix}{sequential.STATE_PIN})", stored))
        except engine.CharacteriseError as error:
            raise LeakageError(str(error))
        terms = " + ".join(f"{value:g}*i(v{prefix}{port})" for port, value in volts.items())
        sums.append((name, f"p{number}", f"let p{number} = -1e12*({terms})"))
    names = [name for _, name, _ in sums] + [name for _, name, _, _ in held]
    lines += [".control", "set noaskquit", "op"] + [let for _, _, let in sums] + [let for _, _, let, _ in held]
    lines += ["print " + " ".join(names), f'echo "{END_MARK}"', ".endc", ".end"]
    point = engine.Point(cell, corner.name, "leakage recompute", "all states")
    try:
        values = engine.run(folder, lines, names, point, END_MARK)
    except engine.CharacteriseError as error:
        raise LeakageError(str(error))
    for state, name, _, stored in held:
        if abs(values[name] - stored * corner.vdd) > 0.1 * corner.vdd:
            raise LeakageError("%s at %s: the DC point of %s holds Q at %.3g V" % (cell, corner.name, state, values[name]))
    return {state: values[name] for state, name, _ in sums}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("liberty")
    parser.add_argument("--corner", required=True, choices=engine.CORNERS)
    parser.add_argument("--netlist", default=engine.EXTRACTED, help="netlist path with {cell}")
    parser.add_argument("--work", default="build/leakage")
    args = parser.parse_args(argv)
    try:
        corner = engine.corners()[args.corner]
        entries, figures = read_liberty(args.liberty)
        problems, checked = [], 0
        for cell in library.CELLS:
            if cell not in entries:
                problems.append("%s: not in %s" % (cell, args.liberty))
                continue
            found, lines, count = check_cell(cell, corner, entries[cell], figures[cell],
                                             args.netlist.format(cell=cell), os.path.join(args.work, cell))
            for line in lines:
                print(line)
            problems += found
            checked += count
        for cell in entries:
            if cell not in library.CELLS:
                problems.append("%s: in %s but not a cell of flipcapture/library.py" % (cell, args.liberty))
    except (LeakageError, engine.CharacteriseError, logic.LogicError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    for problem in problems:
        print("FAIL", problem)
    print("leakage recompute of %s: %d entries, %d problems" % (args.liberty, checked, len(problems)))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
