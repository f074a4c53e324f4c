import os

import pytest

from flipcapture import offset_split, study
from flipcapture.study import StudyError
from flipcapture.vref_window import Result, Row

CASES = os.path.join(os.path.dirname(__file__), "cases", "study")


def read(name):
    with open(os.path.join(CASES, name)) as file:
        return file.read()


# scales

def test_scales_are_read():
    assert study.parse_scales("QCS=1.5, Q1L=1.5") == {"QCS": 1.5, "Q1L": 1.5}
    assert study.parse_scales("") == {}


@pytest.mark.parametrize("parse, text, words", [
    (study.parse_scales, "QX=1.5", "unknown device role"),
    (study.parse_scales, "QCS=one", "cannot read the factor"),
    (study.parse_scales, "QCS=0", "must be positive"),
    (study.parse_scales, "QCS=-1", "must be positive"),
    (study.parse_lengths, "QX=0.2", "unknown device role"),
    (study.parse_lengths, "QCS=short", "cannot read the length"),
    (study.parse_lengths, "QCS=0.12", "must lie between"),
    (study.parse_lengths, "QCS=10.01", "must lie between"),
])
def test_bad_scales_and_lengths_fail(parse, text, words):
    with pytest.raises(StudyError, match=words):
        parse(text)


# N2's wiring

def test_wiring_sums_both_ends():
    # 1.0 fF with N2 first, 0.5 fF with N2 second and 0.25 fF on a piece N2__1; 2 fF elsewhere
    assert study.wiring_ff(read("wired.spice")) == pytest.approx(1.75)


def test_netlist_without_wiring_fails():
    with pytest.raises(StudyError, match="no capacitor on n2"):
        study.wiring_ff(read("unwired.spice"))


def test_garbled_capacitor_fails():
    with pytest.raises(StudyError, match="cannot read the value"):
        study.wiring_ff(read("garbled_capacitor.spice"))


def test_missing_cell_fails():
    with pytest.raises(StudyError, match="rx_dmc_sl_1"):
        study.wiring_ff(".subckt other A Y\n.ends other\n")


# the worst value of a row

MAX_ROW = Row("dmc_delay100_typ", "rx_dmc_delay", "delay100_ns", None, 0.6)
MIN_ROW = Row("dmc_gain_typ", "rx_dmc_dc", "gain", 15, None)


@pytest.mark.parametrize("values", [[0.5, 0.55], [0.55, 0.5]])
def test_worst_of_a_max_row_is_the_greatest(values):
    assert study.worst(MAX_ROW, values) == 0.55


@pytest.mark.parametrize("values", [[16.0, 18.0], [18.0, 16.0]])
def test_worst_of_a_min_row_is_the_least(values):
    assert study.worst(MIN_ROW, values) == 16.0


def test_unprinted_figure_fails():
    with pytest.raises(StudyError, match="delay100_ns was not printed"):
        study.worst(MAX_ROW, [])


def results(delay, gain, failed=()):
    return {"rx_dmc_delay": Result({"delay100_ns": delay}, list(failed)),
            "rx_dmc_dc": Result({"gain": gain, "offset_mv": [-5.0]})}


def test_just_inside_and_just_past_each_limit():
    judged = study.judge_rows([MAX_ROW, MIN_ROW], results([0.5999, 0.5], [15.001]))
    assert [status for *_, status in judged] == ["holds", "holds"]
    judged = study.judge_rows([MAX_ROW, MIN_ROW], results([0.5, 0.6001], [14.999]))
    assert [status for *_, status in judged] == ["misses", "misses"]


def test_failed_measure_is_a_miss_with_no_value():
    (name, value, limit, status), = study.judge_rows([MAX_ROW], results([0.5], [16.0], ["fall100"]))
    assert value == "" and status == "no crossing (fall100)"


def test_trip_point_is_read():
    assert study.trip_mv(results([0.5], [16.0])) == -5.0


@pytest.mark.parametrize("figures", [{}, {"offset_mv": []}, {"offset_mv": [-5.0, -4.0]}])
def test_missing_trip_point_fails(figures):
    with pytest.raises(StudyError, match="offset_mv"):
        study.trip_mv({"rx_dmc_dc": Result(figures)})


# lengths set in a copy

ROLES = os.path.join(os.path.dirname(__file__), "cases", "offset_split", "roles.spice")


def test_lengths_are_read():
    assert study.parse_lengths("QCS=0.17,Q1=0.45") == {"QCS": 0.17, "Q1": 0.45}


def test_length_set_on_one_role_only():
    with open(ROLES) as handle:
        text = handle.read()
    changed = offset_split.varied(offset_split.read_netlist(text), lengths={"QCS": 0.17})
    before = [line for line in text.splitlines() if line.lower().startswith("x")]
    after = [line for line in changed.splitlines() if line.lower().startswith("x")]
    assert len(before) == len(after)
    differ = [(b, a) for b, a in zip(before, after) if b.split() != a.split()]
    assert differ and all(" n1 " in b.lower() and "cs" in b.lower() and "l=0.17u" in a for b, a in differ)


def test_failing_bench_names_cell_candidate_and_condition(tmp_path, capsys):
    netlist = os.path.join(CASES, "unknown_model.spice")
    status = study.main(["--candidate", "broken", "--netlist", netlist, "--out", str(tmp_path), "--jobs", "2"])
    message = capsys.readouterr().err
    assert status == 1
    assert "rx_dmc_sl_1 candidate broken at " in message and " C, dvref " in message
    assert not (tmp_path / "figures.csv").exists()
