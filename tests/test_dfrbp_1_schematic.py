"""dfrbp_1's schematic through benches/dfrbp_1_function.sp at typ and at slow."""

import os

import pytest

from flipcapture import characterise, ngspice

BENCH = "benches/dfrbp_1_function.sp"
SCHEMATIC = "cells/dfrbp_1/dfrbp_1.spice"
END_MARK = "dfrbp_1_function finished"

# figure -> expected level
EXPECTED = {
    "q_reset_start": 0, "qn_reset_start": 1,
    "q_rise_d1": 1,
    "q_fall_d0": 1,
    "q_rise_d0": 0, "qn_rise_d0": 1,
    "q_fall_d1": 0,
    "q_rise_again": 1,
    "q_reset_clk_high": 0, "qn_reset_clk_high": 1,
    "q_before_reset_low": 1,
    "q_reset_clk_low": 0, "qn_reset_clk_low": 1,
    "q_after_release": 1,
}


def bench_deck(corner):
    with open(BENCH) as file:
        title, *body = file.read().splitlines()
    return characterise.header(title, corner, SCHEMATIC) + body


def misses(values, vdd):
    """Figures off their expected rail by more than 10 % of vdd, or missing."""
    found = []
    for name, level in EXPECTED.items():
        if name not in values:
            found.append("%s missing" % name)
        elif abs(values[name] - level * vdd) > 0.1 * vdd:
            found.append("%s = %.3f V, expected %s" % (name, values[name], "high" if level else "low"))
    return found


@pytest.mark.parametrize("corner_name", ["typ", "slow"])
def test_function(corner_name, tmp_path):
    corner = characterise.corners()[corner_name]
    with open(tmp_path / "run.sp", "w") as file:
        file.write("\n".join(bench_deck(corner)) + "\n")
    status, log = ngspice.run(str(tmp_path), "run.sp")
    assert status == 0, log[-2000:]
    values = ngspice.printed(log, END_MARK)
    assert misses(values, corner.vdd) == []


def test_misses_name_a_wrong_level_and_a_missing_figure():
    values = {name: level * 1.2 for name, level in EXPECTED.items()}
    assert misses(values, 1.2) == []
    values["q_rise_d1"] = 1.2 * 0.89
    del values["q_reset_clk_low"]
    assert misses(values, 1.2) == ["q_rise_d1 = 1.068 V, expected high", "q_reset_clk_low missing"]
    values["q_rise_d1"] = 1.2 * 0.91
    assert misses(values, 1.2) == ["q_reset_clk_low missing"]


def test_a_garbled_log_fails():
    with pytest.raises(ngspice.OutputError):
        ngspice.printed("q_rise_d1 = 1.2\nError: no such vector q\n" + END_MARK, END_MARK)
    with pytest.raises(ngspice.OutputError):
        ngspice.printed("q_rise_d1 = 1.2\n", END_MARK)
