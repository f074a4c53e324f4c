"""VREF window of rx_dmc_sl_1: how far VREF can move from VDD/2 with every bench row still met."""

import argparse
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from flipcapture import ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "flipcapture.toml")
LIMITS = os.path.join(ROOT, "signoff", "flipcapture.limits.toml")
SCHEMATIC = os.path.join(ROOT, "cells", "rx_dmc_sl_1", "rx_dmc_sl_1.spice")
PREFIX = "rx_dmc_"
OWN_BENCH = "rx_dmc_vref"
STEP_MV = 10

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILED_MEASURE = re.compile(r"^\s*meas\s+\w+\s+(\w+)\b.*failed!\s*$", re.IGNORECASE)
# what ngspice prints after a measure fails and the lines that use it find nothing
AFTER_FAILED_MEASURE = (
    re.compile(r"^Error: measure\s"),
    re.compile(r'^Error: RHS ".*" invalid'),
)
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b|fatal|Timestep too small|singular matrix", re.IGNORECASE)


class BenchError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float | None = None
    high: float | None = None

    def misses(self, value):
        if self.low is not None and value < self.low:
            return True
        return self.high is not None and value > self.high


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    failed_measures: list = field(default_factory=list)


# rows and benches

def matches_temp(at, temp):
    if temp is None or "temp" not in at:
        return True
    temps = at["temp"] if isinstance(at["temp"], list) else [at["temp"]]
    return any(abs(float(t) - temp) < 1e-9 for t in temps)


def select_rows(limits, config, corner, temp):
    """Rows of this corner and temperature whose bench is a deck that the configuration lists."""
    decks = {b["name"]: b["deck"] for b in config.get("bench", []) if "deck" in b}
    rows, left_out = [], []
    for spec in limits.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if not bench.startswith(PREFIX) or bench == OWN_BENCH:
            continue
        if corner not in spec.get("corners", [corner]) or not matches_temp(spec.get("at", {}), temp):
            continue
        if bench not in decks:
            left_out.append(spec["name"])
            continue
        rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max")))
    if not rows:
        raise BenchError(f"no {PREFIX} row with a deck applies at {corner}, {temp} C")
    return rows, left_out, decks


def find_corner(limits, name):
    for corner in limits.get("corner", []):
        if corner["name"] == name:
            return corner
    raise BenchError(f"corner {name} is not in the limits file")


# ngspice output

def parse_output(text, bench, finished=True):
    """Figures printed as 'name = number'; a failed measure leaves its figures out."""
    result = Result()
    lines = text.splitlines()
    for line in lines:
        found = FAILED_MEASURE.match(line)
        if found:
            result.failed_measures.append(found.group(1))
    errors = []
    for line in lines:
        if FAILED_MEASURE.match(line):
            continue
        if result.failed_measures and any(p.match(line) for p in AFTER_FAILED_MEASURE):
            continue
        if ERROR_LINE.search(line):
            errors.append(line.strip())
    if errors:
        raise BenchError(f"{bench}: ngspice error: {errors[0]}")
    if finished and not any(line.strip() == f"{bench} finished" for line in lines):
        raise BenchError(f"{bench}: the output stops before the bench's last line")
    for line in lines:
        found = FIGURE_LINE.match(line)
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            raise BenchError(f"{bench}: cannot read {line.strip()!r}")
        result.figures.setdefault(found.group(1), []).append(value)
    return result


def judge(rows, results):
    """The rows that miss, each with the value or the reason."""
    misses = []
    for row in rows:
        result = results[row.bench]
        # A failed measure may have left one edge of a figure out, so every row of its bench misses.
        if result.failed_measures:
            misses.append((row.name, "no crossing (" + ", ".join(result.failed_measures) + ")"))
            continue
        values = result.figures.get(row.figure)
        if not values:
            raise BenchError(f"{row.bench}: {row.figure} was not printed")
        bad = [v for v in values if row.misses(v)]
        if bad:
            worst = max(bad) if row.high is not None and max(bad) > row.high else min(bad)
            misses.append((row.name, f"{worst:.4g}"))
    return misses


# the window

def reach(held, direction, steps):
    """Greatest step count in one direction over which every step from VDD/2 holds."""
    count = 0
    for step in range(1, steps + 1):
        if not held.get(direction * step, False):
            break
        count = step
    return count


def slower_end(low, high):
    """The window edge with the longer delay, as (dvref in mV, delay)."""
    return low if low[1] >= high[1] else high


# runs

def header_lines(process, vdd, temp):
    return [
        f".lib {ngspice.models()}/cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]


def run_deck(bench, deck, dvref_mv, folder, head, netlist):
    os.makedirs(folder, exist_ok=True)
    with open(deck) as source:
        body = source.read().splitlines()[1:]
    text = [f"{bench} at dvref {dvref_mv} mV"] + head + [f".include {netlist}", f".param dvref={dvref_mv / 1000:.4f}"] + body
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as out:
        out.write("\n".join(text) + "\n")
    status, log = ngspice.run(folder, "run.sp")
    with open(os.path.join(folder, "run.log"), "w") as out:
        out.write(log)
    if status != 0:
        raise BenchError(f"{bench} at dvref {dvref_mv} mV: ngspice exited with {status}")
    return parse_output(log, bench)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", SCHEMATIC))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--steps", type=int, default=15, help="10 mV steps searched each way")
    args = parser.parse_args(argv)

    try:
        if not args.corner or not args.out:
            raise BenchError("needs --corner and --out, or signoff's SIGNOFF_CORNER and SIGNOFF_DIR")
        with open(LIMITS, "rb") as file:
            limits = tomllib.load(file)
        with open(CONFIG, "rb") as file:
            config = tomllib.load(file)
        corner = find_corner(limits, args.corner)
        temp = args.temp if args.temp is not None else float(corner["temp"])
        rows, left_out, decks = select_rows(limits, config, args.corner, temp)
        if os.environ.get("SIGNOFF_HEADER"):
            head = [f".include {os.environ['SIGNOFF_HEADER']}"]
        else:
            head = header_lines(corner["process"], corner["vdd"], temp)
        netlist = os.path.abspath(args.netlist)
        benches = sorted({row.bench for row in rows})

        def one_step(dvref_mv):
            with ThreadPoolExecutor(len(benches)) as pool:
                futures = {b: pool.submit(run_deck, b, os.path.join(ROOT, decks[b]), dvref_mv,
                                          os.path.join(args.out, f"dvref_{dvref_mv}", b), head, netlist)
                           for b in benches}
                results = {b: f.result() for b, f in futures.items()}
            return judge(rows, results), results

        outcome = {0: one_step(0)}
        if outcome[0][0]:
            raise BenchError(f"{args.corner}, {temp} C: a row misses at VDD/2: "
                             + ", ".join(f"{n} = {v}" for n, v in outcome[0][0]))

        def search(direction):
            found = {}
            for step in range(1, args.steps + 1):
                found[direction * step] = one_step(direction * step * STEP_MV)
                if found[direction * step][0]:
                    break
            return found

        with ThreadPoolExecutor(2) as pool:
            for found in pool.map(search, (-1, 1)):
                outcome.update(found)
        held = {step: not misses for step, (misses, _) in outcome.items()}
    except (BenchError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"{OWN_BENCH}: {error}", file=sys.stderr)
        return 1

    for step in sorted(outcome):
        misses = outcome[step][0]
        state = "holds" if not misses else "misses " + ", ".join(f"{n} = {v}" for n, v in misses)
        print(f"# dvref {step * STEP_MV:+d} mV: {state}")
    if left_out:
        print("# rows with no deck, not searched: " + ", ".join(left_out))
    print(f"# the search stops {args.steps * STEP_MV} mV either side of VDD/2")

    low, high = reach(held, -1, args.steps), reach(held, 1, args.steps)
    edge_delay = {}
    for step in (-low, high):
        figures = outcome[step][1]["rx_dmc_delay"].figures if "rx_dmc_delay" in benches else {}
        values = figures.get("delay50_offset_ns", [])
        edge_delay[step] = max(values) if values else float("nan")
    if any(value != value for value in edge_delay.values()):
        print(f"{OWN_BENCH}: no offset-loaded delay at a window edge", file=sys.stderr)
        return 1
    end = slower_end((-low * STEP_MV, edge_delay[-low]), (high * STEP_MV, edge_delay[high]))
    vdd = float(os.environ.get("SIGNOFF_VDD") or corner["vdd"])
    print(f"half_range_mv = {min(low, high) * STEP_MV}")
    print(f"vref_low_v = {vdd / 2 - low * STEP_MV / 1000:.3f}")
    print(f"vref_high_v = {vdd / 2 + high * STEP_MV / 1000:.3f}")
    print(f"slower_end_dvref_mv = {end[0]}")
    print(f"slower_end_delay50_offset_ns = {end[1]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
