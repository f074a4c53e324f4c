import os

import pytest

from flipcapture.vref_window import run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "rx_dmc_sl_1", "rx_dmc_sl_1.spice")
MODELS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models")


def header(process, vdd, temp):
    return [f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".temp {temp}", f".param vdd={vdd}"]


def test_gain_against_ac(tmp_path):
    result = run_deck("rx_dmc_gain_ac", os.path.join(ROOT, "benches", "rx_dmc_gain_ac.sp"), 0,
                      str(tmp_path), header("tt", 1.2, 25), SCHEMATIC)
    slope = result.figures["gain"][-1]
    small_signal = result.figures["gain_ac"][-1]
    assert slope > 10
    assert small_signal == pytest.approx(slope, rel=0.10)


def test_sleep_current_against_device_sum(tmp_path):
    deck = os.path.join(ROOT, "benches", "rx_dmc_sleep_split.sp")
    result = run_deck("rx_dmc_sleep_split", deck, 100, str(tmp_path / "split"), header("ff", 1.32, 125), SCHEMATIC)
    total = result.figures["sleep_na"][0]
    parts = ("sleep_inverter_na", "output_inverter_na", "park_na", "mirror_na")
    device_sum = sum(result.figures[name][0] for name in parts)
    assert total > 1
    assert device_sum == pytest.approx(total, rel=0.10)

    swept = run_deck("rx_dmc_sleep", os.path.join(ROOT, "benches", "rx_dmc_sleep.sp"), 100,
                     str(tmp_path / "sweep"), header("ff", 1.32, 125), SCHEMATIC)
    assert swept.figures["sleep_na"][0] == pytest.approx(total, rel=0.02)


@pytest.mark.parametrize("stub, worst_input", [("falling", -0.3), ("rising", 0.3)])
def test_sleep_bench_takes_the_worst_input(tmp_path, stub, worst_input):
    netlist = os.path.join(ROOT, "tests", "cases", "sleep_worst", stub + ".spice")
    result = run_deck("rx_dmc_sleep", os.path.join(ROOT, "benches", "rx_dmc_sleep.sp"), 0,
                      str(tmp_path), header("tt", 1.2, 25), netlist)
    vref = 0.6
    current_na = 10 * (1.5 - (vref + worst_input)) if stub == "falling" else 10 * (vref + worst_input)
    assert result.figures["sleep_na"][0] == pytest.approx(current_na, rel=1e-3)
