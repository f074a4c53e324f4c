"""Tests of the leakage recompute's comparison and its reading of Liberty."""

import os

import pytest

from flipcapture import engine, leakage
from conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases", "leakage")
INPUTS = ["A", "SLEEP"]
OWN = {"!A&!SLEEP": 4.0e7, "!A&SLEEP": 70.0, "A&!SLEEP": 5.0e7, "A&SLEEP": 80.0}


def entries(**changed):
    found = [(state, value) for state, value in OWN.items()]
    return [(state, changed.get(state.replace("!", "n").replace("&", "_"), value)) for state, value in found]


def test_states_from_the_function():
    assert leakage.states("rx_dmc_sl_1") == ["!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"]
    assert leakage.states("tap_1") == []


def test_equal_entries_pass():
    problems, lines = leakage.compare("rx_dmc_sl_1", entries(), OWN, INPUTS)
    assert problems == [] and len(lines) == 4


@pytest.mark.parametrize("value, fails", [(88.0 - 0.08, False), (88.0 + 0.08, True),
                                          (72.0 + 0.08, False), (72.0 - 0.08, True)])
def test_ten_percent_either_side(value, fails):
    problems, _ = leakage.compare("rx_dmc_sl_1", entries(A_SLEEP=value), OWN, INPUTS)
    assert bool(problems) == fails
    if fails:
        assert "A&SLEEP" in problems[0] and "more than 10 % from the recomputed" in problems[0]


def test_halved_value_fails():
    problems, _ = leakage.compare("rx_dmc_sl_1", entries(A_SLEEP=40.0), OWN, INPUTS)
    assert problems == ["rx_dmc_sl_1 when A&SLEEP: Liberty gives 40 pW, more than 10 % from the recomputed 80 pW (-50.0 %)"]


def test_missing_state_fails():
    found = [entry for entry in entries() if entry[0] != "!A&SLEEP"]
    problems, _ = leakage.compare("rx_dmc_sl_1", found, OWN, INPUTS)
    assert problems == ["rx_dmc_sl_1: missing when-state !A&SLEEP"]


@pytest.mark.parametrize("extra, says", [
    (("SLEEP", 75.0), "extra when-state 'SLEEP', which covers 2 input combinations"),
    (("A&!A", 1.0), "covers 0 input combinations"),
    (("SLEEP&!A", 70.0), "given twice"),
    (("A&B", 1.0), "cannot read when 'A&B'"),
    (("A&&", 1.0), "cannot read when 'A&&'"),
    ((None, 1.0), "has no when-state"),
])
def test_extra_or_garbled_state_fails(extra, says):
    problems, _ = leakage.compare("rx_dmc_sl_1", entries() + [extra], OWN, INPUTS)
    assert len(problems) == 1 and says in problems[0]


def test_order_of_states_does_not_matter():
    problems, _ = leakage.compare("rx_dmc_sl_1", list(reversed(entries())), OWN, INPUTS)
    assert problems == []


def test_reads_liberty_entries():
    found = leakage.liberty_entries(os.path.join(CASES, "two_cells.lib"))
    assert found == {"tap_1": [], "rx_dmc_sl_1": [("!A&!SLEEP", 4.0e7), ("A&SLEEP", 80.0)]}


@pytest.mark.parametrize("name, says", [("missing.lib", "cannot read"), ("garbled.lib", "liberty-parser cannot read"),
                                        ("no_value.lib", "no number as its value")])
def test_bad_liberty_fails(name, says):
    with pytest.raises(leakage.LeakageError, match=says):
        leakage.liberty_entries(os.path.join(CASES, name))


@pytest.mark.parametrize("order", [0, 1])
def test_greatest_sleep_state(order):
    found = [("A&SLEEP", 76.2), ("!A&SLEEP", 73.4), ("A&!SLEEP", 5.5e7)]
    if order:
        found.reverse()
    assert leakage.greatest_state(found, "SLEEP", 1) == ("A&SLEEP", 76.2)
    assert leakage.greatest_state(found, "SLEEP", 0) == ("A&!SLEEP", 5.5e7)


def test_no_state_at_the_level_fails():
    with pytest.raises(leakage.LeakageError, match="no leakage entry with SLEEP at 1"):
        leakage.greatest_state([("A&!SLEEP", 5.5e7)], "SLEEP", 1)


# a cell with no inputs, and cells with no function
NETLISTS = os.path.join(ROOT, "tests", "cases", "characterise")


def schematic(cell):
    return os.path.join(ROOT, "cells", cell, cell + ".spice")


def test_states_of_cells_without_inputs():
    assert leakage.states("tiehilo") == [""]
    assert leakage.states("inv_1") == ["!A", "A"]
    assert leakage.states("fill_1") == []


def test_reads_cell_figures():
    entries, figures = leakage.read_liberty(os.path.join(CASES, "logic_cells.lib"))
    assert entries == {"tiehilo": [], "inv_1": [("!A", 40.0), ("A", 80.0)], "fill_1": []}
    assert figures == {"tiehilo": 36.7, "inv_1": 60.0, "fill_1": None}
    with pytest.raises(leakage.LeakageError, match="the cell_leakage_power of tiehilo is no number"):
        leakage.read_liberty(os.path.join(CASES, "garbled_cell_figure.lib"))


@pytest.mark.parametrize("value, fails", [(44.0 - 0.04, False), (44.0 + 0.04, True),
                                          (36.0 + 0.04, False), (36.0 - 0.04, True)])
def test_tie_cell_ten_percent_either_side(value, fails):
    problems, lines = leakage.compare("tiehilo", [(None, value)], {"": 40.0}, [])
    assert bool(problems) == fails
    assert lines[0].startswith("tiehilo (no inputs): Liberty")


@pytest.mark.parametrize("entries, says", [
    ([], "tiehilo: missing when-state (no inputs)"),
    ([(None, 40.0), ("1", 40.0)], "when-state '1' is given twice"),
    ([(None, 40.0), ("A", 40.0)], "cannot read when 'A'"),
    ([(None, 40.0), ("0", 40.0)], "covers 0 input combinations"),
])
def test_tie_cell_missing_or_extra_figure_fails(entries, says):
    problems, _ = leakage.compare("tiehilo", entries, {"": 40.0}, [])
    assert len(problems) == 1 and says in problems[0]


def test_tie_cell_against_its_own_run(tmp_path):
    corner = engine.corners(os.path.join(ROOT, "signoff", "flipcapture.limits.toml"))["typ"]
    own = leakage.recompute("tiehilo", corner, schematic("tiehilo"), str(tmp_path / "own"))
    assert list(own) == [""] and own[""] > 0
    problems, lines, count = leakage.check_cell("tiehilo", corner, [], own[""] * 1.05, schematic("tiehilo"),
                                                str(tmp_path / "check"))
    assert (problems, len(lines), count) == ([], 1, 1)
    problems, _, _ = leakage.check_cell("tiehilo", corner, [], None, schematic("tiehilo"), str(tmp_path / "none"))
    assert problems == ["tiehilo: missing when-state (no inputs)"]


# A cell with no function is reported by name, never passed over
def test_filler_is_reported():
    for netlist in (schematic("fill_1"), os.path.join(NETLISTS, "fill_extracted.spice")):
        for figure in (None, 0.0):
            assert leakage.without_logic("fill_1", [], figure, netlist) == (
                [], ["fill_1: no function and no device, so no leakage state is recomputed"])


@pytest.mark.parametrize("netlist, entries, figure, says", [
    ("fill_with_device.spice", [], None, "holds X0, but the cell has no function"),
    ("fill_extracted.spice", [("A", 1.0)], None, "1 leakage_power groups for a cell with no function"),
    ("fill_extracted.spice", [], 0.5, "cell_leakage_power 0.5 pW for a cell with no device"),
])
def test_filler_with_leakage_fails(netlist, entries, figure, says):
    problems, lines = leakage.without_logic("fill_1", entries, figure, os.path.join(NETLISTS, netlist))
    assert len(problems) == 1 and says in problems[0] and lines == []


def test_filler_without_a_netlist_fails(tmp_path):
    with pytest.raises(leakage.LeakageError, match="fill_1: no extracted netlist"):
        leakage.without_logic("fill_1", [], None, str(tmp_path / "fill_1.spice"))


# sdfrbp_1: every input combination with both stored values, and only Q = 0 while RESET_B is low

SCAN_SCHEMATIC = os.path.join(ROOT, "cells", "sdfrbp_1", "sdfrbp_1.spice")


def test_scan_flop_states():
    states = leakage.states("sdfrbp_1")
    assert len(states) == 48 and states[0] == "!D&!SI&!SE&!CLK&!RESET_B&!Q"
    assert leakage.state_pins("sdfrbp_1") == ["D", "SI", "SE", "CLK", "RESET_B", "Q"]


def test_scan_flop_entries_against_its_own_states():
    own = {state: 400.0 for state in leakage.states("sdfrbp_1")}
    pins = leakage.state_pins("sdfrbp_1")
    found = [(state, value) for state, value in own.items()]
    assert leakage.compare("sdfrbp_1", found, own, pins)[0] == []
    cut = [entry for entry in found if entry[0] != "D&!SI&SE&CLK&RESET_B&Q"]
    assert leakage.compare("sdfrbp_1", cut, own, pins)[0] == ["sdfrbp_1: missing when-state D&!SI&SE&CLK&RESET_B&Q"]
    # a when without SI covers two states
    merged = cut + [("D&SE&CLK&RESET_B&Q", 400.0)]
    problems = leakage.compare("sdfrbp_1", merged, own, pins)[0]
    assert problems[0] == "sdfrbp_1: extra when-state 'D&SE&CLK&RESET_B&Q', which covers 2 input combinations, not one"


def test_scan_flop_holds_every_state_at_its_dc_point(tmp_path):
    corner = engine.corners(os.path.join(ROOT, "signoff", "flipcapture.limits.toml"))["typ"]
    own = leakage.recompute("sdfrbp_1", corner, SCAN_SCHEMATIC, str(tmp_path))
    assert sorted(own) == sorted(leakage.states("sdfrbp_1"))
    assert all(100.0 < value < 2000.0 for value in own.values())
