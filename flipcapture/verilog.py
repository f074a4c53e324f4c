"""Verilog models of the cells: the Liberty function, with specify delays from the typ Liberty."""

import argparse
import os
import sys
import textwrap

from flipcapture import engine, libfile, liberty, library, logic, sequential
from flipcapture.engine import LOADS_PF, MIDDLE, SLEWS_NS

TYP_LIBERTY = "build/lib/flipcapture_typ_1p20V_25C.lib"


class VerilogError(Exception):
    pass


def expression(tree):
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "const":
        return "1'b1" if tree[1] else "1'b0"
    if kind == "not":
        return "~" + expression(tree[1])
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    return "(%s %s %s)" % (expression(tree[1]), symbol, expression(tree[2]))


def verilog_function(text):
    found = expression(logic.parse(text))
    return found[1:-1] if found.startswith("(") and found.endswith(")") else found


def read_cells(path):
    try:
        parsed = libfile.parse(path)
    except libfile.LibertyFileError as error:
        raise VerilogError(str(error))
    return {str(group.args[0]): group for group in parsed.get_groups("cell")}


def middle_value(group, name, where):
    """The table's value at the characteriser's middle slew and load, found by index value."""
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise VerilogError("%s: %d %s tables, not one" % (where, len(tables), name))
    table = tables[0]
    slew, load = SLEWS_NS[MIDDLE[0]], LOADS_PF[MIDDLE[1]]
    try:
        slews, loads, values = libfile.table_arrays(table)
    except libfile.LibertyFileError as error:
        raise VerilogError("%s: %s: %s" % (where, name, error))
    row = next((index for index, value in enumerate(slews) if abs(value - slew) < 1e-9), None)
    column = next((index for index, value in enumerate(loads) if abs(value - load) < 1e-12), None)
    if row is None or column is None:
        raise VerilogError("%s: %s has no value at slew %g ns and load %g pF" % (where, name, slew, load))
    return values[row][column]


def delays(cell_group, cell):
    """(related pin, output, rise ns, fall ns) for every arc, in the order of the Liberty; an arc of the function
    that the Liberty lacks fails, and so does one that it adds."""
    try:
        problems = liberty.arc_problems(cell, cell_group, tables=())
    except engine.CharacteriseError as error:
        raise VerilogError(str(error))
    if problems:
        raise VerilogError("%s: %s" % (cell, "; ".join(problems)))
    found = []
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            where = "%s %s->%s" % (cell, related, pin.args[0])
            found.append((related, str(pin.args[0]), middle_value(timing, "cell_rise", where),
                          middle_value(timing, "cell_fall", where)))
    return found


def constraint_middle(group, name, where):
    """A constraint table's value at the middle of its index, or of both indexes."""
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise VerilogError("%s: %d %s tables, not one" % (where, len(tables), name))
    try:
        index = [float(value) for value in tables[0].get_array("index_1")[0]]
        values = [[float(value) for value in row] for row in tables[0].get_array("values")]
    except Exception as error:
        raise VerilogError("%s: cannot read the %s table (%s)" % (where, name, error))
    middle = len(index) // 2
    if len(index) % 2 == 0 or len(values) not in (1, len(index)) or any(len(row) != len(index) for row in values):
        raise VerilogError("%s: the %s table has no middle point" % (where, name))
    return values[0][middle] if len(values) == 1 else values[middle][middle]


def flop_groups(cell_group, cell):
    """(related pin, pin, timing type) -> the one timing group, once the cell has every group of its flip-flop."""
    try:
        problems = liberty.flop_arc_problems(cell, cell_group)
    except engine.CharacteriseError as error:
        raise VerilogError(str(error))
    if problems:
        raise VerilogError("%s: %s" % (cell, "; ".join(problems)))
    found = {}
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            found[(str(timing["related_pin"]).strip('"'), str(pin.args[0]), str(timing["timing_type"]))] = timing
    return found


def flop_lines(cell, cell_group):
    """An always block for the ff group, and specify paths and timing checks from the Liberty."""
    flop = library.CELLS[cell].flop
    clock, next_state = flop.clocked_on, verilog_function(flop.next_state)
    clear, _ = sequential.clear_pin(cell)
    groups = flop_groups(cell_group, cell)
    # a next state of more than one pin is the path's data source in parentheses
    source = next_state if logic.parse(flop.next_state)[0] in ("name", "not") else "(%s)" % next_state
    lines = ["  reg IQ;", "  reg notifier;", "",
             "  always @(posedge %s or negedge %s)" % (clock, clear),
             "    if (!%s)" % clear, "      IQ <= 1'b0;", "    else", "      IQ <= %s;" % next_state, ""]
    for output, direct in sequential.outputs(cell):
        lines.append("  assign %s = %sIQ;" % (output, "" if direct else "~"))
    lines += ["", "  specify"]
    for output, direct in sequential.outputs(cell):
        where = "%s %s->%s" % (cell, clock, output)
        timing = groups[(clock, output, "rising_edge")]
        rise, fall = middle_value(timing, "cell_rise", where), middle_value(timing, "cell_fall", where)
        lines.append("    (posedge %s => (%s %s: %s)) = (%.3f, %.3f);"
                     % (clock, output, "+" if direct else "-", source, rise, fall))
    for output, direct in sequential.outputs(cell):
        where = "%s %s->%s" % (cell, clear, output)
        kind, table = ("clear", "cell_fall") if direct else ("preset", "cell_rise")
        delay = middle_value(groups[(clear, output, kind)], table, where)
        lines.append("    (negedge %s => (%s %s: 1'b%d)) = (%.3f, %.3f);" % (clear, output, "+" if direct else "-", 0 if direct else 1, delay, delay))
    for data in sequential.data_pins(cell):
        setup, hold = groups[(clock, data, "setup_rising")], groups[(clock, data, "hold_rising")]
        for edge, name in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            where = "%s %s %s" % (cell, data, edge)
            lines.append("    $setuphold(posedge %s, %s %s, %.3f, %.3f, notifier);"
                         % (clock, edge, data, constraint_middle(setup, name, where),
                            constraint_middle(hold, name, where)))
    where = "%s %s" % (cell, clear)
    lines.append("    $recrem(posedge %s, posedge %s, %.3f, %.3f, notifier);"
                 % (clear, clock, constraint_middle(groups[(clock, clear, "recovery_rising")], "rise_constraint", where),
                    constraint_middle(groups[(clock, clear, "removal_rising")], "rise_constraint", where)))
    pulse = groups[(clock, clock, "min_pulse_width")]
    lines.append("    $width(posedge %s, %.3f, 0, notifier);" % (clock, constraint_middle(pulse, "rise_constraint", clock)))
    lines.append("    $width(negedge %s, %.3f, 0, notifier);" % (clock, constraint_middle(pulse, "fall_constraint", clock)))
    pulse = groups[(clear, clear, "min_pulse_width")]
    lines.append("    $width(negedge %s, %.3f, 0, notifier);" % (clear, constraint_middle(pulse, "fall_constraint", clear)))
    lines += ["  endspecify"]
    return lines


def module_text(cell, cell_group, liberty_path):
    info = library.CELLS[cell]
    signals = [(pin, direction) for pin, (direction, use) in info.pins.items() if use == "SIGNAL"]
    supplies = [pin for pin, (_, use) in info.pins.items() if use in ("POWER", "GROUND")]
    supplies += library.analog_pins(info)
    lines = [
        "// Generated by flipcapture.verilog from %s (make verilog); not to be edited." % os.path.basename(liberty_path),
    ]
    lines += textwrap.wrap("%s: %s" % (cell, info.summary), 100, initial_indent="// ", subsequent_indent="// ")
    lines += [
        "`timescale 1ns / 1ps",
        "module %s (" % cell,
    ]
    ports = ["  %s %s" % (direction.lower(), pin) for pin, direction in signals]
    lines.append(",\n".join(ports))
    lines.append("`ifdef USE_POWER_PINS")
    lines.append("  ," if ports else "")
    lines.append(",\n".join("  inout %s" % pin for pin in supplies))
    lines += ["`endif", ");"]
    if not ports:
        lines = [line for line in lines if line != ""]
    if info.flop is not None:
        lines += flop_lines(cell, cell_group)
        lines += ["endmodule", ""]
        return "\n".join(lines)
    for output, function in info.function.items():
        lines.append("  assign %s = %s;" % (output, verilog_function(function)))
    arcs = delays(cell_group, cell)
    if arcs:
        lines += ["", "  specify"]
        for related, output, rise, fall in arcs:
            lines.append("    (%s => %s) = (%.3f, %.3f);" % (related, output, rise, fall))
        lines.append("  endspecify")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("liberty", nargs="?", default=TYP_LIBERTY)
    parser.add_argument("--cell", required=True)
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.cell not in library.CELLS:
            raise VerilogError("%s is not a cell of flipcapture/library.py" % args.cell)
        cells = read_cells(args.liberty)
        if args.cell not in cells:
            raise VerilogError("%s has no cell %s" % (args.liberty, args.cell))
        text = module_text(args.cell, cells[args.cell], args.liberty)
    except (VerilogError, logic.LogicError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as file:
        file.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
