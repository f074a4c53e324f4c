"""Tests of the characteriser's parser, its picks and what it does with bad input."""

import os

import pytest

from flipcapture import characterise, logic
from conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases", "characterise")
POINT = characterise.Point("rx_dmc_sl_1", "typ", "A->Y", "A rise", 0.1)
NAMES = ["delay0", "low0"]


def log(*lines):
    return "\n".join(lines + (characterise.END_MARK,)) + "\n"


def test_reads_printed_values():
    text = log("m_delay0 = 4.1e-10 targ= 6.2e-10 trig= 2.1e-10", "delay0 = 4.129099e-10", "low0 = 5.0e-10")
    assert characterise.read_values(text, NAMES, POINT) == {"delay0": 4.129099e-10, "low0": 5.0e-10}


@pytest.mark.parametrize("text, says", [
    (log("Error: no such vector delay0", "low0 = 5.0e-10"), "ngspice reported"),
    ("delay0 = 4.1e-10\nlow0 = 5.0e-1", "stops before"),
    (log("delay0 = 4.1e-1O", "low0 = 5.0e-10"), "cannot read delay0"),
    (log("low0 = 5.0e-10"), "no value for delay0"),
])
def test_bad_output_fails(text, says):
    with pytest.raises(characterise.CharacteriseError, match=says) as caught:
        characterise.read_values(text, NAMES, POINT)
    assert "rx_dmc_sl_1 A->Y A rise at typ, slew 0.1 ns" in str(caught.value)


# A measure with no crossing prints a failure and leaves its vector undefined
def test_no_crossing_fails():
    with open(os.path.join(CASES, "no_crossing.out")) as file:
        text = file.read()
    with pytest.raises(characterise.CharacteriseError, match="delay0"):
        characterise.read_values(text, NAMES, POINT)


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state(order):
    candidates = [({"B": 0}, 0.50, 0.10), ({"B": 1}, 0.62, 0.08)]
    if order:
        candidates.reverse()
    assert characterise.slowest(candidates) == ({"B": 1}, 0.62, 0.08)


def test_slowest_tie_keeps_the_first():
    assert characterise.slowest([({"B": 0}, 0.5, 0.1), ({"B": 1}, 0.5, 0.2)])[0] == {"B": 0}


@pytest.mark.parametrize("values", [[0.013, 0.05], [0.05, 0.013]])
def test_greatest_capacitance(values):
    assert characterise.greatest(values) == 0.05


def test_empty_picks_fail():
    with pytest.raises(characterise.CharacteriseError):
        characterise.slowest([])
    with pytest.raises(characterise.CharacteriseError):
        characterise.greatest([])


def test_corner_names():
    corners = characterise.corners(os.path.join(ROOT, "signoff", "flipcapture.limits.toml"))
    assert corners["typ"].library_name == "flipcapture_typ_1p20V_25C"
    assert corners["slow"].library_name == "flipcapture_slow_1p08V_125C"
    assert characterise.Corner("cold", "ss", 1.08, -40).library_name == "flipcapture_cold_1p08V_m40C"


def test_missing_corner(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(characterise.CharacteriseError, match="no corner slow"):
        characterise.corners(str(limits))


# The wake edge starts after the shortest sleep, from the awake DC point
def test_held_sleep_before_wake():
    corner = characterise.Corner("typ", "tt", 1.2, 25)
    wave, edge, ramp = characterise.edge_wave("rx_dmc_sl_1", "SLEEP", False, 0.03, corner)
    assert ramp == pytest.approx(0.05)
    assert edge == pytest.approx(1.0 + 0.05 + 10.0)
    assert wave == "pwl(0n 0 1n 0 1.05n 1.2 11.05n 1.2 11.1n 0)"
    wave, edge, _ = characterise.edge_wave("rx_dmc_sl_1", "SLEEP", True, 0.03, corner)
    assert edge == characterise.EDGE_NS and wave.startswith("pwl(0n 0 0.2n 0")


def test_input_levels():
    assert characterise.levels("rx_dmc_sl_1", "A", 1.08) == pytest.approx((0.44, 0.64))
    assert characterise.levels("rx_dmc_sl_1", "SLEEP", 1.08) == (0.0, 1.08)


def test_arcs_of_the_receiver():
    assert logic.arcs("A&!SLEEP", ["A", "SLEEP"]) == [
        ("A", "positive_unate", [{"SLEEP": 0}]),
        ("SLEEP", "negative_unate", [{"A": 1}]),
    ]


def test_missing_netlist_names_the_cell(tmp_path):
    corner = characterise.Corner("typ", "tt", 1.2, 25)
    with pytest.raises(characterise.CharacteriseError, match="rx_dmc_sl_1: no extracted netlist"):
        characterise.characterise("rx_dmc_sl_1", corner, str(tmp_path / "none.spice"), str(tmp_path), 1)


# A failed run leaves the complete Liberty of an earlier run in place
def test_failed_run_keeps_the_last_liberty(tmp_path):
    corner = characterise.Corner("typ", "tt", 1.2, 25)
    out = tmp_path / "lib"
    out.mkdir()
    complete = out / "flipcapture_typ_1p20V_25C.lib"
    complete.write_text("complete\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.write_library(corner, ["tap_1", "rx_dmc_sl_1"], str(out), str(tmp_path / "work"), 1,
                                   str(tmp_path / "{cell}.spice"))
    assert complete.read_text() == "complete\n"
    assert sorted(os.listdir(out)) == ["flipcapture_typ_1p20V_25C.lib"]


# An ngspice run that stops with an error names the cell, arc, corner and point
def test_ngspice_error_names_the_point(tmp_path):
    corner = characterise.corners(os.path.join(ROOT, "signoff", "flipcapture.limits.toml"))["typ"]
    netlist = os.path.join(CASES, "unknown_model.spice")
    ports = characterise.read_netlist("rx_dmc_sl_1", netlist)
    with pytest.raises(characterise.CharacteriseError) as caught:
        characterise.timing_job("rx_dmc_sl_1", corner, netlist, ports, "A", "Y", {"SLEEP": 0}, True, 0.1,
                                characterise.LOADS_PF, str(tmp_path / "run"))
    assert "rx_dmc_sl_1 A->Y A rise at typ, slew 0.1 ns" in str(caught.value)


def test_unknown_level_expression():
    with pytest.raises(characterise.CharacteriseError, match="cannot read the level"):
        characterise.level("vdd/2 + vref", 1.2)


@pytest.mark.parametrize("stub, says", [
    ("raised_low", "Y is at 0.2 V before the edge, not at its starting rail"),
    ("stuck_low", "ngspice reported"),
])
def test_point_that_cannot_be_measured(tmp_path, stub, says):
    corner = characterise.corners(os.path.join(ROOT, "signoff", "flipcapture.limits.toml"))["typ"]
    netlist = os.path.join(CASES, stub + ".spice")
    ports = characterise.read_netlist("rx_dmc_sl_1", netlist)
    with pytest.raises(characterise.CharacteriseError, match=says) as caught:
        characterise.timing_job("rx_dmc_sl_1", corner, netlist, ports, "A", "Y", {"SLEEP": 0}, True, 0.1,
                                [0.001, 0.01], str(tmp_path / "run"))
    assert "rx_dmc_sl_1 A->Y A rise at typ, slew 0.1 ns" in str(caught.value)


def test_port_without_a_level_fails():
    corner = characterise.Corner("typ", "tt", 1.2, 25)
    ports = ["A", "VREF", "SLEEP", "Y", "VDD", "VSS"]
    assert characterise.port_volts("rx_dmc_sl_1", ports, corner, {"A": 1, "SLEEP": 0}) == pytest.approx(
        {"A": 0.7, "VREF": 0.6, "SLEEP": 0.0, "VDD": 1.2, "VSS": 0.0})
    with pytest.raises(characterise.CharacteriseError, match="rx_dmc_sl_1: no level for port SLEEP"):
        characterise.port_volts("rx_dmc_sl_1", ports, corner, {"A": 1})
