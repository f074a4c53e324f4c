"""Writes doc/datasheet.rst, with its transfer-curve and delay plots, from a signoff run's spec folder."""

import argparse
import csv
import os
import re
import sys
import tomllib
from dataclasses import dataclass

from flipcapture import ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "build", "signoff", "flipcapture", "spec")
LIMITS = os.path.join(ROOT, "signoff", "flipcapture.limits.toml")
OUTPUT = os.path.join(ROOT, "doc", "datasheet.rst")
PLOTS = "datasheet"
BENCH = "rx_dmc_offset"
SENSITIVITY_TARGET_MV = 50

# condition folders of the offset bench, in the order of the tables
CONDITIONS = [
    ("typ", "typ_dvref_-0.1", -0.1), ("typ", "typ_dvref_0", 0.0), ("typ", "typ_dvref_0.1", 0.1),
    ("slow 125 C", "slow_dvref_-0.1_temp_125", -0.1), ("slow 125 C", "slow_dvref_0_temp_125", 0.0),
    ("slow 125 C", "slow_dvref_0.1_temp_125", 0.1),
    ("slow -40 C", "slow_dvref_-0.1_temp_-40", -0.1), ("slow -40 C", "slow_dvref_0_temp_-40", 0.0),
    ("slow -40 C", "slow_dvref_0.1_temp_-40", 0.1),
]
FIGURES = ("nominal_offset_mv", "nominal_gain", "stick_high_offset_mv", "stick_high_gain", "stick_low_offset_mv",
           "stick_low_gain", "cm_offset_mv", "threshold_offset_mv", "conductance_offset_mv", "total_offset_mv",
           "sensitivity_rise_mv", "sensitivity_fall_mv", "sensitivity_mv")
DC_ROWS = ("dmc_gain_", "dmc_supply_", "dmc_sleep_", "dmc_sensitivity_", "dmc_cm_offset_", "dmc_total_offset_")
TRANSIENT_ROWS = ("dmc_delay100_", "dmc_delay50_typ", "dmc_delay50_slow", "dmc_delay50_offset_", "dmc_wake_")

# condition folders of the datasheet benches (VREF = VDD/2), in the order of the tables
TRANSIENT_CONDITIONS = [("typ", "typ_dvref_0"), ("slow 125 C", "slow_dvref_0_temp_125"), ("slow -40 C", "slow_dvref_0_temp_-40")]
AMPLITUDE_BENCH = "rx_dmc_amplitude"
AMPLITUDES_MV = (25, 50, 100, 200, 300)
SETTLE_BENCH = "rx_dmc_settle"
SETTLE_FIGURES = ("sleep_dc_na", "worst_input_mv", "settle_us", "settle_end_na")

FIGURE_LINE = re.compile(r"^([a-z_]+) = (\S+)$")
CASE_LINE = re.compile(r"^# stick-high case (\S+), stick-low case (\S+)$")
CURVES = ("nominal", "stick_high", "stick_low")


class DatasheetError(Exception):
    pass


@dataclass
class Condition:
    name: str
    folder: str
    dvref: float
    figures: dict
    stick_high: str
    stick_low: str


def read_offset_log(text, where):
    figures, cases = {}, None
    for line in text.splitlines():
        found = FIGURE_LINE.match(line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise DatasheetError("%s: cannot read %r" % (where, line.strip()))
        found = CASE_LINE.match(line.strip())
        if found:
            cases = found.groups()
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise DatasheetError("%s: no %s" % (where, ", ".join(missing)))
    if cases is None:
        raise DatasheetError("%s: no line naming the stick-high and stick-low cases" % where)
    return figures, cases


def read_curves(path):
    curves = {name: ([], [], []) for name in CURVES}
    try:
        with open(path, newline="") as handle:
            for number, row in enumerate(csv.DictReader(handle), 2):
                try:
                    target = curves[row["curve"]]
                    values = float(row["a_minus_vref_mv"]), float(row["n2_v"]), float(row["y_v"])
                except (KeyError, TypeError, ValueError):
                    raise DatasheetError("%s: line %d cannot be read" % (path, number))
                for column, value in zip(target, values):
                    column.append(value)
    except OSError as error:
        raise DatasheetError("cannot read %s (%s)" % (path, error.strerror))
    empty = [name for name, (inputs, _, _) in curves.items() if not inputs]
    if empty:
        raise DatasheetError("%s has no %s curve" % (path, ", ".join(empty)))
    return curves


def read_bench_log(spec, bench, folder, names):
    """The figures named, from one run log of a deck bench; a missing log, an error or a missing figure fails."""
    path = os.path.join(spec, bench, folder, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError("%s at %s: cannot read %s (%s)" % (bench, folder, path, error.strerror))
    try:
        figures = ngspice.printed(text, "%s finished" % bench)
    except ngspice.OutputError as error:
        raise DatasheetError("%s at %s: %s" % (bench, folder, error))
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError("%s at %s printed no %s" % (bench, folder, ", ".join(missing)))
    return {name: figures[name] for name in names}


def amplitude_names():
    return ["%s%d_ns" % (edge, amplitude) for amplitude in AMPLITUDES_MV for edge in ("rise", "fall")]


def read_conditions(spec):
    conditions = []
    for name, folder, dvref in CONDITIONS:
        log = os.path.join(spec, BENCH, folder, "command.log")
        try:
            with open(log) as handle:
                text = handle.read()
        except OSError as error:
            raise DatasheetError("cannot read %s (%s)" % (log, error.strerror))
        figures, (high, low) = read_offset_log(text, log)
        conditions.append(Condition(name, folder, dvref, figures, high, low))
    return conditions


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str


def read_values(path, prefixes=DC_ROWS):
    values = []
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise DatasheetError("%s does not start with the columns row, where, value, unit" % path)
            for number, row in enumerate(reader, 2):
                if not row["row"].startswith(prefixes):
                    continue
                try:
                    values.append(Value(row["row"], row["where"], float(row["value"]), row["unit"]))
                except (TypeError, ValueError):
                    raise DatasheetError("%s: line %d has no number in its value column" % (path, number))
    except OSError as error:
        raise DatasheetError("cannot read %s (%s)" % (path, error.strerror))
    return values


def read_limits(path):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    return {spec["name"]: (spec.get("min"), spec.get("max"), spec.get("about", "")) for spec in limits.get("spec", [])}


def misses(value, limit):
    low, high = limit[0], limit[1]
    return (low is not None and value < low) or (high is not None and value > high)


def worst(values, limit):
    """The value of a row that lies farthest on the wrong side of its limit: the least for a min, the greatest for a max."""
    if not values:
        raise DatasheetError("no value to pick from")
    if limit[0] is not None:
        return min(values, key=lambda value: value.value)
    return max(values, key=lambda value: value.value)


def vref_text(dvref):
    if dvref == 0:
        return "VREF = VDD/2"
    return "VREF = VDD/2 %s %g V" % ("-" if dvref < 0 else "+", abs(dvref))


def limit_text(limit):
    low, high = limit[0], limit[1]
    if low is not None and high is not None:
        return "%g to %g" % (low, high)
    return "at least %g" % low if low is not None else "at most %g" % high


# plots

def save(figure, path, run):
    """Writes a plot with the run that made its figures in its footer."""
    from matplotlib import pyplot

    figure.text(0.01, 0.005, run.replace("``", ""), fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path, dpi=72)
    pyplot.close(figure)


def plot(condition, curves, path, run):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    styles = {"nominal": ("black", "-"), "stick_high": ("tab:red", "--"), "stick_low": ("tab:blue", ":")}
    labels = {"nominal": "nominal", "stick_high": "stick-high (%s)" % condition.stick_high,
              "stick_low": "stick-low (%s)" % condition.stick_low}
    for name in CURVES:
        inputs, n2, y = curves[name]
        color, style = styles[name]
        upper.plot(inputs, n2, color=color, linestyle=style, label=labels[name])
        lower.plot(inputs, y, color=color, linestyle=style, label=labels[name])
    upper.set_ylabel("V(N2) (V)")
    lower.set_ylabel("V(Y) (V)")
    lower.set_xlabel("A - VREF (mV)")
    upper.legend(fontsize=7)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.4)
    upper.set_title("rx_dmc_sl_1, %s, %s" % (condition.name, vref_text(condition.dvref)), fontsize=9)
    save(figure, path, run)


def plot_amplitude(name, delays, path, run):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.0, 3.6))
    for edge, label, color, style in (("rise", "Y rising", "tab:red", "-"), ("fall", "Y falling", "tab:blue", "--")):
        axes.plot(AMPLITUDES_MV, [delays["%s%d_ns" % (edge, a)] for a in AMPLITUDES_MV], color=color, linestyle=style,
                  marker="o", label=label)
    axes.set_xlabel("amplitude about VREF (mV)")
    axes.set_ylabel("delay into 10 fF (ns)")
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7)
    axes.set_title("rx_dmc_sl_1 delay against amplitude, %s, VREF = VDD/2" % name, fontsize=9)
    save(figure, path, run)


def sleep_where(name):
    """values.csv's condition text of the sleep row at VREF = VDD/2 for a datasheet condition."""
    return {"typ": "typ dvref=0", "slow 125 C": "slow dvref=0 temp=125", "slow -40 C": "slow dvref=0 temp=-40"}[name]


def sleep_value(values, name):
    """The sleep row's one value at a datasheet condition's VREF = VDD/2."""
    where = sleep_where(name)
    found = [value.value for value in values if value.where == where]
    if len(found) != 1:
        raise DatasheetError("values.csv has %d sleep values at %s, not one" % (len(found), where))
    return found[0]


def row_table(values, limits, limits_path, order):
    """One line a row with its worst value against its limit, and the rows that miss."""
    rows, missed = [], []
    for name in sorted({value.row for value in values}, key=lambda row: (order.index(next(p for p in order if row.startswith(p))), row)):
        if name not in limits:
            raise DatasheetError("row %s is not in %s" % (name, limits_path))
        limit = limits[name]
        picked = worst([value for value in values if value.row == name], limit)
        state = "missed" if misses(picked.value, limit) else "met"
        if state == "missed":
            missed.append((name, picked))
        rows.append([name, picked.where, "%.4g %s" % (picked.value, picked.unit), "%s %s" % (limit_text(limit), picked.unit), state])
    return rows, missed


# document

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append("   * - " + cells[0])
        lines.extend("     - " + cell for cell in cells[1:])
    return lines


def write(spec, limits_path, output, run, plots=True):
    conditions = read_conditions(spec)
    every_value = read_values(os.path.join(spec, "values.csv"), DC_ROWS + TRANSIENT_ROWS)
    values = [value for value in every_value if value.row.startswith(DC_ROWS)]
    limits = read_limits(limits_path)
    folder = os.path.join(os.path.dirname(output), PLOTS)

    lines = [
        ".. Generated by python3 -m flipcapture.datasheet from the spec folder of a signoff run; edit the generator, not this file.",
        "",
        "rx_dmc_sl_1 datasheet",
        "=====================",
        "",
        "rx_dmc_sl_1 is the double-mirror-compensated receiver of \"Fast CMOS ECL Receivers With 100-mV Worst-Case "
        "Sensitivity\" (Section III). Y follows A against VREF and is held low while SLEEP is high. Every figure below was "
        "simulated by ngspice on the netlist that ``signoff extract`` writes from the layout, in the run named here: "
        "%s." % run,
        "",
        "DC figures",
        "----------",
        "",
        "Each row is the worst value over VREF = VDD/2 - 0.1 V, VDD/2 and VDD/2 + 0.1 V at its condition. Gain is dV(N2)/dA "
        "at the input where Y crosses VDD/2, and supply current is taken with A = VREF. Sleep current is the greatest over "
        "A from VREF - 300 mV to VREF + 300 mV.",
        "",
    ]
    rows, missed = row_table(values, limits, limits_path, DC_ROWS)
    if not rows:
        raise DatasheetError("values.csv holds none of the DC rows")
    lines += table(["Row", "Worst at", "Value", "Limit", "State"], rows) + [""]

    lines += [
        "Offset split",
        "------------",
        "",
        "The offset is the input, less VREF, at which Y crosses VDD/2, split as in Section IV of the paper (Tables II and III). "
        "The common-mode cases move the kit's MOS corner to sf or fs and VDD by 10 % each way, with VREF held, and the "
        "stick-high and stick-low cases are those that put N2 highest and lowest at A = VREF. The judged common-mode "
        "offset is the greater magnitude of the two, and it includes the nominal trip point. Threshold mismatch is a source in "
        "series with the gate of Q2, Q2L and the output inverter's two devices, of 3 sigma of each pair's difference from the "
        "kit's mismatch parameters. Conductance mismatch is a width change on the same devices, of 3 sigma of the kit's "
        "factuo, dw and dl terms combined. Each is applied in the sign that adds. The total adds the three magnitudes.",
        "",
        "The slow corner already runs at 1.08 V, the low end of the library's supply range, so its low-supply cases run at "
        "0.972 V. We keep them, because the split moves the supply by 10 % about each condition's own VDD, and the tables "
        "name the case that each figure comes from.",
        "",
        "Sensitivity is the smallest amplitude about VREF, in 1 mV steps, that drives Y within 10 % of each rail, with the "
        "common-mode case and both mismatch patterns set against the edge. The net signal is the 50 mV sensitivity target "
        "less the total offset. Offsets are in mV.",
        "",
    ]
    rows = []
    for condition in conditions:
        f = condition.figures
        rows.append([condition.name, "%g" % condition.dvref,
                     "%+.1f / %.1f" % (f["nominal_offset_mv"], f["nominal_gain"]),
                     "%+.1f / %.1f (%s)" % (f["stick_high_offset_mv"], f["stick_high_gain"], condition.stick_high),
                     "%+.1f / %.1f (%s)" % (f["stick_low_offset_mv"], f["stick_low_gain"], condition.stick_low),
                     "%.1f" % f["cm_offset_mv"], "%.1f" % f["threshold_offset_mv"], "%.1f" % f["conductance_offset_mv"],
                     "%.1f" % f["total_offset_mv"], "%d (%d / %d)" % (f["sensitivity_mv"], f["sensitivity_rise_mv"], f["sensitivity_fall_mv"]),
                     "%.1f" % (SENSITIVITY_TARGET_MV - f["total_offset_mv"])])
    lines += table(["Condition", "VREF - VDD/2 (V)", "Nominal Vos / gain", "Stick-high Vos / gain", "Stick-low Vos / gain",
                    "Common-mode", "Threshold", "Conductance", "Total", "Sensitivity (rise / fall)", "Net signal"], rows) + [""]

    transient_values = [value for value in every_value if value.row.startswith(TRANSIENT_ROWS)]
    transient_rows, transient_missed = row_table(transient_values, limits, limits_path, TRANSIENT_ROWS)
    if not transient_rows:
        raise DatasheetError("values.csv holds none of the delay and wake-up rows")
    missed += transient_missed
    delays = [(name, folder, read_bench_log(spec, AMPLITUDE_BENCH, folder, amplitude_names()))
              for name, folder in TRANSIENT_CONDITIONS]
    settles = [(name, folder, read_bench_log(spec, SETTLE_BENCH, folder, SETTLE_FIGURES))
               for name, folder in TRANSIENT_CONDITIONS]
    sleep_values = [value for value in values if value.row.startswith("dmc_sleep_")]

    lines += [
        "Transient figures",
        "-----------------",
        "",
        "Delays run from the input's crossing of VREF to Y's crossing of VDD/2, into 10 fF. Each edge starts from the DC "
        "operating point at its starting level, 300 mV below VREF for a rising Y and 300 mV above for a falling one, and "
        "the input steps in 50 ps to VREF plus or minus the amplitude (the drive of the paper's Fig. 2). The offset-loaded "
        "rows put 35 mV, the total-offset limit, against a 50 mV step. Wake-up runs from SLEEP falling to Y rising, after "
        "10 ns of sleep, with A 100 mV above VREF. Each row is the worst over VREF = VDD/2 - 0.1 V, VDD/2 and "
        "VDD/2 + 0.1 V and over both edges.",
        "",
    ]
    lines += table(["Row", "Worst at", "Value", "Limit", "State"], transient_rows) + [""]
    lines += [
        "Delay against amplitude",
        "~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        "From the ``%s`` bench at VREF = VDD/2, in ns, rising / falling Y. The 300 mV figure is for the datasheet only: "
        "the Liberty arc is characterised at VREF +- 100 mV." % AMPLITUDE_BENCH,
        "",
    ]
    rows = [["%d mV" % amplitude] + ["%.3f / %.3f" % (figures["rise%d_ns" % amplitude], figures["fall%d_ns" % amplitude])
                                     for _, _, figures in delays] for amplitude in AMPLITUDES_MV]
    lines += table(["Amplitude"] + [name for name, _, _ in delays], rows) + [""]
    if plots:
        os.makedirs(folder, exist_ok=True)
    for name, condition_folder, figures in delays:
        png = "%s_%s.png" % (AMPLITUDE_BENCH, condition_folder.replace(".", "p"))
        if plots:
            plot_amplitude(name, figures, os.path.join(folder, png), run)
        lines += [".. figure:: %s/%s" % (PLOTS, png), "", "   %s, VREF = VDD/2, from %s." % (name, run), ""]

    lines += [
        "Settling after SLEEP rises",
        "~~~~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        "From the ``%s`` bench at VREF = VDD/2, a gear transient with A at the sleep bench's worst input (found by the "
        "same sweep in the deck): the time from SLEEP's rise to the last crossing of twice the DC sleep current at that input, and the supply "
        "current 20 ms after SLEEP rises. N1 and TAIL charge through subthreshold current, so the time grows steeply as "
        "the temperature falls. The last column is the sleep row's figure at the same condition (the greatest over A "
        "from VREF - 300 mV to VREF + 300 mV), against which the end value is the second method." % SETTLE_BENCH,
        "",
    ]
    rows = []
    for name, condition_folder, figures in settles:
        sleep = sleep_value(sleep_values, name)
        rows.append([name, "%+.0f mV" % figures["worst_input_mv"], "%.4g nA" % figures["sleep_dc_na"], "%.4g us" % figures["settle_us"],
                     "%.4g nA" % figures["settle_end_na"], "%.4g nA (%+.1f %%)" % (sleep, 100 * (figures["settle_end_na"] / sleep - 1))])
    lines += table(["Condition", "A - VREF", "DC sleep current there", "Settling time", "Current at 20 ms",
                    "Sleep row (end value against it)"], rows) + [""]

    lines += ["Rows missed", "-----------", ""]
    if missed:
        lines.append("These rows miss at the condition named and stay on signoff/pending with their figures.")
        lines.append("")
        lines += ["- %s: %.4g %s at %s (%s)" % (name, value.value, value.unit, value.where, limit_text(limits[name])) for name, value in missed]
    else:
        lines.append("Every DC, delay and wake-up row is met.")
    lines.append("")

    lines += ["Transfer curves", "---------------", "",
              "Each plot shows N2 and Y against the input for the nominal case and the two common-mode cases, at one condition.", ""]
    for condition in conditions:
        curves = read_curves(os.path.join(spec, BENCH, condition.folder, "transfer.csv"))
        name = "rx_dmc_offset_%s.png" % condition.folder.replace(".", "p")
        if plots:
            plot(condition, curves, os.path.join(folder, name), run)
        lines += [".. figure:: %s/%s" % (PLOTS, name), "",
                  "   %s, %s, from %s." % (condition.name, vref_text(condition.dvref), run), ""]
    with open(output, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flipcapture.datasheet", description=__doc__)
    parser.add_argument("--run", required=True, help="the run that made the figures, as the document names it")
    parser.add_argument("--spec", default=SPEC)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("-o", "--output", default=OUTPUT)
    parser.add_argument("--no-plots", action="store_true")
    args = parser.parse_args(argv)
    try:
        write(args.spec, args.limits, args.output, args.run, plots=not args.no_plots)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print("datasheet: error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
