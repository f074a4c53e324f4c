"""The flip-flops' schematics through their function benches (benches/CELL_function.sp) at typ and at slow."""

import pytest

from flipcapture import engine, ngspice

# cell -> figure -> expected level
EXPECTED = {
    "dfrbp_1": {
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
    },
    "sdfrbp_1": {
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
    },
}


def end_mark(cell):
    return f"{cell}_function finished"


def bench_deck(cell, corner):
    with open(f"benches/{cell}_function.sp") as file:
        title, *body = file.read().splitlines()
    return engine.header(title, corner, f"cells/{cell}/{cell}.spice") + body


def misses(cell, values, vdd):
    """Figures off their expected rail by more than 10 % of vdd, or missing."""
    found = []
    for name, level in EXPECTED[cell].items():
        if name not in values:
            found.append("%s missing" % name)
        elif abs(values[name] - level * vdd) > 0.1 * vdd:
            found.append("%s = %.3f V, expected %s" % (name, values[name], "high" if level else "low"))
    return found


@pytest.mark.parametrize("cell", sorted(EXPECTED))
@pytest.mark.parametrize("corner_name", ["typ", "slow"])
def test_function(cell, corner_name, tmp_path):
    corner = engine.corners()[corner_name]
    with open(tmp_path / "run.sp", "w") as file:
        file.write("\n".join(bench_deck(cell, corner)) + "\n")
    status, log = ngspice.run(str(tmp_path), "run.sp")
    assert status == 0, log[-2000:]
    values = ngspice.printed(log, end_mark(cell))
    assert misses(cell, values, corner.vdd) == []


def test_misses_name_a_wrong_level_and_a_missing_figure():
    values = {name: level * 1.2 for name, level in EXPECTED["sdfrbp_1"].items()}
    assert misses("sdfrbp_1", values, 1.2) == []
    values["q_si1"] = 1.2 * 0.89
    values["q_si0"] = 1.2 * 0.11
    del values["q_fall_hold0_scan"]
    assert misses("sdfrbp_1", values, 1.2) == ["q_si1 = 1.068 V, expected high", "q_si0 = 0.132 V, expected low",
                                               "q_fall_hold0_scan missing"]
    values["q_si1"] = 1.2 * 0.91
    values["q_si0"] = 1.2 * 0.09
    assert misses("sdfrbp_1", values, 1.2) == ["q_fall_hold0_scan missing"]


def test_a_garbled_log_fails():
    with pytest.raises(ngspice.OutputError):
        ngspice.printed("q_si1 = 1.2\nError: no such vector q\n" + end_mark("sdfrbp_1"), end_mark("sdfrbp_1"))
    with pytest.raises(ngspice.OutputError):
        ngspice.printed("q_si1 = 1.2\n", end_mark("sdfrbp_1"))
