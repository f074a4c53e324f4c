"""Tests of the switching-energy code: the window, its checks, the pair and the side-state pick."""

import os

import numpy
import pytest

from flipcapture import combinational, energy, engine, liberty, library, sequential
from conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases", "energy")
POINT = engine.Point("inv_1", "typ", "A->Y", "A fall", 0.01, 0.001)
VDD = 1.2


def pulse(charge_fc, standing_a=1e-10, start=0.2e-9, width=0.05e-9, stop=3e-9, points=3000):
    """A triangle of charge_fc on a standing current, sampled from 0 to stop."""
    times = numpy.linspace(0, stop, points)
    peak = 2 * charge_fc * 1e-15 / width
    shape = numpy.clip(1 - numpy.abs(times - start - width / 2) / (width / 2), 0, None)
    return times, standing_a + peak * shape


def write(path, times, currents):
    with open(path, "w") as file:
        file.write(" time            i(vVDD)        \n")
        for time, current in zip(times, currents):
            file.write(" %.8e %.8e \n" % (time, -current))


def test_energy_of_a_known_pulse():
    # 5 fC above the final state's DC current at 1.2 V is 6 fJ, whatever that current
    times, currents = pulse(5.0, standing_a=30e-6)
    found, closed = energy.event_energy(times, currents, [], 0.2e-9, 30e-6, VDD, 0.0, False, POINT)
    assert found == pytest.approx(6.0, rel=1e-3)
    assert 0.25e-9 <= closed < 0.3e-9


def test_load_share_comes_off_a_rising_edge():
    times, currents = pulse(5.0)
    found, _ = energy.event_energy(times, currents, [], 0.2e-9, 1e-10, VDD, 0.002, True, POINT)
    assert found == pytest.approx(6.0 - 0.002e-12 * VDD ** 2 * 1e15, rel=1e-3)


def test_dc_level_comes_off_over_the_window_only():
    # a stated window of 2 ns on 1 uA of DC current: the pulse's 6 fJ and nothing of the DC
    times, currents = pulse(5.0, standing_a=1e-6)
    found, closed = energy.event_energy(times, currents, [], 0.2e-9, 1e-6, VDD, 0.0, False, POINT, 2.2e-9)
    assert found == pytest.approx(6.0, rel=1e-3)
    assert closed == 2.2e-9


def test_charge_less_than_the_load_share_fails_and_names_the_arc():
    # 1.9 fC against 2 fF at 1.2 V, whose share is 2.4 fC
    times, currents = pulse(1.9, standing_a=0)
    with pytest.raises(engine.CharacteriseError, match="less than the load's 2.4 fC") as caught:
        energy.event_energy(times, currents, [], 0.2e-9, 0.0, VDD, 0.002, True, POINT)
    assert "inv_1 A->Y A fall at typ" in str(caught.value)


def test_charge_just_above_the_load_share_passes():
    times, currents = pulse(2.45, standing_a=0)
    assert energy.event_energy(times, currents, [], 0.2e-9, 0.0, VDD, 0.002, True, POINT)[0] > 0


def test_window_closing_too_near_the_end_fails():
    # the pulse ends at 2.80 ns, past the 2.72 ns that leaves the last tenth of the run after the edge closed
    times, currents = pulse(5.0, start=2.75e-9)
    with pytest.raises(engine.CharacteriseError, match="too near the run's end"):
        energy.event_energy(times, currents, [], 0.2e-9, 1e-10, VDD, 0.0, False, POINT)


def test_window_closing_just_before_the_last_tenth_passes():
    times, currents = pulse(5.0, start=2.6e-9)
    found, closed = energy.event_energy(times, currents, [], 0.2e-9, 1e-10, VDD, 0.0, False, POINT)
    assert found == pytest.approx(6.0, rel=1e-3)
    assert closed < 2.72e-9


@pytest.mark.parametrize("share, closes", [(1.1e-3, False), (0.9e-3, True)])
def test_current_left_above_dc_against_its_peak(share, closes):
    # a step that stays to the end of the run, just above or below CLOSE_SHARE of the pulse's peak
    times, currents = pulse(5.0, standing_a=0)
    peak = 2 * 5.0e-15 / 0.05e-9
    currents = currents + numpy.where(times > 0.3e-9, share * peak, 0.0)
    if closes:
        assert energy.event_energy(times, currents, [], 0.2e-9, 0.0, VDD, 0.0, False, POINT)[1] < 0.31e-9
    else:
        with pytest.raises(engine.CharacteriseError, match="too near the run's end"):
            energy.event_energy(times, currents, [], 0.2e-9, 0.0, VDD, 0.0, False, POINT)


@pytest.mark.parametrize("share, closes", [(0.011, False), (0.009, True)])
def test_output_away_from_its_final_level_keeps_the_window_open(share, closes):
    # the output sits share of the supply away from its final level until 2.9 ns
    times, currents = pulse(5.0)
    output = numpy.where(times < 2.9e-9, VDD * (1 - share), VDD)
    if closes:
        assert energy.event_energy(times, currents, [output], 0.2e-9, 1e-10, VDD, 0.0, False, POINT)[1] < 0.31e-9
    else:
        with pytest.raises(engine.CharacteriseError, match="too near the run's end"):
            energy.event_energy(times, currents, [output], 0.2e-9, 1e-10, VDD, 0.0, False, POINT)


def test_tail_share_of_a_known_tail():
    # 5 fC within the window and 0.1 fC after it
    times, currents = pulse(5.0, standing_a=0)
    _, late = pulse(0.1, standing_a=0, start=2.0e-9)
    share = energy.tail_share(times, currents + late, 0.2e-9, 1.0e-9, 0.0, POINT)
    assert share == pytest.approx(0.02, rel=1e-2)


def test_tail_share_with_nothing_moved_fails():
    times = numpy.linspace(0, 3e-9, 300)
    with pytest.raises(engine.CharacteriseError, match="no charge moves"):
        energy.tail_share(times, numpy.zeros(300), 0.2e-9, 1.0e-9, 0.0, POINT)


def test_window_outside_the_waveform_fails():
    times, currents = pulse(5.0)
    with pytest.raises(engine.CharacteriseError, match="outside the waveform"):
        energy.event_energy(times, currents, [], 0.2e-9, 1e-10, VDD, 0.0, False, POINT, 4e-9)


def test_reads_a_written_waveform(tmp_path):
    times, currents = pulse(5.0)
    path = tmp_path / "supply.txt"
    write(path, times, currents)
    found, _ = energy.supply_energy(str(tmp_path), "supply.txt", 0, 0.2e-9, 1e-10, VDD, 0, False, POINT)
    assert found == pytest.approx(6.0, rel=1e-3)
    assert not path.exists()


def test_a_waveform_short_of_its_output_columns_fails(tmp_path):
    times, currents = pulse(5.0)
    write(tmp_path / "supply.txt", times, currents)
    with pytest.raises(engine.CharacteriseError, match="no header of 3 vector names"):
        energy.supply_energy(str(tmp_path), "supply.txt", 1, 0.2e-9, 1e-10, VDD, 0, False, POINT)


@pytest.mark.parametrize("name, says", [
    ("garbled.txt", "line 3 is not numbers"),
    ("cut.txt", "too few to integrate"),
    ("missing.txt", "no supply waveform"),
])
def test_bad_waveform_fails(name, says):
    with pytest.raises(engine.CharacteriseError, match=says):
        engine.read_waveform(os.path.join(CASES, name), 1, POINT)


def test_waveform_going_back_in_time_fails(tmp_path):
    path = tmp_path / "supply.txt"
    write(path, [0.0, 2e-12, 1e-12, 3e-12], [0.0, 1e-6, 1e-6, 0.0])
    with pytest.raises(engine.CharacteriseError, match="goes back in time"):
        engine.read_waveform(str(path), 1, POINT)


def test_pair_holds_half_of_the_sum():
    assert energy.paired([[3.0, 4.0]], [[-0.2, 0.0]], POINT) == [[1.4, 2.0]]


def test_pair_below_zero_fails():
    with pytest.raises(engine.CharacteriseError, match="below zero"):
        energy.paired([[0.1]], [[-0.11]], POINT)


@pytest.mark.parametrize("order", [0, 1])
def test_greatest_energy_over_side_states(order):
    candidates = [({"B": 0}, 2.5), ({"B": 1}, 3.1)]
    if order:
        candidates.reverse()
    assert energy.greatest(candidates, POINT) == ({"B": 1}, 3.1)


def test_no_side_state_fails():
    with pytest.raises(engine.CharacteriseError, match="no side state"):
        energy.greatest([], POINT)


def test_passive_table_needs_every_other_input(monkeypatch):
    cell = library.CELLS["rx_dmc_sl_1"]
    monkeypatch.setitem(library.CELLS, "rx_dmc_sl_1", cell.__class__(**dict(cell.__dict__, passive={"SLEEP": {}})))
    with pytest.raises(engine.CharacteriseError, match="needs a level for each of A"):
        combinational.passive_cases("rx_dmc_sl_1")


def test_passive_table_that_moves_an_output_fails(monkeypatch):
    cell = library.CELLS["rx_dmc_sl_1"]
    monkeypatch.setitem(library.CELLS, "rx_dmc_sl_1",
                        cell.__class__(**dict(cell.__dict__, passive={"SLEEP": {"A": 1}})))
    with pytest.raises(engine.CharacteriseError, match="moves Y under A"):
        combinational.passive_cases("rx_dmc_sl_1")


def test_energy_tables_need_every_point():
    result = engine.CellResult("inv_1", 1.0)
    energies = {("A", "Y", "rise"): {(0, 0): [({}, 1.0)]}}
    with pytest.raises(engine.CharacteriseError, match="no run at 34 table points"):
        energy.energy_tables("inv_1", engine.Corner("typ", "tt", 1.2, 25), energies, {}, result)


def liberty_cell(path):
    from liberty.parser import parse_liberty
    with open(path) as file:
        return parse_liberty(file.read()).get_groups("cell")[0]


def test_written_energy_groups_read_back():
    assert liberty.energy_problems("rx_dmc_sl_1", liberty_cell(os.path.join(CASES, "rx_dmc_sl_1.lib"))) == []


@pytest.mark.parametrize("old, new, says", [
    ('when : "!A";', 'when : "A";', "SLEEP has 0 passive internal_power groups when !A"),
    ('related_pin : "SLEEP";\n        rise_power', 'related_pin : "SLEEPY";\n        rise_power',
     "SLEEP->Y has 0 internal_power groups"),
    ("fall_power (passive_energy_template_7)", "rise_power (passive_energy_template_7)",
     "passive internal_power of SLEEP when !A lacks"),
])
def test_missing_energy_group_or_when_state_fails(tmp_path, old, new, says):
    with open(os.path.join(CASES, "rx_dmc_sl_1.lib")) as file:
        text = file.read()
    assert old in text
    path = tmp_path / "cell.lib"
    path.write_text(text.replace(old, new, 1))
    problems = liberty.energy_problems("rx_dmc_sl_1", liberty_cell(str(path)))
    assert any(says in problem for problem in problems), problems


def test_flip_flop_passive_cases():
    found = [(pin, sequential.passive_when("dfrbp_1", pin, side, stored))
             for pin, side, stored in sequential.passive_cases("dfrbp_1")]
    assert found == [("CLK", "!D&RESET_B&!Q"), ("CLK", "D&RESET_B&Q"), ("D", "!CLK&RESET_B"),
                     ("RESET_B", "!CLK&!D&!Q")]
    scan = {pin for pin, _, _ in sequential.passive_cases("sdfrbp_1")}
    assert scan == {"CLK", "D", "SI", "SE", "RESET_B"}


def test_scan_passive_edges_steer_the_master():
    for pin, side, stored in sequential.passive_cases("sdfrbp_1"):
        if pin in ("D", "SI", "SE"):
            assert side["CLK"] == 0
            levels = {name: side[name] for name in ("D", "SI", "SE") if name != pin}
            assert sequential.next_value("sdfrbp_1", dict(levels, **{pin: 0})) != \
                sequential.next_value("sdfrbp_1", dict(levels, **{pin: 1}))


def test_flip_flop_energy_groups():
    arc_edges, passive = sequential.energy_expected("dfrbp_1")
    assert arc_edges == {("CLK", "Q"): {"rise", "fall"}, ("CLK", "Q_N"): {"rise", "fall"},
                         ("RESET_B", "Q"): {"fall"}, ("RESET_B", "Q_N"): {"rise"}}
    assert ("CLK", "D&RESET_B&Q") in passive


def test_single_edge_arc_below_zero_fails():
    result = engine.CellResult("dfrbp_1", 1.0)
    rows = [[1.0] * len(engine.LOADS_PF) for _ in engine.SLEWS_NS]
    rows[2][3] = -0.01
    points = {(row, column): [({}, rows[row][column])] for row in range(len(rows)) for column in range(len(rows[0]))}
    with pytest.raises(engine.CharacteriseError, match="RESET_B->Q .*negative"):
        energy.energy_tables("dfrbp_1", engine.Corner("typ", "tt", 1.2, 25),
                             {("RESET_B", "Q", "fall"): points}, {}, result)


def test_passive_table_lacking_a_slew_fails():
    result = engine.CellResult("dfrbp_1", 1.0)
    passive = {("D", "!CLK&RESET_B"): {"rise": {0: 1.0}, "fall": {0: 1.0}}}
    with pytest.raises(engine.CharacteriseError, match="lacks a slew"):
        energy.energy_tables("dfrbp_1", engine.Corner("typ", "tt", 1.2, 25), {}, passive, result)


def test_flip_flop_passive_edge_that_moves_an_output_fails(monkeypatch, tmp_path):
    def moved(folder, lines, names, point, end_mark=engine.END_MARK):
        values = {name: 0.0 for name in names}
        values.update({"q_n_low": 1.2, "q_n_high": 1.2, "q_high": 1.15})
        return values
    monkeypatch.setattr(engine, "run", moved)
    netlist = os.path.join(ROOT, "cells", "dfrbp_1", "dfrbp_1.spice")
    ports = engine.read_netlist("dfrbp_1", netlist)
    with pytest.raises(engine.CharacteriseError, match="Q leaves its 0 by 1.15 V"):
        sequential.passive_job("dfrbp_1", engine.Corner("typ", "tt", 1.2, 25), netlist, ports, "CLK", True,
                               {"D": 0, "RESET_B": 1}, 0, 0.1, str(tmp_path))


@pytest.mark.parametrize("rise, fall", [([[1.0, 2.0]], [[1.0]]), ([[1.0]], [[1.0], [2.0]])])
def test_pair_of_unequal_tables_fails(rise, fall):
    with pytest.raises(engine.CharacteriseError, match="differ in size"):
        energy.paired(rise, fall, POINT)
