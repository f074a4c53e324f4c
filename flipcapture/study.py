"""Sizing and floorplan study of rx_dmc_sl_1: every deck row of the receiver on one candidate netlist.

A candidate is an extracted netlist, either as `signoff extract` wrote it for a drawn floorplan or a
copy of one with some devices' widths scaled (wiring and junction areas kept as drawn). Each of the
receiver's deck benches runs at every condition of its rows: typ, slow at 125 C and -40 C, and hot
fast, each with VREF at VDD/2 - 0.1 V, VDD/2 and VDD/2 + 0.1 V. The worst value of each row at each
condition goes to figures.csv in the candidate's folder, with the nominal trip point (rx_dmc_dc's
offset_mv) and N2's wiring capacitance.
"""

import argparse
import csv
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from flipcapture import offset_split, spice, vref_window

ROOT = vref_window.ROOT
CELL = "rx_dmc_sl_1"
# (corner, temperature): the conditions of the receiver's rows
CONDITIONS = (("typ", 25.0), ("slow", 125.0), ("slow", -40.0), ("hotfast", 125.0))
DVREF_MV = (-100, 0, 100)
TRIP = ("rx_dmc_dc", "offset_mv")
FIELDS = ["candidate", "corner", "temp", "dvref_mv", "row", "value", "limit", "status"]


class StudyError(Exception):
    pass


def parse_roles(text, what, allowed, bounds):
    """'QCS=1.5,Q1L=1.5' as {role: number}; every role must be one of the offset split's."""
    numbers = {}
    for part in filter(None, (p.strip() for p in (text or "").split(","))):
        role, _, value = part.partition("=")
        if role not in offset_split.ROLES:
            raise StudyError("unknown device role %r (known: %s)" % (role, ", ".join(offset_split.ROLES)))
        try:
            numbers[role] = float(value)
        except ValueError:
            raise StudyError("cannot read the %s of %s in %r" % (what, role, part))
        if not allowed(numbers[role]):
            raise StudyError("the %s of %s must %s, not %s" % (what, role, bounds, value))
    return numbers


def parse_scales(text):
    """Width factors, as 'QCS=1.5,Q1L=1.5'."""
    return parse_roles(text, "factor", lambda factor: factor > 0, "be positive")


def parse_lengths(text):
    """Lengths in um, as 'QCS=0.17'."""
    return parse_roles(text, "length", lambda length: 0.13 <= length <= 10, "lie between the kit's 0.13 um and 10 um")


def wiring_ff(text, net="n2", cell=CELL):
    """Sum of the capacitors on one net of the cell's extracted subcircuit, in fF."""
    try:
        _, body = spice.subcircuit(text, cell)
    except spice.SpiceError as error:
        raise StudyError(str(error))
    total, count = 0.0, 0
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise StudyError("capacitor line %r has no value" % line)
        if net in (offset_split.net_base(words[1]), offset_split.net_base(words[2])):
            try:
                total += offset_split.offset_budget.spice_value(words[3])
            except ValueError:
                raise StudyError("cannot read the value of capacitor line %r" % line)
            count += 1
    if count == 0:
        raise StudyError("%s has no capacitor on %s; a netlist without wiring is no extracted candidate" % (cell, net))
    return total * 1e15


def worst(row, values):
    """The value of a row's figure that is worst against its limit: the greatest for a max, the least for a min."""
    if not values:
        raise StudyError("%s: %s was not printed" % (row.name, row.figure))
    if row.high is not None and row.low is not None:
        raise StudyError("%s has both a min and a max" % row.name)
    return max(values) if row.high is not None else min(values)


def judge_rows(rows, results):
    """One (row, value, limit, status) for each row; a failed measure is a miss with no value."""
    judged = []
    for row in rows:
        result = results[row.bench]
        limit = row.high if row.high is not None else row.low
        if result.failed_measures:
            judged.append((row.name, "", limit, "no crossing (%s)" % ", ".join(result.failed_measures)))
            continue
        value = worst(row, result.figures.get(row.figure, []))
        judged.append((row.name, value, limit, "misses" if row.misses(value) else "holds"))
    return judged


def trip_mv(results):
    bench, figure = TRIP
    values = results[bench].figures.get(figure) if bench in results else None
    if not values or len(values) != 1:
        raise StudyError("%s printed no single %s" % (bench, figure))
    return values[0]


def run_condition(candidate, corner, temp, dvref_mv, netlist, out, limits, config):
    rows, _, decks = vref_window.select_rows(limits, config, corner, temp)
    found = vref_window.find_corner(limits, corner)
    head = vref_window.header_lines(found["process"], found["vdd"], temp)
    benches = sorted({row.bench for row in rows} | ({TRIP[0]} if TRIP[0] in decks else set()))
    results = {}
    where = "%s candidate %s at %s, %g C, dvref %d mV" % (CELL, candidate, corner, temp, dvref_mv)
    for bench in benches:
        folder = os.path.join(out, "%s_%g_dvref_%d" % (corner, temp, dvref_mv), bench)
        try:
            results[bench] = vref_window.run_deck(bench, os.path.join(ROOT, decks[bench]), dvref_mv, folder, head, netlist)
        except vref_window.BenchError as error:
            raise StudyError("%s: %s" % (where, error))
    try:
        judged = judge_rows(rows, results)
        trip = trip_mv(results)
    except StudyError as error:
        raise StudyError("%s: %s" % (where, error))
    return [(corner, temp, dvref_mv, name, value, limit, status) for name, value, limit, status in judged] + \
           [(corner, temp, dvref_mv, "trip_mv", trip, "", "reported")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--candidate", required=True, help="the candidate's name in the study table")
    parser.add_argument("--netlist", required=True, help="an extracted netlist of rx_dmc_sl_1")
    parser.add_argument("--scale", default="", help="widths scaled in a copy, as ROLE=FACTOR,...")
    parser.add_argument("--length", default="", help="lengths set in a copy, as ROLE=UM,...")
    parser.add_argument("--out", required=True, help="the candidate's run folder")
    parser.add_argument("--schematic", action="store_true",
                        help="the netlist is a schematic with no wiring, so N2's wiring is reported as none")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    try:
        scales = parse_scales(args.scale)
        lengths = parse_lengths(args.length)
        with open(args.netlist) as handle:
            text = handle.read()
        n2_ff = None if args.schematic else wiring_ff(text)
        os.makedirs(args.out, exist_ok=True)
        netlist = os.path.abspath(os.path.join(args.out, CELL + ".spice"))
        if scales or lengths:
            try:
                scaled = offset_split.varied(offset_split.read_netlist(text), scales=scales, lengths=lengths)
            except offset_split.SplitError as error:
                raise StudyError(str(error))
            with open(netlist, "w") as handle:
                handle.write("* %s: %s with widths scaled (%s) and lengths set (%s) by flipcapture.study\n"
                             % (CELL, args.netlist, args.scale or "none", args.length or "none") + scaled)
        else:
            with open(netlist, "w") as handle:
                handle.write(text)
        with open(vref_window.LIMITS, "rb") as handle:
            limits = tomllib.load(handle)
        with open(vref_window.CONFIG, "rb") as handle:
            config = tomllib.load(handle)
        jobs = [(corner, temp, dvref) for corner, temp in CONDITIONS for dvref in DVREF_MV]
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            futures = [pool.submit(run_condition, args.candidate, corner, temp, dvref, netlist, args.out, limits, config)
                       for corner, temp, dvref in jobs]
            lines = [line for future in futures for line in future.result()]
    except (StudyError, vref_window.BenchError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print("study: %s: %s" % (args.candidate, error), file=sys.stderr)
        return 1

    with open(os.path.join(args.out, "figures.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        writer.writerow([args.candidate, "", "", "", "n2_wiring_ff", "none (schematic)" if n2_ff is None else "%.4g" % n2_ff, "", "reported"])
        for corner, temp, dvref, name, value, limit, status in lines:
            shown = "%.6g" % value if isinstance(value, float) else value
            writer.writerow([args.candidate, corner, "%g" % temp, dvref, name, shown, limit, status])
    misses = [line for line in lines if line[6] not in ("holds", "reported")]
    wiring = "none (schematic)" if n2_ff is None else "%.3g fF" % n2_ff
    print("%s: N2 wiring %s, %d row values, %d miss" % (args.candidate, wiring, len(lines), len(misses)))
    for corner, temp, dvref, name, value, limit, status in misses:
        print("  %s at %s %g C dvref %d mV: %s %s (limit %s)" % (name, corner, temp, dvref, status, value, limit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
