"""Tests of the characteriser's parser, its picks and what it does with bad input."""

import dataclasses
import os
import re

import pytest

from flipcapture import characterise, combinational, engine, liberty, library, logic
from conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases", "characterise")
POINT = engine.Point("rx_dmc_sl_1", "typ", "A->Y", "A rise", 0.1)
NAMES = ["delay0", "low0"]


def log(*lines):
    return "\n".join(lines + (engine.END_MARK,)) + "\n"


def test_reads_printed_values():
    text = log("m_delay0 = 4.1e-10 targ= 6.2e-10 trig= 2.1e-10", "delay0 = 4.129099e-10", "low0 = 5.0e-10")
    assert engine.read_values(text, NAMES, POINT) == {"delay0": 4.129099e-10, "low0": 5.0e-10}


@pytest.mark.parametrize("text, says", [
    (log("Error: no such vector delay0", "low0 = 5.0e-10"), "ngspice reported"),
    ("delay0 = 4.1e-10\nlow0 = 5.0e-1", "stops before"),
    (log("delay0 = 4.1e-1O", "low0 = 5.0e-10"), "cannot read delay0"),
    (log("low0 = 5.0e-10"), "no value for delay0"),
])
def test_bad_output_fails(text, says):
    with pytest.raises(engine.CharacteriseError, match=says) as caught:
        engine.read_values(text, NAMES, POINT)
    assert "rx_dmc_sl_1 A->Y A rise at typ, slew 0.1 ns" in str(caught.value)


# A measure with no crossing prints a failure and leaves its vector undefined
def test_no_crossing_fails():
    with open(os.path.join(CASES, "no_crossing.out")) as file:
        text = file.read()
    with pytest.raises(engine.CharacteriseError, match="delay0"):
        engine.read_values(text, NAMES, POINT)


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state(order):
    candidates = [({"B": 0}, 0.50, 0.10), ({"B": 1}, 0.62, 0.08)]
    if order:
        candidates.reverse()
    assert combinational.slowest(candidates) == ({"B": 1}, 0.62, 0.08)


def test_slowest_tie_keeps_the_first():
    assert combinational.slowest([({"B": 0}, 0.5, 0.1), ({"B": 1}, 0.5, 0.2)])[0] == {"B": 0}


@pytest.mark.parametrize("values", [[0.013, 0.05], [0.05, 0.013]])
def test_greatest_capacitance(values):
    assert combinational.greatest(values) == 0.05


def test_empty_picks_fail():
    with pytest.raises(engine.CharacteriseError):
        combinational.slowest([])
    with pytest.raises(engine.CharacteriseError):
        combinational.greatest([])


def test_corner_names():
    corners = engine.corners(os.path.join(ROOT, "signoff", "flipcapture.limits.toml"))
    assert corners["typ"].library_name == "flipcapture_typ_1p20V_25C"
    assert corners["slow"].library_name == "flipcapture_slow_1p08V_125C"
    assert engine.Corner("cold", "ss", 1.08, -40).library_name == "flipcapture_cold_1p08V_m40C"


def test_missing_corner(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(engine.CharacteriseError, match="no corner slow"):
        engine.corners(str(limits))


# The wake edge starts after the shortest sleep, from the awake DC point
def test_held_sleep_before_wake():
    corner = engine.Corner("typ", "tt", 1.2, 25)
    wave, edge, ramp = combinational.edge_wave("rx_dmc_sl_1", "SLEEP", False, 0.03, corner)
    assert ramp == pytest.approx(0.05)
    assert edge == pytest.approx(1.0 + 0.05 + 10.0)
    assert wave == "dc 0 pwl(0n 0 1n 0 1.05n 1.2 11.05n 1.2 11.1n 0)"
    wave, edge, _ = combinational.edge_wave("rx_dmc_sl_1", "SLEEP", True, 0.03, corner)
    assert edge == engine.EDGE_NS and wave.startswith("dc 1.2 pwl(0n 0 0.2n 0")


# The wake edge of an energy run starts from a settled sleep, the DC point at SLEEP high
def test_wake_from_a_settled_sleep():
    corner = engine.Corner("typ", "tt", 1.2, 25)
    wave, edge, _ = combinational.edge_wave("rx_dmc_sl_1", "SLEEP", False, 0.03, corner, held=False)
    assert edge == engine.EDGE_NS
    assert wave == "dc 0 pwl(0n 1.2 0.2n 1.2 0.25n 0)"


def test_input_levels():
    assert engine.levels("rx_dmc_sl_1", "A", 1.08) == pytest.approx((0.44, 0.64))
    assert engine.levels("rx_dmc_sl_1", "SLEEP", 1.08) == (0.0, 1.08)


def test_arcs_of_the_receiver():
    assert logic.arcs("A&!SLEEP", ["A", "SLEEP"]) == [
        ("A", "positive_unate", [{"SLEEP": 0}]),
        ("SLEEP", "negative_unate", [{"A": 1}]),
    ]


def test_missing_netlist_names_the_cell(tmp_path):
    corner = engine.Corner("typ", "tt", 1.2, 25)
    with pytest.raises(engine.CharacteriseError, match="rx_dmc_sl_1: no extracted netlist"):
        characterise.characterise("rx_dmc_sl_1", corner, str(tmp_path / "none.spice"), str(tmp_path), 1)


# A failed run leaves the complete Liberty of an earlier run in place
def test_failed_run_keeps_the_last_liberty(tmp_path):
    corner = engine.Corner("typ", "tt", 1.2, 25)
    out = tmp_path / "lib"
    out.mkdir()
    complete = out / "flipcapture_typ_1p20V_25C.lib"
    complete.write_text("complete\n")
    with pytest.raises(engine.CharacteriseError):
        characterise.write_library(corner, ["tap_1", "rx_dmc_sl_1"], str(out), str(tmp_path / "work"), 1,
                                   str(tmp_path / "{cell}.spice"))
    assert complete.read_text() == "complete\n"
    assert sorted(os.listdir(out)) == ["flipcapture_typ_1p20V_25C.lib"]


# An ngspice run that stops with an error names the cell, arc, corner and point
def test_ngspice_error_names_the_point(tmp_path):
    corner = engine.corners(os.path.join(ROOT, "signoff", "flipcapture.limits.toml"))["typ"]
    netlist = os.path.join(CASES, "unknown_model.spice")
    ports = engine.read_netlist("rx_dmc_sl_1", netlist)
    with pytest.raises(engine.CharacteriseError) as caught:
        combinational.timing_job("rx_dmc_sl_1", corner, netlist, ports, "A", "Y", {"SLEEP": 0}, True, 0.1,
                                 engine.LOADS_PF, str(tmp_path / "run"))
    assert "rx_dmc_sl_1 A->Y A rise at typ, slew 0.1 ns" in str(caught.value)


def test_unknown_level_expression():
    with pytest.raises(engine.CharacteriseError, match="cannot read the level"):
        engine.level("vdd/2 + vref", 1.2)


@pytest.mark.parametrize("stub, says", [
    ("raised_low", "Y is at 0.2 V before the edge, not at its starting rail"),
    ("stuck_low", "ngspice reported"),
])
def test_point_that_cannot_be_measured(tmp_path, stub, says):
    corner = engine.corners(os.path.join(ROOT, "signoff", "flipcapture.limits.toml"))["typ"]
    netlist = os.path.join(CASES, stub + ".spice")
    ports = engine.read_netlist("rx_dmc_sl_1", netlist)
    with pytest.raises(engine.CharacteriseError, match=says) as caught:
        combinational.timing_job("rx_dmc_sl_1", corner, netlist, ports, "A", "Y", {"SLEEP": 0}, True, 0.1,
                                 [0.001, 0.01], str(tmp_path / "run"))
    assert "rx_dmc_sl_1 A->Y A rise at typ, slew 0.1 ns" in str(caught.value)


def test_port_without_a_level_fails():
    corner = engine.Corner("typ", "tt", 1.2, 25)
    ports = ["A", "VREF", "SLEEP", "Y", "VDD", "VSS"]
    assert engine.port_volts("rx_dmc_sl_1", ports, corner, {"A": 1, "SLEEP": 0}) == pytest.approx(
        {"A": 0.7, "VREF": 0.6, "SLEEP": 0.0, "VDD": 1.2, "VSS": 0.0})
    with pytest.raises(engine.CharacteriseError, match="rx_dmc_sl_1: no level for port SLEEP"):
        engine.port_volts("rx_dmc_sl_1", ports, corner, {"A": 1})


# logic cells, tie cell and fillers, on their schematics as stand-in netlists
LEF = os.path.join(CASES, "lef", "{cell}.lef")


def schematic(cell):
    return os.path.join(ROOT, "cells", cell, cell + ".spice")


def typ():
    return engine.corners(os.path.join(ROOT, "signoff", "flipcapture.limits.toml"))["typ"]


def parsed_cell(text, cell):
    from liberty.parser import parse_liberty
    return next(group for group in parse_liberty(text).get_groups("cell") if group.args[0] == cell)


def test_inverter_arc_is_negative_unate(tmp_path):
    corner = typ()
    result = characterise.characterise("inv_1", corner, schematic("inv_1"), str(tmp_path), 2, LEF)
    assert result.area == pytest.approx(1.44 * 5.04, abs=1e-4)
    assert list(result.arcs) == [("A", "Y")] and result.arcs[("A", "Y")]["sense"] == "negative_unate"
    for name in liberty.TABLES:
        assert all(value > 0 for row in result.arcs[("A", "Y")][name] for value in row)
    assert sorted(result.leakage) == ["!A", "A"] and result.capacitance["A"]["both"] > 0
    text = liberty.liberty_text(corner, [result])
    liberty.read_back(text, corner, ["inv_1"])
    timing = parsed_cell(text, "inv_1").get_groups("pin")[1].get_groups("timing")[0]
    assert str(timing["timing_sense"]) == "negative_unate"


# A rising input makes the inverter's output fall from VDD
def test_inverter_output_falls_on_a_rising_input(tmp_path):
    corner = typ()
    netlist = schematic("inv_1")
    ports = engine.read_netlist("inv_1", netlist)
    outcome = combinational.timing_job("inv_1", corner, netlist, ports, "A", "Y", {}, True, 0.1, [0.001, 0.01],
                                       str(tmp_path / "run"))
    assert outcome["output_rises"] is False and outcome["delay"][0] < outcome["delay"][1]


def test_tie_cell_liberty(tmp_path):
    corner = typ()
    result = characterise.characterise("tiehilo", corner, schematic("tiehilo"), str(tmp_path), 1, LEF)
    assert result.arcs == {} and result.capacitance == {}
    assert list(result.leakage) == [""] and result.leakage[""] > 0
    text = liberty.liberty_text(corner, [result])
    liberty.read_back(text, corner, ["tiehilo"])
    cell = parsed_cell(text, "tiehilo")
    assert float(cell["cell_leakage_power"]) == pytest.approx(result.leakage[""], rel=1e-5)
    assert cell.get_groups("leakage_power") == [] and "when" not in text
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert [str(pins[name]["function"]).strip('"') for name in ("HI", "LO")] == ["1", "0"]
    assert all(pin.get_groups("timing") == [] for pin in pins.values())


def test_filler_has_area_only(tmp_path):
    corner = typ()
    result = characterise.characterise("fill_1", corner, schematic("fill_1"), str(tmp_path), 1, LEF)
    assert (result.area, result.arcs, result.leakage, result.capacitance) == (pytest.approx(2.4192), {}, {}, {})
    text = liberty.liberty_text(corner, [result])
    liberty.read_back(text, corner, ["fill_1"])
    assert "leakage" not in text.split("cell (fill_1)")[1]
    assert engine.devices("fill_1", os.path.join(CASES, "fill_extracted.spice")) == []


@pytest.mark.parametrize("netlist, element", [("fill_with_device.spice", "X0"), ("fill_with_resistor.spice", "R0")])
def test_filler_with_a_device_fails(tmp_path, netlist, element):
    with pytest.raises(engine.CharacteriseError, match="fill_1: .* holds %s, and a cell with no function" % element):
        characterise.characterise("fill_1", typ(), os.path.join(CASES, netlist), str(tmp_path), 1, LEF)


def test_missing_arc_in_the_written_liberty_fails():
    corner = typ()
    result = engine.CellResult("inv_1", 7.2576, capacitance={"A": {"rise": 0.003, "fall": 0.004, "both": 0.004}})
    with pytest.raises(engine.CharacteriseError, match="inv_1 has no arc A->Y"):
        liberty.read_back(liberty.liberty_text(corner, [result]), corner, ["inv_1"])
    rows = [[0.1] * len(engine.LOADS_PF)] * len(engine.SLEWS_NS)
    result.arcs[("A", "Y")] = {"sense": "negative_unate", "cell_rise": rows, "rise_transition": rows, "cell_fall": rows}
    with pytest.raises(engine.CharacteriseError, match="A->Y has 0 fall_transition tables, not one"):
        liberty.read_back(liberty.liberty_text(corner, [result]), corner, ["inv_1"])


def test_tie_cell_with_an_arc_fails():
    corner = typ()
    rows = [[0.1] * len(engine.LOADS_PF)] * len(engine.SLEWS_NS)
    arc = {"sense": "positive_unate", **{name: rows for name in liberty.TABLES}}
    result = engine.CellResult("tiehilo", 9.6768, arcs={("A", "HI"): arc}, leakage={"": 36.0})
    with pytest.raises(engine.CharacteriseError, match="an arc A->HI that the function does not give"):
        liberty.read_back(liberty.liberty_text(corner, [result]), corner, ["tiehilo"])


@pytest.mark.parametrize("function, says", [
    ({}, "inv_1: Y has no function"),
    ({"Y": "1"}, "inv_1: the input A moves no output"),
    ({"Y": "!B"}, "the function of Y, '!B': no value for B"),
    ({"Y": "!A", "Z": "A"}, "Z has a function but is no signal output"),
])
def test_function_that_leaves_an_arc_out_fails(monkeypatch, function, says):
    monkeypatch.setitem(library.CELLS, "inv_1", dataclasses.replace(library.CELLS["inv_1"], function=function))
    with pytest.raises(engine.CharacteriseError, match=re.escape(says)):
        combinational.check_functions("inv_1")
