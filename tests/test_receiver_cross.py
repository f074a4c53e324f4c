import os

import pytest

from flipcapture.vref_window import header_lines as header, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "rx_dmc_sl_1", "rx_dmc_sl_1.spice")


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


def test_dvref_moves_the_reference(tmp_path):
    # VREF must land at VDD/2 - 100 mV, so the trip point sits near 0.5 V and not near 0.6 V or 0.4999 V
    result = run_deck("rx_dmc_dc", os.path.join(ROOT, "benches", "rx_dmc_dc.sp"), -100,
                      str(tmp_path), header("tt", 1.2, 25), SCHEMATIC)
    assert result.figures["trip"][0] == pytest.approx(0.5, abs=0.02)
    assert result.figures["offset_mv"][0] == pytest.approx(1e3 * (result.figures["trip"][0] - 0.5), abs=0.01)


def test_offset_runs_drive_against_the_edge(tmp_path):
    # 35 mV against a 50 mV step leaves 15 mV of drive, so both edges must be slower than the plain 50 mV runs
    result = run_deck("rx_dmc_delay", os.path.join(ROOT, "benches", "rx_dmc_delay.sp"), 0,
                      str(tmp_path), header("tt", 1.2, 25), SCHEMATIC)
    figures = {name: values[0] for name, values in result.figures.items()}
    assert figures["rise50_offset_ns"] > 1.2 * figures["rise50_ns"]
    assert figures["fall50_offset_ns"] > 1.2 * figures["fall50_ns"]
    assert figures["rise100_ns"] < figures["rise50_ns"]
    assert figures["fall100_ns"] < figures["fall50_ns"]


EXTRACTED = os.path.join(ROOT, "build", "extracted", "rx_dmc_sl_1.spice")
SETTLE = os.path.join(ROOT, "benches", "rx_dmc_settle.sp")


@pytest.mark.parametrize("process, vdd, temp", [("tt", 1.2, 25), ("ss", 1.08, 125), ("ss", 1.08, -40)])
def test_settle_end_against_sleep_bench(tmp_path, process, vdd, temp):
    # the end of the gear transient against the sleep bench's DC figure, within 10 %, on the extracted netlist
    assert os.path.exists(EXTRACTED), "make build/extracted/rx_dmc_sl_1.spice first"
    settle = run_deck("rx_dmc_settle", SETTLE, 0, str(tmp_path / "settle"), header(process, vdd, temp), EXTRACTED)
    sleep = run_deck("rx_dmc_sleep", os.path.join(ROOT, "benches", "rx_dmc_sleep.sp"), 0,
                     str(tmp_path / "sleep"), header(process, vdd, temp), EXTRACTED)
    assert settle.figures["settle_us"][0] > 0
    assert settle.figures["settle_end_na"][0] == pytest.approx(sleep.figures["sleep_na"][0], rel=0.10)


def test_unsettled_run_prints_no_settling_time(tmp_path):
    # stopped 200 us after SLEEP rises, the cold cell is still at about four times its DC sleep current
    with open(SETTLE) as handle:
        text = handle.read()
    assert text.count("tran 100n 20m 0 20u") == 1 and text.count("at=20m") == 1
    short = tmp_path / "short.sp"
    short.write_text(text.replace("tran 100n 20m 0 20u", "tran 100n 200u 0 20u").replace("at=20m", "at=200u"))
    result = run_deck("rx_dmc_settle", str(short), 0, str(tmp_path / "run"), header("ss", 1.08, -40), EXTRACTED)
    assert "settle_us" not in result.figures
    assert result.figures["sleep_dc_na"][0] > 0
