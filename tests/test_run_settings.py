"""Runs on the extracted netlists that hold the engine's settings to their reasons: energy windows that close on
charge (R24), the receiver's split SLEEP run (R25) and the flip-flops' reset preamble (R26)."""

import os
from dataclasses import replace

import numpy
import pytest

from flipcapture import combinational, constraints, energy, engine, sequential

EXTRACTED = "build/extracted/{cell}.spice"
# the longest window that a dfrbp_1 clock edge at typ may need
WINDOW_NS = 2.0
LONG_NS = 5000.0


def corner(name):
    return engine.corners()[name]


def long_clock_run(folder):
    """(times, supply current, outputs, DC current, edge in s) of dfrbp_1's CLK rising with Q rising at typ,
    middle slew and 1 fF, run for 5 us with the grid over its timing window and gear after it."""
    cell, typ = "dfrbp_1", corner("typ")
    netlist = EXTRACTED.format(cell=cell)
    ports = engine.read_netlist(cell, netlist)
    side = {"D": 1, "RESET_B": 1}
    steps = sequential.scenario(cell, "CLK", True, side, 0)
    lines, ramp = sequential.deck_start("dfrbp_1 CLK rise, 5 us", cell, typ, netlist, ports, steps,
                                        engine.SLEWS_NS[engine.MIDDLE[0]], engine.SETTINGS, 1)
    edge = sequential.EDGE_NS
    elements, tran = engine.transient(engine.SETTINGS, edge, edge + ramp + 4.0, edge + LONG_NS, long=True)
    lines += elements + [engine.long_options(), f"cload Q 0 {engine.LOADS_PF[0]}p", ".control", "set noaskquit",
                         tran]
    lines += engine.supply_lines("long.txt", ["Q", "Q_N"]) + engine.supply_dc_lines()
    lines += [f'echo "{engine.END_MARK}"', ".endc", ".end"]
    dc = engine.run(folder, lines, ["supply_dc"], "dfrbp_1 5 us run")["supply_dc"]
    times, currents, outputs = engine.read_waveform(os.path.join(folder, "long.txt"), 3, "dfrbp_1 5 us run")
    return times, currents, outputs, dc, edge * 1e-9


def test_dfrbp_1_window_closes_on_charge(tmp_path):
    times, currents, outputs, dc, edge = long_clock_run(str(tmp_path))
    found, closed = energy.event_energy(times, currents, outputs, edge, dc, 1.2, engine.LOADS_PF[0], True, "window")
    whole, _ = energy.event_energy(times, currents, outputs, edge, dc, 1.2, engine.LOADS_PF[0], True, "5 us",
                                   float(times[-1]))
    assert closed - edge < WINDOW_NS * 1e-9
    assert found == pytest.approx(whole, rel=0.01)

    # gear leaves no ringing: the run's last tenth reads the DC leakage
    last = times >= times[-1] - 0.1 * (times[-1] - edge)
    mean = numpy.trapezoid(currents[last], times[last]) / (times[last][-1] - times[last][0])
    assert dc > 0
    assert mean == pytest.approx(dc, rel=0.10)


def test_rx_dmc_sl_1_split_sleep_run_against_its_whole_window(tmp_path):
    # the split run against a 2 ps cap over its first 20 ns and a cap of a thousandth of the window after
    cell, typ = "rx_dmc_sl_1", corner("typ")
    netlist = EXTRACTED.format(cell=cell)
    ports = engine.read_netlist(cell, netlist)
    window = combinational.energy_window(cell, "SLEEP", typ)
    fine = replace(engine.REFERENCE, cap_ns=0.002)
    coarse = replace(engine.SETTINGS, grid_ns=None, cap_ns=window * engine.LONG_SHARE)
    found = {}
    for name, settings in (("split", engine.SETTINGS), ("fine", fine), ("coarse", coarse)):
        found[name] = combinational.passive_job(cell, typ, netlist, ports, "SLEEP", {"A": 0}, True, engine.SLEWS_NS[0],
                                                str(tmp_path / name), settings, 20.0)
    whole = found["fine"][0] + found["coarse"][1]
    assert sum(found["split"]) == pytest.approx(whole, rel=0.01)
    assert found["split"][1] > 0.1 * whole


@pytest.mark.parametrize("cell", ["dfrbp_1", "sdfrbp_1"])
def test_reset_preamble_at_slow(cell, tmp_path, monkeypatch):
    # clock-to-Q within 0.2 ps and the middle setup point within 1 ps of a 5 ns gap after RESET_B's release
    slow = corner("slow")
    netlist = EXTRACTED.format(cell=cell)
    ports = engine.read_netlist(cell, netlist)
    middle = constraints.CONSTRAINT_SLEWS_NS[1]
    measures = [table.measures[0] for table in constraints.tables(cell)
                if table.group == "setup_rising" and table.pin == "D"]
    assert len(measures) == 2
    found = {}
    for gap in (constraints.GAP_NS, 5.0):
        monkeypatch.setattr(constraints, "GAP_NS", gap)
        for measure in measures:
            folder = str(tmp_path / f"{gap}_{measure.option}")
            point = constraints.ConstraintPoint(cell, "slow", "setup_rising", measure.edge, middle, middle)
            base = constraints.reference(cell, slow, netlist, ports, measure, middle, middle, folder, point)
            value, _ = constraints.find_point(cell, slow, netlist, ports, measure, middle, middle,
                                              constraints.START_NS["setup"], folder, point, base)
            found[(gap, measure.option)] = (base, value)
    for measure in measures:
        chosen, long = found[(constraints.GAP_NS, measure.option)], found[(5.0, measure.option)]
        assert chosen[0] == pytest.approx(long[0], abs=0.0002)
        assert chosen[1] == pytest.approx(long[1], abs=0.001)


def test_a_trial_in_which_q_never_crosses_fails_it():
    # a search whose figure is None (Q never crossed) treats the time as failing, not as an error
    def figure(at):
        return None if at < 0.05 else 0.3

    value, _ = constraints.search(figure, 0.33, 0.02, "case", base=0.28)
    assert value == pytest.approx(0.05, abs=constraints.TOLERANCE_NS)
