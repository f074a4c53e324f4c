"""Tests of the offset split, sensitivity and output-sense benches of rx_dmc_sl_1."""

import os
import shutil

import pytest

from conftest import ROOT
from flipcapture import offset_budget, offset_split, sense
from flipcapture.offset_split import Case, SplitError, Sweep
from flipcapture.vref_window import header_lines, run_deck

CASES = os.path.join(ROOT, "tests", "cases", "offset_split")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "rx_dmc_sl_1.spice")
KIT_PARAMETERS = os.path.join(ROOT, "tests", "cases", "offset_budget", "parameters.lib")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def nominal_sweep(label="typ nominal"):
    return Sweep(label, 1.2, 0.6, *offset_split.read_sweep(case("typ_nominal_sweep.txt"), label, 1.2, 0.6), 0.5421518)


def ramp(levels, label="ramp", vdd=1.2, vref=0.6, n2=0.6):
    """A sweep whose Y takes the given levels, one a mV from VREF - 300 mV."""
    inputs = [vref + (k - offset_split.SPAN_MV) * 1e-3 for k in range(len(levels))]
    return Sweep(label, vdd, vref, inputs, [n2] * len(levels), list(levels), n2)


# sweep files

def test_sweep_read():
    run = nominal_sweep()
    assert len(run.inputs) == 601
    assert run.inputs[0] == pytest.approx(0.3)
    assert run.offset_mv() == pytest.approx(-6.37, abs=0.01)
    assert 15 < run.gain() < 25


@pytest.mark.parametrize("name, message", [
    ("sweep_truncated.txt", "holds 399 points, not 601"),
    ("sweep_garbled.txt", "line 251 of the sweep file cannot be read"),
    ("sweep_columns_swapped.txt", "not its column names"),
])
def test_sweep_bad_file(name, message):
    with pytest.raises(SplitError, match=message):
        offset_split.read_sweep(case(name), "typ", 1.2, 0.6)


def test_sweep_empty():
    with pytest.raises(SplitError, match="empty"):
        offset_split.read_sweep("", "typ", 1.2, 0.6)


def test_sweep_off_grid():
    with pytest.raises(SplitError, match="off the 1 mV grid"):
        offset_split.read_sweep(case("typ_nominal_sweep.txt"), "typ", 1.2, 0.61)


def test_no_crossing():
    run = Sweep("typ flat", 1.2, 0.6, *offset_split.read_sweep(case("sweep_no_crossing.txt"), "typ", 1.2, 0.6), 0.54)
    with pytest.raises(SplitError, match="typ flat: Y does not cross VDD/2"):
        run.offset_mv()


def test_falling_output_is_no_trip():
    with pytest.raises(SplitError, match="Y falls through VDD/2 as A rises"):
        ramp([1.2] * 300 + [0.0] * 301).trip()


def test_glitch_is_no_trip():
    # Y rises, falls back and rises again: the falling crossing is reported
    levels = rising(10)
    levels[offset_split.SPAN_MV + 40] = 0.0
    with pytest.raises(SplitError, match="Y falls through VDD/2 as A rises"):
        ramp(levels).trip()


# ngspice logs

def test_log_read():
    assert offset_split.read_log(case("typ_nominal_run.out"), "typ") == pytest.approx(0.5421518)


def test_log_error_line():
    with pytest.raises(SplitError, match="Error: no such vector"):
        offset_split.read_log(case("run_error.out"), "typ")


def test_log_truncated():
    with pytest.raises(SplitError, match="stops before 'sweep written'"):
        offset_split.read_log(case("run_truncated.out"), "typ")


# reach of each rail, 10 % of VDD: a level just past it needs one more mV

def rising(reach, level=1.2):
    """Y reaches the level from an amplitude of reach mV upwards."""
    return [0.0] * (offset_split.SPAN_MV + reach) + [level] * (offset_split.SPAN_MV + 1 - reach)


def falling(reach, level=0.0):
    """Y falls to the level from an amplitude of reach mV upwards."""
    return [level] * (offset_split.SPAN_MV + 1 - reach) + [1.2] * (offset_split.SPAN_MV + reach)


def test_reach_just_inside_and_just_past():
    assert ramp(rising(12, 1.08)).reach_mv(True) == 12
    past = rising(12, 1.08)
    past[offset_split.SPAN_MV + 12] = 1.0799
    assert ramp(past).reach_mv(True) == 13
    assert ramp(falling(20, 0.12)).reach_mv(False) == 20
    past = falling(20, 0.12)
    past[offset_split.SPAN_MV - 20] = 0.1201
    assert ramp(past).reach_mv(False) == 21


def test_reach_never():
    with pytest.raises(SplitError, match="not within 10 % of the high rail even 300 mV"):
        ramp(rising(1, 1.0)).reach_mv(True)


def test_reach_needs_every_larger_amplitude():
    # Y dips below the level again at 250 mV, so only amplitudes above that count
    levels = rising(5)
    levels[offset_split.SPAN_MV + 250] = 0.5
    assert ramp(levels).reach_mv(True) == 251


# picks of a worst or greatest

def test_greater_magnitude_both_orders():
    assert offset_split.greater_magnitude(3.0, -5.0) == -5.0
    assert offset_split.greater_magnitude(-5.0, 3.0) == -5.0
    assert offset_split.greater_magnitude(5.0, -3.0) == 5.0
    assert offset_split.greater_magnitude(-3.0, 5.0) == 5.0


def test_stick_cases_both_orders():
    nominal = ramp([0.0], n2=0.50)
    high, low, middle = ramp([0.0], "high", n2=0.60), ramp([0.0], "low", n2=0.40), ramp([0.0], "middle", n2=0.55)
    for order in ([high, low, middle], [middle, low, high], [low, middle, high]):
        picked = offset_split.stick_cases(nominal, order)
        assert (picked[0].label, picked[1].label) == ("high", "low")


def test_case_against_each_edge_both_orders():
    higher, lower = ramp(rising(0)), ramp(rising(20))
    higher.label, lower.label = "trips at VREF", "trips 20 mV above"
    assert offset_split.against_edges(higher, lower) == (lower, higher)
    assert offset_split.against_edges(lower, higher) == (lower, higher)


@pytest.mark.parametrize("side", ["stick-high", "stick-low"])
def test_stick_case_missing(side):
    nominal = ramp([0.0], n2=0.50)
    others = [ramp([0.0], "a", n2=0.40), ramp([0.0], "b", n2=0.45)] if side == "stick-high" \
        else [ramp([0.0], "a", n2=0.60), ramp([0.0], "b", n2=0.55)]
    with pytest.raises(SplitError, match="there is no %s case" % side):
        offset_split.stick_cases(nominal, others)


def test_stick_search_empty():
    with pytest.raises(SplitError, match="no stick-high case"):
        offset_split.stick_cases(ramp([0.0], n2=0.5), [])


def split_with(stick_high_mv, stick_low_mv, rise, fall, threshold_mv=10.0, conductance_mv=-2.0):
    def at(offset_mv):
        return ramp([0.0] * int(300 + offset_mv) + [1.2] * int(301 - offset_mv))
    return offset_split.Split(ramp([0.0]), [], at(stick_high_mv), at(stick_low_mv), ({}, {}), ({}, {}), threshold_mv, conductance_mv, rise, fall)


def test_judged_common_mode_both_orders():
    assert abs(split_with(4, -9, ramp([0.0]), ramp([0.0])).cm_offset_mv) == pytest.approx(9.5, abs=0.6)
    assert abs(split_with(9, -4, ramp([0.0]), ramp([0.0])).cm_offset_mv) == pytest.approx(8.5, abs=0.6)


def test_total_adds_magnitudes():
    split = split_with(-4, -9, ramp([0.0]), ramp([0.0]), threshold_mv=-10.0, conductance_mv=2.0)
    assert split.total_offset_mv == pytest.approx(abs(split.cm_offset_mv) + 12.0)


def test_sensitivity_takes_the_greater_side_both_orders():
    slow_rise, quick_rise = ramp(rising(30)), ramp(rising(5))
    slow_fall, quick_fall = ramp(falling(31)), ramp(falling(5))
    assert split_with(0, 0, slow_rise, quick_fall).sensitivity_mv == 30
    assert split_with(0, 0, quick_rise, slow_fall).sensitivity_mv == 31


def test_adding_pattern():
    pattern = offset_split.adding_pattern({"Q2": -8.0, "XN": 1.5}, {"Q2": 0.008, "XN": 0.06})
    assert pattern == {"Q2": -0.008, "XN": 0.06}
    assert offset_split.negated(pattern) == {"Q2": 0.008, "XN": -0.06}


def test_adding_pattern_undecided():
    with pytest.raises(SplitError, match="does not move the trip point"):
        offset_split.adding_pattern({"Q2": 0.0}, {"Q2": 0.008})


# netlist roles and their variants

def test_roles_found():
    netlist = offset_split.read_netlist(case("roles.spice"))
    assert {role: len(fingers) for role, fingers in netlist.fingers.items()} == {
        "Q1": 2, "Q2": 2, "Q1L": 2, "Q2L": 2, "QCS": 2, "XN": 1, "XP": 1}
    pair = offset_split.device_of(netlist, "Q2")
    assert (pair.w, pair.l) == pytest.approx((2e-6, 0.5e-6))


@pytest.mark.parametrize("name, message", [
    ("no_qcs.spice", r"has no QCS \(sg13_lv_nmos, gate N1, between CS and TAIL\)"),
    ("nested.spice", r"subcircuit rx_dmc_sl_1 holds a nested \.subckt"),
    ("garbled_width.spice", r"X2 \(Q2\) gives no readable w and l"),
])
def test_bad_netlist(name, message):
    with pytest.raises(SplitError, match=message):
        offset_split.read_netlist(case(name))


def test_unequal_fingers():
    netlist = offset_split.read_netlist(case("unequal_length.spice"))
    with pytest.raises(SplitError, match="Q2's fingers differ in length"):
        offset_split.device_of(netlist, "Q2")


def test_variant_moves_one_gate_and_one_width():
    netlist = offset_split.read_netlist(case("roles.spice"))
    text = offset_split.varied(netlist, shifts={"Q2": 0.01}, scales={"XP": 1.05})
    lines = text.splitlines()
    assert "vvt_q2 a_vt_q2 A 0.01" in lines
    assert "X2 n2 a_vt_q2 tail VSS sg13_lv_nmos w=1u l=0.5u" in lines
    assert "X3 tail a_vt_q2 n2__1 VSS sg13_lv_nmos w=1u l=0.5u" in lines
    assert "X13 Y n2__1 VDD VDD sg13_lv_pmos w=1.575u l=0.18u" in lines
    assert "X0 n1 VREF tail VSS sg13_lv_nmos w=1u l=0.5u" in lines
    assert lines.index("vvt_q2 a_vt_q2 A 0.01") < lines.index(".ends rx_dmc_sl_1")


# mismatch magnitudes against a hand calculation

def test_threshold_spread_by_hand():
    parameters = offset_budget.read_parameters(case_file(KIT_PARAMETERS))
    pair = offset_budget.Device("Q1", "sg13_lv_nmos", 8e-6, 0.5e-6, 8, 1)
    # 3 x sqrt(2) x 3.9 mV / sqrt(8 um x 0.5 um) = 8.27 mV
    assert offset_split.threshold_spread(parameters, pair, pair) == pytest.approx(8.274e-3, rel=1e-3)
    inverter = offset_budget.Device("XN", "sg13_lv_nmos", 0.3e-6, 0.13e-6, 1, 1)
    source = offset_budget.Device("QCS", "sg13_lv_nmos", 2e-6, 0.26e-6, 2, 1)
    # 3 x hypot(3.9 / sqrt(0.039), 3.9 / sqrt(0.52)) mV = 61.43 mV
    assert offset_split.threshold_spread(parameters, source, inverter) == pytest.approx(61.43e-3, rel=1e-3)


def case_file(path):
    with open(path) as handle:
        return handle.read()


def test_missing_kit_parameter_names_bench_and_condition(tmp_path, monkeypatch, capsys):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "tests", "cases", "offset_budget", "parameters_no_pmos_dl.lib"),
                models / offset_budget.PARAMETER_FILE)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", offset_budget.MODELS, offset_budget.MODEL_FILE)
    shutil.copy(kit, models / offset_budget.MODEL_FILE)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    status = offset_split.main(["--corner", "typ", "--process", "tt", "--vdd", "1.2", "--temp", "25",
                                "--netlist", os.path.join(CASES, "roles.spice"), "--out", str(tmp_path / "run")])
    assert status == 1
    assert "rx_dmc_offset: typ 25 C dvref +0 V:" in capsys.readouterr().err


def test_missing_netlist(tmp_path, capsys):
    status = offset_split.main(["--corner", "typ", "--process", "tt", "--vdd", "1.2", "--temp", "25",
                                "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)])
    assert status == 1
    assert "cannot read the netlist" in capsys.readouterr().err


def test_unknown_process(tmp_path, capsys):
    status = offset_split.main(["--corner", "typ", "--process", "nokit", "--vdd", "1.2", "--temp", "25",
                                "--netlist", os.path.join(CASES, "roles.spice"), "--out", str(tmp_path)])
    assert status == 1
    assert "not one of the kit's MOS corners" in capsys.readouterr().err


# on the extracted netlist


@pytest.fixture(scope="module")
def typ_split(tmp_path_factory):
    if not os.path.isfile(EXTRACTED):
        pytest.fail("no extracted netlist; make extract must run before pytest")
    folder = tmp_path_factory.mktemp("split")
    parameters = offset_budget.read_kit(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2"))
    with open(EXTRACTED) as handle:
        text = handle.read()
    return offset_split.measure("typ", "tt", 1.2, 25, 0.6, text, parameters, str(folder), 2), folder


@pytest.mark.built
def test_offset_and_gain_against_dc_bench(typ_split, tmp_path):
    split = typ_split[0]
    result = run_deck("rx_dmc_dc", os.path.join(ROOT, "benches", "rx_dmc_dc.sp"), 0, str(tmp_path),
                      header_lines("tt", 1.2, 25), EXTRACTED)
    assert split.nominal.offset_mv() == pytest.approx(result.figures["offset_mv"][0], abs=0.1)
    assert split.nominal.gain() == pytest.approx(result.figures["gain"][0], rel=0.05)


@pytest.mark.built
def test_series_source_moves_the_trip_point(typ_split, tmp_path):
    # 10 mV in series with Q2's gate adds to A, so the trip point must fall by 10 mV
    split = typ_split[0]
    netlist = offset_split.read_netlist(case_file(EXTRACTED))
    moved = offset_split.sweep(str(tmp_path), "typ, 10 mV on Q2's gate", Case("nominal", "tt", 1.2), 25, 0.6,
                               offset_split.varied(netlist, shifts={"Q2": 0.010}))
    assert moved.offset_mv() - split.nominal.offset_mv() == pytest.approx(-10.0, rel=0.20)


@pytest.mark.built
def test_stick_cases_bracket_nominal(typ_split):
    split = typ_split[0]
    assert split.stick_high.n2_at_vref > split.nominal.n2_at_vref > split.stick_low.n2_at_vref
    assert len(split.cases) == 8
    assert split.total_offset_mv >= abs(split.threshold_mv) > 0


@pytest.mark.built
def test_sense_on_extracted_netlist(tmp_path):
    assert sense.main([EXTRACTED, "--runs", str(tmp_path)]) == 0


# output sense

def test_sense_judge_at_the_rails():
    assert sense.judge("typ", 1.2, 0.12, 1.08) is None
    assert "does not follow A" in sense.judge("typ", 1.2, 0.1201, 1.08)
    assert "does not follow A" in sense.judge("typ", 1.2, 0.12, 1.0799)
    assert "does not follow A" in sense.judge("typ", 1.2, 1.2, 0.0)


def test_sense_log_errors():
    good = "y_below = 1.0e-03\ny_above = 1.19\nsense measured\n"
    assert sense.read_levels(good, "typ") == (1.0e-3, 1.19)
    with pytest.raises(sense.SenseError, match="ngspice reported"):
        sense.read_levels("Error: unknown subckt rx_dmc_sl_1\n" + good, "typ")
    with pytest.raises(sense.SenseError, match="stops before"):
        sense.read_levels("y_below = 1.0e-03\ny_above = 1.1", "typ")
    with pytest.raises(sense.SenseError, match="printed no y_above"):
        sense.read_levels("y_below = 1.0e-03\nsense measured\n", "typ")


def test_sense_missing_netlist(tmp_path, capsys):
    assert sense.main([str(tmp_path / "none.spice"), "--runs", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err


@pytest.mark.built
def test_mismatch_shifts_against_hand_budget(typ_split, tmp_path):
    # the hand budget refers each pair's 3 sigma to the input through gm and Id of the schematic's operating point
    split = typ_split[0]
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    parameters = offset_budget.read_kit(kit)
    with open(offset_budget.SCHEMATIC) as handle:
        text = handle.read()
    pairs = offset_budget.read_pairs(text)
    bias = offset_budget.operating_point("typ", kit, text, pairs, str(tmp_path))
    terms = {term.label: term.input_mv for term in offset_budget.budget(parameters, pairs, bias)[0]}
    thresholds, threshold_shifts = split.threshold
    conductances, conductance_shifts = split.conductance
    assert abs(threshold_shifts["Q2"]) == pytest.approx(terms["pair threshold"], rel=0.15)
    assert abs(threshold_shifts["Q2L"]) == pytest.approx(terms["load threshold"], rel=0.15)
    assert abs(conductance_shifts["Q2"]) == pytest.approx(terms["pair conductance"], rel=0.15)
    assert abs(conductance_shifts["Q2L"]) == pytest.approx(terms["load conductance"], rel=0.15)
