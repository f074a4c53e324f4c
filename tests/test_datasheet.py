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
