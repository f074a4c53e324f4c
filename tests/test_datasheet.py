"""Tests of the datasheet writer's readers and picks."""

import os

import pytest

from conftest import ROOT
from flipcapture import datasheet
from flipcapture.datasheet import DatasheetError, Value

CASES = os.path.join(ROOT, "tests", "cases", "datasheet")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_offset_log_read():
    figures, cases = datasheet.read_offset_log(case("offset_typ.out"), "typ")
    assert figures["total_offset_mv"] == pytest.approx(22.86)
    assert figures["sensitivity_mv"] == 25
    assert cases == ("sf_high", "fs_low")


@pytest.mark.parametrize("name, message", [
    ("offset_no_total.out", "typ: no total_offset_mv"),
    ("offset_garbled.out", "cannot read 'cm_offset_mv = 6.2.04'"),
    ("offset_no_cases.out", "no line naming the stick-high and stick-low cases"),
])
def test_offset_log_bad(name, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_offset_log(case(name), "typ")


def test_values_keep_dc_rows():
    values = datasheet.read_values(os.path.join(CASES, "values.csv"))
    assert [value.row for value in values] == ["dmc_gain_typ", "dmc_gain_typ", "dmc_supply_typ"]


@pytest.mark.parametrize("name, message", [
    ("values_garbled.csv", "line 2 has no number"),
    ("values_no_unit.csv", "does not start with the columns"),
    ("none.csv", "cannot read"),
])
def test_values_bad(name, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(os.path.join(CASES, name))


@pytest.mark.parametrize("name, message", [
    ("transfer_no_stick_low.csv", "has no stick_low curve"),
    ("transfer_garbled.csv", "line 3 cannot be read"),
])
def test_curves_bad(name, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_curves(os.path.join(CASES, name))


def test_worst_both_orders():
    low, high = Value("r", "a", 13.2, "V/V"), Value("r", "b", 20.8, "V/V")
    assert datasheet.worst([low, high], (10, None, "")) is low
    assert datasheet.worst([high, low], (10, None, "")) is low
    assert datasheet.worst([low, high], (None, 60, "")) is high
    assert datasheet.worst([high, low], (None, 60, "")) is high
    with pytest.raises(DatasheetError):
        datasheet.worst([], (None, 60, ""))


def test_misses_just_past_each_limit():
    assert not datasheet.misses(10.0, (10, None, ""))
    assert datasheet.misses(9.999, (10, None, ""))
    assert not datasheet.misses(50.0, (None, 50, ""))
    assert datasheet.misses(50.001, (None, 50, ""))


def test_missing_condition_folder(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read .*typ_dvref_-0.1/command.log"):
        datasheet.read_conditions(str(tmp_path))


# the transient part

def bench_folder(tmp_path, bench, folder, name):
    path = tmp_path / bench / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(case(name))
    return str(tmp_path)


def test_amplitude_log_read(tmp_path):
    spec = bench_folder(tmp_path, "rx_dmc_amplitude", "typ_dvref_0", "amplitude_typ.out")
    figures = datasheet.read_bench_log(spec, "rx_dmc_amplitude", "typ_dvref_0", datasheet.amplitude_names())
    assert figures["rise25_ns"] == pytest.approx(1.032161)
    assert figures["fall300_ns"] == pytest.approx(0.4549502)
    assert len(figures) == 10


@pytest.mark.parametrize("bench, name, names, message", [
    ("rx_dmc_amplitude", "amplitude_no_fall300.out", None, "rx_dmc_amplitude at slow_dvref_0_temp_-40 printed no fall300_ns"),
    ("rx_dmc_settle", "settle_not_settled.out", datasheet.SETTLE_FIGURES, "rx_dmc_settle at slow_dvref_0_temp_-40 printed no settle_us, settle_end_na"),
    ("rx_dmc_settle", "settle_error.out", datasheet.SETTLE_FIGURES, "ngspice reported: Error: no such vector"),
    ("rx_dmc_settle", "settle_truncated.out", datasheet.SETTLE_FIGURES, "stops before 'rx_dmc_settle finished'"),
])
def test_bench_log_bad(tmp_path, bench, name, names, message):
    spec = bench_folder(tmp_path, bench, "slow_dvref_0_temp_-40", name)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_bench_log(spec, bench, "slow_dvref_0_temp_-40", names or datasheet.amplitude_names())


def test_missing_bench_log(tmp_path):
    with pytest.raises(DatasheetError, match="rx_dmc_settle at typ_dvref_0: cannot read"):
        datasheet.read_bench_log(str(tmp_path), "rx_dmc_settle", "typ_dvref_0", datasheet.SETTLE_FIGURES)


def test_values_keep_transient_rows():
    values = datasheet.read_values(os.path.join(CASES, "values.csv"), datasheet.TRANSIENT_ROWS)
    assert [value.row for value in values] == ["dmc_delay100_typ"]


def test_sleep_value_needs_exactly_one():
    one = [Value("dmc_sleep_typ", "typ dvref=0", 0.064, "nA"), Value("dmc_sleep_typ", "typ dvref=0.1", 0.066, "nA")]
    assert datasheet.sleep_value(one, "typ") == 0.064
    with pytest.raises(DatasheetError, match="0 sleep values at slow dvref=0 temp=125"):
        datasheet.sleep_value(one, "slow 125 C")
    with pytest.raises(DatasheetError, match="2 sleep values at typ dvref=0"):
        datasheet.sleep_value(one + one[:1], "typ")
