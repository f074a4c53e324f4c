"""Step check: the characteriser's run settings against a 0.5 ps cap over the measured edges."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

from flipcapture import combinational, constraints, engine, library, logic, sequential
from flipcapture.engine import LOADS_PF, SLEWS_NS, CharacteriseError

CELLS = ("inv_1", "inv_4", "buf_2", "rx_dmc_sl_1", "dfrbp_1")
CORNER = "typ"
# the four corners of a delay table, as (slew index, load index)
TABLE_CORNERS = ((0, 0), (0, len(LOADS_PF) - 1), (len(SLEWS_NS) - 1, 0), (len(SLEWS_NS) - 1, len(LOADS_PF) - 1))
MIDDLE_SLEW = constraints.CONSTRAINT_SLEWS_NS[1]
SLEEP_SPLIT_NS = 20.0

# bounds: a delay or slew within 1 % or 0.5 ps, whichever is greater, a constraint within 1 ps and an energy
# within 2 %
DELAY_SHARE = 0.01
DELAY_NS = 0.0005
CONSTRAINT_NS = 0.001
ENERGY_SHARE = 0.02
# the reference search closes to this, and starts this far either side of the engine's value
REFERENCE_TOLERANCE_NS = 0.0001
REFERENCE_HALF_WIDTH_NS = 0.004


class StepCheckError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    kind: str        # delay, transition, constraint or energy
    name: str
    value: float     # ns or fJ, with the engine's settings
    reference: float
    # an energy whose bound is taken against this figure and not against the reference, for a tail that
    # is a small part of its event
    whole: float = None

    @property
    def difference(self):
        return self.value - self.reference

    @property
    def bound(self):
        if self.kind in ("delay", "transition"):
            return max(DELAY_SHARE * abs(self.reference), DELAY_NS)
        if self.kind == "constraint":
            return CONSTRAINT_NS
        if self.kind == "energy":
            return ENERGY_SHARE * abs(self.reference if self.whole is None else self.whole)
        raise StepCheckError("no bound for a figure of kind %s" % self.kind)

    @property
    def passed(self):
        for number in (self.value, self.reference):
            if not isinstance(number, (int, float)) or not math.isfinite(number):
                return False
        return abs(self.difference) <= self.bound


def compare(kind, name, value, reference, whole=None):
    return Comparison(kind, name, value, reference, whole)


def worst(comparisons):
    """kind -> the comparison with the greatest difference against its bound; the first wins a tie."""
    found = {}
    for comparison in comparisons:
        best = found.get(comparison.kind)
        if best is None or abs(comparison.difference) / comparison.bound > abs(best.difference) / best.bound:
            found[comparison.kind] = comparison
    return found


def unit(kind):
    return "fJ" if kind == "energy" else "ps"


def scale(kind):
    return 1.0 if kind == "energy" else 1e3


def report(comparisons):
    lines = ["%-11s %-64s %12s %12s %10s %10s  %s" % ("kind", "figure", "engine", "reference", "difference",
                                                       "bound", "outcome")]
    for item in comparisons:
        factor = scale(item.kind)
        lines.append("%-11s %-64s %12.4f %12.4f %10.4f %10.4f  %s %s"
                     % (item.kind, item.name, item.value * factor, item.reference * factor,
                        item.difference * factor, item.bound * factor, unit(item.kind),
                        "pass" if item.passed else "FAIL"))
    lines.append("")
    for kind, item in sorted(worst(comparisons).items()):
        factor = scale(item.kind)
        lines.append("largest %s difference: %.4f %s (%s), %.2f of its bound"
                     % (kind, item.difference * factor, unit(kind), item.name, abs(item.difference) / item.bound))
    return "\n".join(lines)


# Runs

def combinational_cases(cell):
    """(pin, output, side, rising) of each arc edge, at the first side state that the function gives."""
    found = []
    for pin, output, _, sides in combinational.arcs(cell):
        for rising in (True, False):
            found.append((pin, output, sides[0], rising))
    return found


def combinational_comparisons(cell, corner, netlist, work, pool):
    """Delays and transitions at the table's four corners, and the rise and fall energy pair at the fastest
    slew and lightest load, of every arc edge; for a pin whose events run long, its passive SLEEP edges
    split at SLEEP_SPLIT_NS instead."""
    ports = engine.read_netlist(cell, netlist)
    loads = (LOADS_PF[0], LOADS_PF[-1])
    runs = {}
    for pin, output, side, rising in combinational_cases(cell):
        long = combinational.energy_window(cell, pin, corner) is not None
        for slew_index in (0, len(SLEWS_NS) - 1):
            for name, settings in (("engine", engine.SETTINGS), ("reference", engine.REFERENCE)):
                folder = os.path.join(work, cell, engine.folder_name(
                    f"{pin}_{output}_{'rise' if rising else 'fall'}_{slew_index}_{name}"))
                runs[(pin, output, rising, slew_index, name)] = pool.submit(
                    combinational.timing_job, cell, corner, netlist, ports, pin, output, side, rising,
                    SLEWS_NS[slew_index], loads, folder, not long and slew_index == 0, settings)
    sleep_runs = {}
    for pin, side in combinational.passive_cases(cell):
        window = combinational.energy_window(cell, pin, corner)
        if window is None:
            continue
        coarse = replace(engine.SETTINGS, grid_ns=None, cap_ns=window * engine.LONG_SHARE)
        for rising in (True, False):
            for name, settings in (("engine", engine.SETTINGS), ("reference", engine.REFERENCE), ("coarse", coarse)):
                folder = os.path.join(work, cell, f"sleep_{pin}_{'rise' if rising else 'fall'}_{name}")
                sleep_runs[(pin, rising, name)] = pool.submit(
                    combinational.passive_job, cell, corner, netlist, ports, pin, side, rising, SLEWS_NS[0],
                    folder, settings, SLEEP_SPLIT_NS)

    found = []
    for pin, output, side, rising in combinational_cases(cell):
        edge = "rise" if rising else "fall"
        for slew_index in (0, len(SLEWS_NS) - 1):
            engine_run = runs[(pin, output, rising, slew_index, "engine")].result()
            reference_run = runs[(pin, output, rising, slew_index, "reference")].result()
            for load_index, load in enumerate(loads):
                where = "%s %s->%s, %s %s, %g ns, %g pF" % (cell, pin, output, pin, edge, SLEWS_NS[slew_index], load)
                found.append(compare("delay", where, engine_run["delay"][load_index],
                                     reference_run["delay"][load_index]))
                found.append(compare("transition", where, engine_run["transition"][load_index],
                                     reference_run["transition"][load_index]))
    for pin, output, side, rising in combinational_cases(cell):
        if not rising or combinational.energy_window(cell, pin, corner) is not None:
            continue
        pair = {}
        for name in ("engine", "reference"):
            up = runs[(pin, output, True, 0, name)].result()["energy"][0]
            down = runs[(pin, output, False, 0, name)].result()["energy"][0]
            pair[name] = up + down
        found.append(compare("energy", "%s %s->%s pair, %g ns, %g pF" % (cell, pin, output, SLEWS_NS[0], loads[0]),
                             pair["engine"], pair["reference"]))
    for (pin, rising, name), future in sleep_runs.items():
        if name != "engine":
            continue
        edge = "rise" if rising else "fall"
        first, tail = future.result()
        fine, _ = sleep_runs[(pin, rising, "reference")].result()
        _, coarse_tail = sleep_runs[(pin, rising, "coarse")].result()
        found.append(compare("energy", "%s %s %s, first %g ns against the fine reference" % (cell, pin, edge,
                                                                                           SLEEP_SPLIT_NS),
                             first, fine))
        found.append(compare("energy", "%s %s %s, after %g ns against a coarse long run, bound on the edge"
                             % (cell, pin, edge, SLEEP_SPLIT_NS), tail, coarse_tail, fine + coarse_tail))
    return found


def flop_cases(cell):
    """The first case of each (timed pin, output, output edge) among the flip-flop's timing cases."""
    found, seen = [], set()
    for case in sequential.timing_cases(cell):
        timed, _, side, _, output, _, _ = case
        key = (timed, output, sequential.output_edge(cell, timed, side, output))
        if key not in seen:
            seen.add(key)
            found.append((key, case))
    return found


def flop_comparisons(cell, corner, netlist, work, pool):
    """Every arc's delays and transitions at the table's four corners with its energy pair at the fastest slew
    and lightest load, every passive table at the fastest slew and every constraint measure at its middle
    point."""
    ports = engine.read_netlist(cell, netlist)
    loads = (LOADS_PF[0], LOADS_PF[-1])
    runs, passive_runs, constraint_runs = {}, {}, {}
    for key, case in flop_cases(cell):
        timed, rising, side, stored, output, _, _ = case
        for slew_index in (0, len(SLEWS_NS) - 1):
            for name, settings in (("engine", engine.SETTINGS), ("reference", engine.REFERENCE)):
                folder = os.path.join(work, cell, engine.folder_name("_".join(key) + f"_{slew_index}_{name}"))
                runs[(key, slew_index, name)] = pool.submit(
                    sequential.timing_job, cell, corner, netlist, ports, timed, rising, side, stored, output,
                    SLEWS_NS[slew_index], loads, folder, slew_index == 0, settings)
    for number, (pin, side, stored) in enumerate(sequential.passive_cases(cell)):
        for rising in (True, False):
            for name, settings in (("engine", engine.SETTINGS), ("reference", engine.REFERENCE)):
                folder = os.path.join(work, cell, f"passive{number}_{'rise' if rising else 'fall'}_{name}")
                passive_runs[(number, rising, name)] = pool.submit(
                    sequential.passive_job, cell, corner, netlist, ports, pin, rising, side, stored, SLEWS_NS[0],
                    folder, settings)
    measures = []
    for table in constraints.tables(cell):
        if table.pin not in ("CLK", "RESET_B", sequential.plain_data(cell)[0]):
            continue
        for variant, measure in enumerate(table.measures):
            name = f"{table.group} {table.pin} {table.constraint} {measure.edge}"
            folder = os.path.join(work, cell, engine.folder_name(
                f"{table.group}_{table.pin}_{table.constraint}_{variant}"))
            measures.append(name)
            constraint_runs[name] = pool.submit(constraint_pair, cell, corner, netlist, ports, table, measure, folder)

    found = []
    for key, case in flop_cases(cell):
        for slew_index in (0, len(SLEWS_NS) - 1):
            engine_run = runs[(key, slew_index, "engine")].result()
            reference_run = runs[(key, slew_index, "reference")].result()
            for load_index, load in enumerate(loads):
                where = "%s %s->%s %s, %g ns, %g pF" % (cell, key[0], key[1], key[2], SLEWS_NS[slew_index], load)
                found.append(compare("delay", where, engine_run["delay"][load_index],
                                     reference_run["delay"][load_index]))
                found.append(compare("transition", where, engine_run["transition"][load_index],
                                     reference_run["transition"][load_index]))
    arcs = {}
    for key, case in flop_cases(cell):
        arcs.setdefault(key[:2], []).append(key)
    for (timed, output), keys in arcs.items():
        pair = {name: sum(runs[(key, 0, name)].result()["energy"][0] for key in keys)
                for name in ("engine", "reference")}
        found.append(compare("energy", "%s %s->%s %s, %g ns, %g pF" % (cell, timed, output,
                                                                      " and ".join(key[2] for key in keys),
                                                                      SLEWS_NS[0], loads[0]),
                             pair["engine"], pair["reference"]))
    for number, (pin, side, stored) in enumerate(sequential.passive_cases(cell)):
        pair = {name: passive_runs[(number, True, name)].result() + passive_runs[(number, False, name)].result()
                for name in ("engine", "reference")}
        when = sequential.passive_when(cell, pin, side, stored)
        found.append(compare("energy", "%s %s passive pair when %s, %g ns" % (cell, pin, when, SLEWS_NS[0]),
                             pair["engine"], pair["reference"]))
    for name in measures:
        value, reference = constraint_runs[name].result()
        found.append(compare("constraint", "%s %s, %g ns" % (cell, name, MIDDLE_SLEW), value, reference))
    return found


def constraint_pair(cell, corner, netlist, ports, table, measure, folder):
    """(engine's value, reference value) in ns at the table's middle point. The reference search starts from
    the engine's value and closes to REFERENCE_TOLERANCE_NS."""
    pulse_width = table.group == "min_pulse_width"
    clock_slew = None if pulse_width else MIDDLE_SLEW
    point = constraints.ConstraintPoint(cell, corner.name, table.group, measure.edge, clock_slew, MIDDLE_SLEW,
                                        table.pin)
    values = {}
    for name, settings in (("engine", engine.SETTINGS), ("reference", engine.REFERENCE)):
        run_folder = os.path.join(folder, name)
        base = None
        if measure.kind != "removal":
            base = constraints.reference(cell, corner, netlist, ports, measure, clock_slew, MIDDLE_SLEW, run_folder,
                                         point, settings)
        if name == "engine":
            values[name], _ = constraints.find_point(cell, corner, netlist, ports, measure, clock_slew, MIDDLE_SLEW,
                                                     constraints.START_NS[measure.kind], run_folder, point, base,
                                                     settings)
        else:
            values[name], _ = constraints.find_point(cell, corner, netlist, ports, measure, clock_slew, MIDDLE_SLEW,
                                                     values["engine"], run_folder, point, base, settings,
                                                     REFERENCE_HALF_WIDTH_NS, REFERENCE_TOLERANCE_NS)
    return values["engine"], values["reference"]


def check(cells, corner, work, jobs, netlists=engine.EXTRACTED):
    unknown = [cell for cell in cells if cell not in library.CELLS]
    if unknown:
        raise StepCheckError("not a cell of flipcapture/library.py: %s" % ", ".join(unknown))
    comparisons = []
    # each cell's runs go into one pool from a thread of its own, so that every cell's runs are queued at once
    with ThreadPoolExecutor(max_workers=jobs) as pool, ThreadPoolExecutor(max_workers=len(cells)) as cell_pool:
        futures = []
        for cell in cells:
            collect = flop_comparisons if library.CELLS[cell].flop is not None else combinational_comparisons
            futures.append(cell_pool.submit(collect, cell, corner, netlists.format(cell=cell),
                                            os.path.join(work, corner.name), pool))
        for future in futures:
            comparisons += future.result()
    if not comparisons:
        raise StepCheckError("no figure was compared")
    return comparisons


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", action="append", help="default: %s" % ", ".join(CELLS))
    parser.add_argument("--corner", default=CORNER, choices=engine.CORNERS)
    parser.add_argument("--work", default="build/step_check")
    parser.add_argument("-o", "--output", help="the report, also printed")
    parser.add_argument("--jobs", type=int, default=engine.cores())
    args = parser.parse_args(argv)
    try:
        corner = engine.corners()[args.corner]
        comparisons = check(args.cell or list(CELLS), corner, args.work, args.jobs)
    except (StepCheckError, CharacteriseError, logic.LogicError, OSError) as error:
        print("error:", error, file=sys.stderr)
        return 1
    text = report(comparisons)
    print(text)
    if args.output:
        os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
        with open(args.output, "w") as file:
            file.write(text + "\n")
    failed = [item for item in comparisons if not item.passed]
    if failed:
        print("step check: %d of %d figures outside their bounds" % (len(failed), len(comparisons)), file=sys.stderr)
        return 1
    print("step check: %d figures within their bounds" % len(comparisons))
    return 0


if __name__ == "__main__":
    sys.exit(main())
