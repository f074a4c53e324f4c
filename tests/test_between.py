"""Tests of the between-points comparison: interpolation, the miss rule and the worst pick."""

import os

import pytest

from flipcapture import between, engine, library
from conftest import ROOT

SLEWS = [0.01, 0.03, 0.1]
LOADS = [0.001, 0.004, 0.01]
VALUES = [[0.40, 0.45, 0.51], [0.41, 0.46, 0.52], [0.45, 0.50, 0.56]]


def test_midpoints():
    assert between.midpoints([0.01, 0.03, 0.1]) == pytest.approx([0.02, 0.065])


def test_interpolation_at_points_and_between():
    assert between.interpolate(SLEWS, LOADS, VALUES, 0.03, 0.004) == pytest.approx(0.46)
    assert between.interpolate(SLEWS, LOADS, VALUES, 0.1, 0.01) == pytest.approx(0.56)
    assert between.interpolate(SLEWS, LOADS, VALUES, 0.02, 0.0025) == pytest.approx((0.40 + 0.45 + 0.41 + 0.46) / 4)
    # unequal steps on both axes
    assert between.interpolate(SLEWS, LOADS, VALUES, 0.065, 0.007) == pytest.approx((0.46 + 0.52 + 0.50 + 0.56) / 4)


def test_outside_the_table_fails():
    with pytest.raises(between.BetweenError, match="outside the table"):
        between.interpolate(SLEWS, LOADS, VALUES, 0.2, 0.004)


@pytest.mark.parametrize("table, measured, missed", [
    (1.0 * 1.049, 1.0, False), (1.0 * 1.051, 1.0, True), (0.95 - 0.0025, 1.0, True),
    (0.0305, 0.0320, False), (0.0290, 0.0320, True),
])
def test_five_percent_or_two_picoseconds(table, measured, missed):
    assert between.misses(table, measured) is missed


@pytest.mark.parametrize("order", [0, 1])
def test_worst_by_magnitude(order):
    errors = [(0.03, "a"), (-0.07, "b"), (0.05, "c")]
    if order:
        errors.reverse()
    assert between.worst(errors) == (-0.07, "b")


def test_worst_of_nothing_fails():
    with pytest.raises(between.BetweenError):
        between.worst([])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(between.BetweenError, match="cannot read"):
        between.read_tables(str(tmp_path / "none.lib"))
    assert between.main(["--lib", str(tmp_path / "{library}.lib"), "--corner", "typ",
                         "-o", str(tmp_path / "out.csv")]) == 1


# logic cells, tie cell and filler
LIBERTY = os.path.join(ROOT, "tests", "cases", "between", "logic_cells.lib")


def test_arcs_of_each_cell():
    cells, _ = between.read_tables(LIBERTY)
    assert [(pin, output, sense) for pin, output, sense, _ in between.arcs_to_compare("inv_1", cells, LIBERTY)] == [
        ("A", "Y", "negative_unate")]
    assert between.arcs_to_compare("tiehilo", cells, LIBERTY) == []
    assert between.arcs_to_compare("fill_1", cells, LIBERTY) == []


@pytest.mark.parametrize("cell, says", [
    ("inv_4", "inv_4 in .*: A->Y has 0 fall_transition tables, not one"),
    ("buf_2", "has no cell buf_2"),
])
def test_missing_arc_or_cell_fails(cell, says):
    cells, _ = between.read_tables(LIBERTY)
    with pytest.raises(between.BetweenError, match=says):
        between.arcs_to_compare(cell, cells, LIBERTY)


# The inverter's falling input gives its cell_rise, at the one midpoint of a 2 x 2 table
def test_inverter_between_points(tmp_path):
    corner = engine.corners(os.path.join(ROOT, "signoff", "flipcapture.limits.toml"))["typ"]
    _, tables = between.read_tables(LIBERTY)
    rows = between.compare("inv_1", corner, tables, os.path.join(ROOT, "cells", "inv_1", "inv_1.spice"),
                           str(tmp_path), 2)
    assert sorted(row[3] for row in rows) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert all(row[2] == "A->Y" and row[4:6] == pytest.approx((0.02, 0.0025)) and row[7] > 0 for row in rows)


def test_cells_without_arcs_are_reported_and_compare_nothing(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(library, "CELLS", {name: library.CELLS[name] for name in ("tiehilo", "fill_1")})
    liberty = os.path.join(ROOT, "tests", "cases", "between", "no_arcs.lib")
    assert between.main(["--corner", "typ", "--lib", liberty, "-o", str(tmp_path / "out.csv")]) == 1
    captured = capsys.readouterr()
    assert "tiehilo at typ: its function gives no arc, so there is no midpoint to compare" in captured.out
    assert "fill_1 at typ: its function gives no arc" in captured.out
    assert "error: no midpoint was compared" in captured.err


def test_cell_that_the_library_does_not_list_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(library, "CELLS", {"tiehilo": library.CELLS["tiehilo"]})
    assert between.main(["--corner", "typ", "--lib", LIBERTY, "-o", str(tmp_path / "out.csv")]) == 1
    assert "holds inv_1, inv_4, fill_1, which flipcapture/library.py does not list" in capsys.readouterr().err
