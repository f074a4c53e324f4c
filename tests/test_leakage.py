"""Tests of the leakage recompute's comparison and its reading of Liberty."""

import os

import pytest

from flipcapture import leakage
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
