"""Second methods for the receiver's Liberty: the delay bench at the Liberty drive, and the sleep bench."""

import os

import pytest
from liberty.parser import parse_liberty

from flipcapture import leakage
from flipcapture.vref_window import header_lines as header, run_deck
from conftest import ROOT

TYP_LIB = os.path.join(ROOT, "lib", "flipcapture_typ_1p20V_25C.lib")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "rx_dmc_sl_1.spice")
SLEW_NS, LOAD_PF = 0.03, 0.01


def liberty_cell(name):
    with open(TYP_LIB) as file:
        parsed = parse_liberty(file.read())
    return next(group for group in parsed.get_groups("cell") if group.args[0] == name)


def table_value(cell, related, name, slew, load):
    timing = next(group for group in cell.get_groups("pin")[-1].get_groups("timing")
                  if str(group["related_pin"]).strip('"') == related)
    table = timing.get_groups(name)[0]
    slews = [float(value) for value in table.get_array("index_1")[0]]
    loads = [float(value) for value in table.get_array("index_2")[0]]
    return float(table.get_array("values")[slews.index(slew)][loads.index(load)])


# The delay bench steps A over 50 ps (a 30 ps slew from 20 % to 80 %) into 10 fF. Here it starts
# at VREF - 100 mV or VREF + 100 mV, the Liberty's levels, in place of 300 mV beyond VREF.
@pytest.mark.built
def test_a_to_y_against_the_delay_bench(tmp_path):
    with open(os.path.join(ROOT, "benches", "rx_dmc_delay.sp")) as file:
        text = file.read()
    assert "1n {vref+start} 1.05n {vref+stop}" in text and "cload Y 0 10f" in text
    deck = tmp_path / "rx_dmc_delay.sp"
    deck.write_text(text.replace("alterparam start=-0.3", "alterparam start=-0.1")
                        .replace("alterparam start=0.3", "alterparam start=0.1"))
    result = run_deck("rx_dmc_delay", str(deck), 0, str(tmp_path / "run"), header("tt", 1.2, 25), EXTRACTED)
    cell = liberty_cell("rx_dmc_sl_1")
    rise = table_value(cell, "A", "cell_rise", SLEW_NS, LOAD_PF)
    fall = table_value(cell, "A", "cell_fall", SLEW_NS, LOAD_PF)
    assert result.figures["rise100_ns"][0] == pytest.approx(rise, rel=0.05)
    assert result.figures["fall100_ns"][0] == pytest.approx(fall, rel=0.05)


# The sleep bench gives the supply current at the worst input within VREF +- 300 mV; the Liberty gives
# the power of every source at VREF +- 100 mV, so both are held to 10 %.
@pytest.mark.built
def test_sleep_leakage_against_the_sleep_bench(tmp_path):
    result = run_deck("rx_dmc_sleep", os.path.join(ROOT, "benches", "rx_dmc_sleep.sp"), 0,
                      str(tmp_path), header("tt", 1.2, 25), EXTRACTED)
    entries = leakage.liberty_entries(TYP_LIB)["rx_dmc_sl_1"]
    _, picowatts = leakage.greatest_state(entries, "SLEEP", 1)
    assert picowatts / 1.2 / 1e3 == pytest.approx(result.figures["sleep_na"][0], rel=0.10)
