"""sdfrbp_1's schematic through benches/sdfrbp_1_function.sp at typ and at slow."""

import pytest

from flipcapture import characterise, ngspice

BENCH = "benches/sdfrbp_1_function.sp"
SCHEMATIC = "cells/sdfrbp_1/sdfrbp_1.spice"
END_MARK = "sdfrbp_1_function finished"

# figure -> expected level
EXPECTED = {
    "q_reset_start": 0, "qn_reset_start": 1,
    "q_d1": 1,
    "q_fall_hold1": 1,
    "q_d0": 0, "qn_d0": 1,
    "q_fall_hold0": 0,
    "q_si1": 1, "qn_si1": 0,
    "q_fall_hold1_scan": 1,
    "q_si0": 0, "qn_si0": 1,
    "q_fall_hold0_scan": 0,
    "q_before_reset_high": 1,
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
    values["q_si1"] = 1.2 * 0.89
    values["q_si0"] = 1.2 * 0.11
    del values["q_fall_hold0_scan"]
    assert misses(values, 1.2) == ["q_si1 = 1.068 V, expected high", "q_si0 = 0.132 V, expected low",
                                   "q_fall_hold0_scan missing"]
    values["q_si1"] = 1.2 * 0.91
    values["q_si0"] = 1.2 * 0.09
    assert misses(values, 1.2) == ["q_fall_hold0_scan missing"]


def test_a_garbled_log_fails():
    with pytest.raises(ngspice.OutputError):
        ngspice.printed("q_si1 = 1.2\nError: no such vector q\n" + END_MARK, END_MARK)
    with pytest.raises(ngspice.OutputError):
        ngspice.printed("q_si1 = 1.2\n", END_MARK)
