"""Liberty tables between their points: ngspice at the midpoints against the table's bilinear interpolation."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

from flipcapture import combinational, engine, libfile, liberty, library, sequential

# signoff's arcs check holds a table to ngspice within 5 % or 2 ps, whichever is looser
RELATIVE = 0.05
ABSOLUTE_NS = 0.002


class BetweenError(Exception):
    pass


def midpoints(index):
    return [(low + high) / 2.0 for low, high in zip(index[:-1], index[1:])]


def interpolate(slews, loads, values, slew, load):
    """Bilinear interpolation inside the table, as a timer reads it."""
    slews, loads, values = numpy.asarray(slews), numpy.asarray(loads), numpy.asarray(values)
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise BetweenError("slew %g ns and load %g pF lie outside the table" % (slew, load))
    row = min(int(numpy.searchsorted(slews, slew, side="right")) - 1, len(slews) - 2)
    column = min(int(numpy.searchsorted(loads, load, side="right")) - 1, len(loads) - 2)
    along_slew = (slew - slews[row]) / (slews[row + 1] - slews[row])
    along_load = (load - loads[column]) / (loads[column + 1] - loads[column])
    low = values[row][column] * (1 - along_load) + values[row][column + 1] * along_load
    high = values[row + 1][column] * (1 - along_load) + values[row + 1][column + 1] * along_load
    return float(low * (1 - along_slew) + high * along_slew)


def misses(table, measured):
    """True where the table misses ngspice by more than 5 % and more than 2 ps."""
    error = abs(table - measured)
    return error > RELATIVE * abs(measured) and error > ABSOLUTE_NS


def worst(errors):
    """(relative error, where) of greatest magnitude."""
    if not errors:
        raise BetweenError("no point to compare")
    chosen = errors[0]
    for error in errors[1:]:
        if abs(error[0]) > abs(chosen[0]):
            chosen = error
    return chosen


def read_tables(path):
    """cell -> its parsed group, and (cell, related pin, output, table name) -> (slews, loads, values), from a Liberty file."""
    try:
        parsed = libfile.parse(path)
    except libfile.LibertyFileError as error:
        raise BetweenError(str(error))
    cells, tables = {}, {}
    for cell in parsed.get_groups("cell"):
        cells[str(cell.args[0])] = cell
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for group in timing.get_groups(name):
                        key = (str(cell.args[0]), related, str(pin.args[0]), name)
                        try:
                            tables[key] = libfile.table_arrays(group)
                        except libfile.LibertyFileError as error:
                            raise BetweenError("%s: %s %s->%s %s: %s" % (path, key[0], related, key[2], name, error))
    return cells, tables


def arcs_to_compare(cell, cells, path):
    """The cell's arcs, once the Liberty holds the cell with every arc of its function and no other."""
    if cell not in cells:
        raise BetweenError("%s has no cell %s" % (path, cell))
    problems = liberty.arc_problems(cell, cells[cell])
    if problems:
        raise BetweenError("%s in %s: %s" % (cell, path, "; ".join(problems)))
    if library.CELLS[cell].flop is not None:
        return sequential.timing_cases(cell)
    return combinational.arcs(cell)


def flop_tasks(cell, corner, tables, netlist, ports, work):
    """Runs at every midpoint of a flip-flop's arcs, keyed as compare() keys them."""
    tasks = []
    for number, (timed, rising, side, stored, output, _, _) in enumerate(sequential.timing_cases(cell)):
        # the clock's rising edge moves an output either way, so the key holds the output's edge
        edge = sequential.output_edge(cell, timed, side, output)
        slews, loads, _ = tables[(cell, timed, output, "cell_" + edge)]
        for slew in midpoints(slews):
            folder = os.path.join(work, cell, f"arc{number}_{slew:g}")
            tasks.append(((timed, output, edge, slew, number), sequential.timing_job,
                          (cell, corner, netlist, ports, timed, rising, side, stored, output, slew, midpoints(loads),
                           folder, False)))
    return tasks


def compare(cell, corner, tables, netlist, work, jobs):
    ports = engine.read_netlist(cell, netlist)
    if library.CELLS[cell].flop is not None:
        tasks = flop_tasks(cell, corner, tables, netlist, ports, work)
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [(key, pool.submit(function, *arguments)) for key, function, arguments in tasks]
            measured = [(key, future.result()) for key, future in futures]
        return rows_of(cell, corner, tables, measured)
    tasks = []
    for pin, output, _, sides in combinational.arcs(cell):
        slews, loads, _ = tables[(cell, pin, output, "cell_rise")]
        for rising in (True, False):
            for number, side in enumerate(sides):
                for slew in midpoints(slews):
                    folder = os.path.join(work, cell, f"{pin}_{output}_{int(rising)}_{number}_{slew:g}")
                    tasks.append(((pin, output, rising, slew, number),
                                  (cell, corner, netlist, ports, pin, output, side, rising, slew, midpoints(loads), folder,
                                   False)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(key, pool.submit(combinational.timing_job, *arguments)) for key, arguments in tasks]
        measured = [(key, future.result()) for key, future in futures]
    return rows_of(cell, corner, tables, measured)


def rows_of(cell, corner, tables, measured):
    """Table against ngspice at each midpoint, the slowest side state taken as the characteriser takes it."""
    slowest = {}
    for (pin, output, rising, slew, number), result in measured:
        key = (pin, output, rising, slew)
        for index, delay in enumerate(result["delay"]):
            point = key + (index,)
            if point not in slowest or delay > slowest[point][0]:
                slowest[point] = (delay, result["transition"][index], result["output_rises"])

    rows = []
    for (pin, output, rising, slew, index), (delay, transition, output_rises) in sorted(slowest.items()):
        edge = "rise" if output_rises else "fall"
        slews, loads, _ = tables[(cell, pin, output, "cell_" + edge)]
        load = midpoints(loads)[index]
        for name, value in (("cell_" + edge, delay), (edge + "_transition", transition)):
            table = interpolate(*tables[(cell, pin, output, name)], slew, load)
            rows.append((cell, corner.name, f"{pin}->{output}", name, slew, load, table, value,
                         (table - value) / value, misses(table, value)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=engine.CORNERS)
    parser.add_argument("--lib", default="lib/{library}.lib")
    parser.add_argument("--netlist", default=engine.EXTRACTED)
    parser.add_argument("--work", default="build/between")
    parser.add_argument("--jobs", type=int, default=engine.cores())
    parser.add_argument("-o", "--out", default="build/between/between.csv")
    args = parser.parse_args(argv)
    rows = []
    try:
        known = engine.corners()
        for name in args.corner or engine.CORNERS:
            corner = known[name]
            path = args.lib.format(library=corner.library_name)
            cells, tables = read_tables(path)
            strangers = [cell for cell in cells if cell not in library.CELLS]
            if strangers:
                raise BetweenError("%s holds %s, which flipcapture/library.py does not list" % (path, ", ".join(strangers)))
            for cell in library.CELLS:
                if not arcs_to_compare(cell, cells, path):
                    print("%s at %s: its function gives no arc, so there is no midpoint to compare" % (cell, name))
                    continue
                rows += compare(cell, corner, tables, args.netlist.format(cell=cell),
                                os.path.join(args.work, name), args.jobs)
        if not rows:
            raise BetweenError("no midpoint was compared")
    except (BetweenError, engine.CharacteriseError, KeyError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as file:
        file.write("cell,corner,arc,table,slew_ns,load_pf,table_ns,ngspice_ns,error,misses\n")
        for row in rows:
            file.write("%s,%s,%s,%s,%.6g,%.6g,%.6g,%.6g,%.4f,%s\n" % row)
    groups = {}
    for row in rows:
        groups.setdefault(row[:4], []).append((row[8], row))
    failed = 0
    for key, errors in groups.items():
        error, row = worst(errors)
        count = sum(1 for _, each in errors if each[9])
        failed += count
        print("%s %s %s %s: worst %+.1f %% at slew %g ns, load %g pF (%.4g against %.4g ns); %d of %d points miss"
              % (*key, 100 * error, row[4], row[5], row[6], row[7], count, len(errors)))
    print("%d of %d midpoints miss by more than 5 %% and 2 ps" % (failed, len(rows)))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
