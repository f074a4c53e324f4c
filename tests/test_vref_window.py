import os

import pytest

from flipcapture import vref_window
from flipcapture.vref_window import BenchError, Row, judge, parse_output, reach, select_rows, slower_end

CASES = os.path.join(os.path.dirname(__file__), "cases", "vref_window")


def read(name):
    with open(os.path.join(CASES, name)) as file:
        return file.read()


# ngspice output

def test_good_output():
    result = parse_output(read("dc_good.out"), "rx_dmc_dc")
    assert result.figures["gain"] == [pytest.approx(18.62017), pytest.approx(18.62017)]
    assert result.figures["idd_ua"] == [pytest.approx(34.41909)]
    assert result.failed_measures == []


def test_failed_measure_is_kept_apart():
    result = parse_output(read("delay_no_fall.out"), "rx_dmc_delay")
    assert result.failed_measures == ["fall100", "fall50", "fall50_offset"]
    assert result.figures["delay100_ns"] == [pytest.approx(0.5133004)]


def test_error_line_fails():
    with pytest.raises(BenchError, match="unknown subckt"):
        parse_output(read("dc_error.out"), "rx_dmc_dc")


def test_truncated_output_fails():
    with pytest.raises(BenchError, match="stops before"):
        parse_output(read("dc_truncated.out"), "rx_dmc_dc")


def test_garbled_number_fails():
    with pytest.raises(BenchError, match="cannot read"):
        parse_output(read("dc_garbled.out"), "rx_dmc_dc")


def test_empty_output_fails():
    with pytest.raises(BenchError):
        parse_output("", "rx_dmc_dc")


# judging rows

def results_of(bench, text):
    return {bench: parse_output(text, bench)}


def test_just_past_max_misses():
    row = Row("dmc_delay100_typ", "rx_dmc_delay", "delay100_ns", high=0.6)
    at_limit = "delay100_ns = 0.6\ndelay100_ns = 0.5\nrx_dmc_delay finished\n"
    past = "delay100_ns = 0.5\ndelay100_ns = 0.6001\nrx_dmc_delay finished\n"
    assert judge([row], results_of("rx_dmc_delay", at_limit)) == []
    assert judge([row], results_of("rx_dmc_delay", past)) == [("dmc_delay100_typ", "0.6001")]


def test_just_past_min_misses():
    row = Row("dmc_gain_typ", "rx_dmc_dc", "gain", low=15)
    assert judge([row], results_of("rx_dmc_dc", "gain = 15\nrx_dmc_dc finished\n")) == []
    assert judge([row], results_of("rx_dmc_dc", "gain = 14.99\nrx_dmc_dc finished\n")) == [("dmc_gain_typ", "14.99")]


def test_failed_measure_misses_every_row_of_its_bench():
    rows = [Row("dmc_delay100_typ", "rx_dmc_delay", "delay100_ns", high=0.6),
            Row("dmc_delay50_typ", "rx_dmc_delay", "delay50_ns", high=0.9)]
    misses = judge(rows, {"rx_dmc_delay": parse_output(read("delay_no_fall.out"), "rx_dmc_delay")})
    assert [name for name, _ in misses] == ["dmc_delay100_typ", "dmc_delay50_typ"]
    assert "fall100" in misses[0][1]


def test_figure_never_printed_fails():
    row = Row("dmc_wake_typ", "rx_dmc_wake", "wake_ns", high=2)
    with pytest.raises(BenchError, match="wake_ns was not printed"):
        judge([row], results_of("rx_dmc_wake", "y_glitch_mv = 1\nrx_dmc_wake finished\n"))


# the window

def test_reach_stops_at_first_miss():
    held = {-1: True, -2: True, -3: False, -4: True, 1: True, 2: False}
    assert reach(held, -1, 10) == 2
    assert reach(held, 1, 10) == 1


def test_reach_is_capped_by_the_search():
    held = {step: True for step in range(-5, 6)}
    assert reach(held, -1, 5) == 5


def test_slower_end_either_order():
    assert slower_end((-100, 3.2), (100, 1.1)) == (-100, 3.2)
    assert slower_end((-100, 1.1), (100, 3.2)) == (100, 3.2)


# rows of a corner

LIMITS = {"spec": [
    {"name": "gain_typ", "figure": "rx_dmc_dc.gain", "min": 15, "corners": ["typ"]},
    {"name": "gain_slow", "figure": "rx_dmc_dc.gain", "min": 10, "corners": ["slow"], "at": {"temp": [-40, 125]}},
    {"name": "delay_hot", "figure": "rx_dmc_delay.delay100_ns", "max": 1.2, "corners": ["slow"], "at": {"temp": 125}},
    {"name": "delay_cold", "figure": "rx_dmc_delay.delay100_ns", "max": 2.5, "corners": ["slow"], "at": {"temp": -40}},
    {"name": "offset_slow", "figure": "rx_dmc_offset.total_offset_mv", "max": 35, "corners": ["slow"]},
    {"name": "window_slow", "figure": "rx_dmc_vref.half_range_mv", "min": 100, "corners": ["slow"]},
    {"name": "dd_gain", "figure": "rx_dd_dc.gain", "min": 10, "corners": ["slow"]},
]}
CONFIG = {"bench": [{"name": "rx_dmc_dc", "deck": "benches/rx_dmc_dc.sp"},
                    {"name": "rx_dmc_delay", "deck": "benches/rx_dmc_delay.sp"},
                    {"name": "rx_dmc_vref", "command": "python3 -m flipcapture.vref_window"}]}


def test_rows_of_slow_cold():
    rows, left_out, _ = select_rows(LIMITS, CONFIG, "slow", -40.0)
    assert [row.name for row in rows] == ["gain_slow", "delay_cold"]
    assert left_out == ["offset_slow"]


def test_rows_of_slow_hot():
    rows, _, _ = select_rows(LIMITS, CONFIG, "slow", 125.0)
    assert [row.name for row in rows] == ["gain_slow", "delay_hot"]


def test_no_rows_fails():
    with pytest.raises(BenchError, match="no rx_dmc_ row"):
        select_rows(LIMITS, CONFIG, "hotfast", 125.0)


def test_missing_corner_fails(capsys, monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert vref_window.main(["--out", "unused"]) == 1
    assert "needs --corner" in capsys.readouterr().err


def test_unknown_corner_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert vref_window.main(["--corner", "nokit", "--out", str(tmp_path)]) == 1
    assert "corner nokit" in capsys.readouterr().err


def test_worst_miss_either_order():
    row = Row("dmc_delay100_typ", "rx_dmc_delay", "delay100_ns", high=0.6)
    for text in ("delay100_ns = 0.7\ndelay100_ns = 0.65\n", "delay100_ns = 0.65\ndelay100_ns = 0.7\n"):
        assert judge([row], results_of("rx_dmc_delay", text + "rx_dmc_delay finished\n")) == [("dmc_delay100_typ", "0.7")]
    row = Row("dmc_gain_typ", "rx_dmc_dc", "gain", low=15)
    for text in ("gain = 14\ngain = 12\n", "gain = 12\ngain = 14\n"):
        assert judge([row], results_of("rx_dmc_dc", text + "rx_dmc_dc finished\n")) == [("dmc_gain_typ", "12")]


def test_sweep_that_never_trips_is_no_offset():
    # Y held low by SLEEP, so the sweep never crosses VDD/2
    result = parse_output(read("dc_no_trip.out"), "rx_dmc_dc")
    assert result.failed_measures == ["trip", "gain"]
    assert "offset_mv" not in result.figures
    row = Row("dmc_gain_typ", "rx_dmc_dc", "gain", low=15)
    assert judge([row], {"rx_dmc_dc": result})[0][0] == "dmc_gain_typ"
