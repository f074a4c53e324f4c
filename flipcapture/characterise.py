"""The characteriser: Liberty timing tables, pin capacitance and leakage from ngspice on the extracted netlists."""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from flipcapture import combinational, constraints, engine, liberty, library, logic, sequential
from flipcapture.engine import CORNERS, EXTRACTED, LEF, CharacteriseError


def constraint_tables(cell, corner, netlist, work, jobs):
    start = time.monotonic()
    tables, runs = constraints.constraint_tables(cell, corner, netlist, work, jobs)
    print("%s at %s: %d constraint runs in %.0f s" % (cell, corner.name, sum(constraints.counts(runs)),
                                                     time.monotonic() - start))
    return tables


def characterise(cell, corner, netlist, work, jobs, lef=LEF):
    if library.CELLS[cell].flop is not None:
        return sequential.characterise_flop(cell, corner, netlist, work, jobs, lef, constraint_tables)
    return combinational.characterise_cell(cell, corner, netlist, work, jobs, lef)


def characterise_all(corners, cells, work, jobs, netlists=EXTRACTED, lef=LEF):
    """{corner name: results in the cells' order}. Every cell at every corner is characterised at once, with
    the runs of all of them held to jobs at a time, so that no core waits on a cell's last runs."""
    engine.limit_runs(jobs)
    try:
        with ThreadPoolExecutor(max_workers=len(corners) * len(cells)) as pool:
            futures = {(corner.name, cell): pool.submit(characterise, cell, corner, netlists.format(cell=cell),
                                                        os.path.join(work, corner.name), jobs, lef)
                       for corner in corners for cell in cells}
            return {corner.name: [futures[(corner.name, cell)].result() for cell in cells] for corner in corners}
    finally:
        engine.limit_runs(None)


def write_library(corner, cells, out_folder, work, jobs, netlists=EXTRACTED, lef=LEF, results=None):
    if results is None:
        results = characterise_all([corner], cells, work, jobs, netlists, lef)[corner.name]
    text = liberty.liberty_text(corner, results)
    liberty.read_back(text, corner, cells)
    os.makedirs(out_folder, exist_ok=True)
    path = os.path.join(out_folder, corner.library_name + ".lib")
    # a failed run leaves the last complete file as it was
    partial = path + ".partial"
    with open(partial, "w") as file:
        file.write(text)
    os.replace(partial, path)
    return path, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: every corner")
    parser.add_argument("--cell", action="append", help="default: every cell of flipcapture/library.py, in its order")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--netlist", default=EXTRACTED, help="netlist path with {cell}")
    parser.add_argument("--jobs", type=int, default=engine.cores())
    args = parser.parse_args(argv)
    cells = args.cell or list(library.CELLS)
    try:
        unknown = [cell for cell in cells if cell not in library.CELLS]
        if unknown:
            raise CharacteriseError("not a cell of flipcapture/library.py: %s" % ", ".join(unknown))
        known = engine.corners()
        chosen = [known[name] for name in args.corner or CORNERS]
        results = characterise_all(chosen, cells, args.work, args.jobs, args.netlist)
        for corner in chosen:
            path, _ = write_library(corner, cells, args.out, args.work, args.jobs, args.netlist,
                                    results=results[corner.name])
            print("wrote", path)
    except (CharacteriseError, logic.LogicError, OSError) as error:
        print("error:", error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
