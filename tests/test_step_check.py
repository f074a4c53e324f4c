"""Tests of the step check: its bounds, its worst pick, a reference run that fails, and inv_1's slowest edge."""

import math
from dataclasses import replace

import pytest

from flipcapture import combinational, engine, ngspice, step_check
from flipcapture.step_check import Comparison

EXTRACTED = "build/extracted/{cell}.spice"


def typ():
    return engine.corners()["typ"]


# Bounds, with a case just past each and one just inside

@pytest.mark.parametrize("kind, reference, value, passed", [
    ("delay", 0.100, 0.10101, False),        # 1 % of 100 ps is 1 ps
    ("delay", 0.100, 0.10099, True),
    ("transition", 0.020, 0.02051, False),   # 0.5 ps is more than 1 % of 20 ps
    ("transition", 0.020, 0.02049, True),
    ("transition", 0.020, 0.01949, False),
    ("constraint", -0.050, -0.04899, False),
    ("constraint", -0.050, -0.04901, True),
    ("energy", 10.0, 10.201, False),
    ("energy", 10.0, 10.199, True),
    ("energy", -1.5, -1.531, False),
])
def test_bounds(kind, reference, value, passed):
    assert Comparison(kind, "case", value, reference).passed is passed


def test_tail_bound_is_taken_on_its_whole_edge():
    # a tail of nothing against an edge of 21 fJ: 0.4 fJ is within 2 %, 0.43 fJ is not
    assert Comparison("energy", "tail", 0.4, 0.0, 21.0).passed
    assert not Comparison("energy", "tail", 0.43, 0.0, 21.0).passed
    assert not Comparison("energy", "tail", 1e-6, 0.0).passed


@pytest.mark.parametrize("value", [math.nan, math.inf, None])
def test_a_figure_that_is_no_number_fails(value):
    assert not Comparison("delay", "case", value, 0.1).passed


def test_an_unknown_kind_fails():
    with pytest.raises(step_check.StepCheckError, match="no bound"):
        Comparison("slope", "case", 1.0, 1.0).bound


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_taken_against_the_bound_in_either_order(order):
    # 0.4 ps on a 20 ps edge (0.8 of its bound) beats 0.9 ps on a 200 ps edge (0.45 of its bound)
    items = [Comparison("transition", "small", 0.0204, 0.020), Comparison("transition", "large", 0.2009, 0.200),
             Comparison("energy", "pair", 10.1, 10.0)]
    found = step_check.worst(items[::order])
    assert found["transition"].name == "small"
    assert found["energy"].name == "pair"


def test_report_names_the_largest_of_each_kind():
    text = step_check.report([Comparison("delay", "inv_1 edge", 0.1002, 0.1000),
                              Comparison("constraint", "setup", 0.0504, 0.0500)])
    assert "largest delay difference: 0.2000 ps (inv_1 edge)" in text
    assert "largest constraint difference: 0.4000 ps (setup)" in text


# A reference run that fails fails the check

@pytest.mark.parametrize("log, status", [("garbled output with no values\n", 0), ("", 1)])
def test_a_bad_reference_run_fails_the_check(monkeypatch, tmp_path, capsys, log, status):
    real = ngspice.run

    def run(folder, deck):
        with open(f"{folder}/{deck}") as file:
            text = file.read()
        if "tran 0.0005n" in text:
            return status, log
        return real(folder, deck)

    monkeypatch.setattr(ngspice, "run", run)
    assert step_check.main(["--cell", "inv_1", "--work", str(tmp_path), "--jobs", "2"]) == 1
    assert "error:" in capsys.readouterr().err


# inv_1 at the slowest slew and 1 fF, where a coarse grid misses and the engine does not

def test_inv_1_at_the_slowest_slew_and_lightest_load(tmp_path):
    corner = typ()
    netlist = EXTRACTED.format(cell="inv_1")
    ports = engine.read_netlist("inv_1", netlist)
    coarse = replace(engine.SETTINGS, options=".option method=gear trtol=1 reltol=1e-4", grid_ns=0.2)
    found = {}
    for name, settings in (("engine", engine.SETTINGS), ("reference", engine.REFERENCE), ("coarse", coarse)):
        for rising in (True, False):
            found[(name, rising)] = combinational.timing_job(
                "inv_1", corner, netlist, ports, "A", "Y", {}, rising, engine.SLEWS_NS[-1], (engine.LOADS_PF[0],),
                str(tmp_path / f"{name}_{rising}"), False, settings)
    for rising in (True, False):
        for figure in ("delay", "transition"):
            kind = "delay" if figure == "delay" else "transition"
            reference = found[("reference", rising)][figure][0]
            assert Comparison(kind, "engine", found[("engine", rising)][figure][0], reference).passed
    misses = [Comparison("transition", "coarse", found[("coarse", rising)]["transition"][0],
                         found[("reference", rising)]["transition"][0]).passed for rising in (True, False)]
    assert not all(misses)
