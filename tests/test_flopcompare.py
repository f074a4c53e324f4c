"""Tests of the flip-flop comparison: its reading of the kit's Liberty, and our bench against the kit's clock-to-Q."""

import os

import pytest

from flipcapture import engine, flopcompare, kitcompare, sequential
from flipcapture.kitcompare import KitCompareError
from conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases", "flopcompare")


def typ():
    return engine.corners(os.path.join(ROOT, engine.LIMITS))["typ"]


def case_liberty(tmp_path=None, old=None, new=None):
    path = os.path.join(CASES, "kit_flop.lib")
    if old is not None:
        with open(path) as file:
            text = file.read()
        assert old in text, old
        path = tmp_path / "kit.lib"
        path.write_text(text.replace(old, new, 1))
    liberty = kitcompare.read_liberty(str(path), typ())
    return liberty, liberty.cell(flopcompare.KIT, "test")


def test_constraint_at_the_lower_middle_of_both_indexes():
    liberty, cell = case_liberty()
    group = flopcompare.timing_group(cell, "D", "CLK", "setup_rising", "test")
    assert flopcompare.constraint_point(liberty, group, "rise_constraint", "test") == (0.5, 0.5, 0.21)
    group = flopcompare.timing_group(cell, "CLK", "CLK", "min_pulse_width", "test")
    assert flopcompare.constraint_point(liberty, group, "rise_constraint", "test") == (0.5, None, 0.85)


def test_a_swapped_template_reads_the_other_way(tmp_path):
    liberty, cell = case_liberty(tmp_path, "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                                 "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;")
    group = flopcompare.timing_group(cell, "D", "CLK", "setup_rising", "test")
    assert flopcompare.constraint_point(liberty, group, "rise_constraint", "test") == (0.5, 0.5, 0.21)
    liberty, cell = case_liberty(tmp_path, "variable_2 : related_pin_transition;", "variable_2 : total_output_net_capacitance;")
    group = flopcompare.timing_group(cell, "D", "CLK", "setup_rising", "test")
    with pytest.raises(KitCompareError, match="template varies"):
        flopcompare.constraint_point(liberty, group, "rise_constraint", "test")


def test_a_misshapen_or_missing_table_fails():
    liberty, cell = case_liberty()
    group = flopcompare.timing_group(cell, "D", "CLK", "setup_rising", "test")
    with pytest.raises(KitCompareError, match="is not 4 by 4"):
        flopcompare.constraint_point(liberty, group, "fall_constraint", "test")
    with pytest.raises(KitCompareError, match="0 hold_rising groups"):
        flopcompare.timing_group(cell, "D", "CLK", "hold_rising", "test")


def test_leakage_states_take_our_names_and_a_missing_one_fails():
    liberty, cell = case_liberty()
    with pytest.raises(KitCompareError, match="no leakage entry for") as error:
        flopcompare.liberty_leakage(liberty, cell, "test")
    assert "!D&!CLK&RESET_B&!Q" in str(error.value)


def test_a_leakage_state_given_twice_fails(tmp_path):
    liberty, cell = case_liberty(tmp_path, "CLK&D&RESET_B&!Q*Q_N", "!CLK&!D&!RESET_B&!Q")
    with pytest.raises(KitCompareError, match="given twice"):
        flopcompare.liberty_leakage(liberty, cell, "test")


def test_a_time_that_may_be_negative_differs_in_ps():
    assert flopcompare.difference(-0.02, 0.01) == "-30.0 ps"
    assert flopcompare.difference(0.01, -0.02) == "+30.0 ps"
    assert flopcompare.difference(0.12, 0.1) == "+20.0 %"
    assert flopcompare.difference(0.12, flopcompare.NOT_GIVEN) == "not given"
    assert flopcompare.number(flopcompare.NOT_GIVEN) == "not given"


# The second method for the bench: on the kit's own netlist our clock-to-Q must come within 15 % of the
# kit's Liberty at the middle of its table.
@pytest.mark.parametrize("output", ["Q", "Q_N"])
def test_our_bench_on_the_kit_netlist_against_its_liberty(output, tmp_path):
    corner = typ()
    liberty = kitcompare.read_liberty(kitcompare.kit_path("lib", kitcompare.KIT_LIBERTY["typ"]), corner)
    point = kitcompare.liberty_arc(liberty, flopcompare.KIT_DESIGN, "CLK", output, "kit")
    netlist = kitcompare.kit_path(kitcompare.KIT_NETLIST)
    with kitcompare.registered([flopcompare.KIT_DESIGN]):
        ports = engine.read_netlist(flopcompare.KIT, netlist)
        for stored_after in (1, 0):
            rises = stored_after if output == "Q" else 1 - stored_after
            found = sequential.timing_job(flopcompare.KIT, corner, netlist, ports, "CLK", True,
                                          {"D": stored_after, "RESET_B": 1}, 1 - stored_after, output,
                                          point.input_slews["rise"], [point.load_pf], str(tmp_path / str(stored_after)),
                                          False)
            kit = point.figures["cell_rise" if rises else "cell_fall"]
            assert found["output_rises"] == bool(rises)
            assert found["delay"][0] == pytest.approx(kit, rel=0.15)


def test_the_greater_capacitance_wins_in_both_orders():
    def charge(value):
        return value
    for first, second in ((0.002, 0.003), (0.003, 0.002)):
        tasks = [("D capacitance, rise", "greatest", charge, (first,)),
                 ("D capacitance, rise", "greatest", charge, (second,)),
                 ("setup, D rise", "value", charge, (0.05,))]
        found = flopcompare.bench_figures(tasks, 1)
        assert found == {"D capacitance, rise": pytest.approx(3.0), "setup, D rise": 0.05}


# sdfrbp_1 and sg13g2_sdfrbp_1

def scan_liberty(tmp_path=None, old=None, new=None):
    path = os.path.join(CASES, "kit_scan_flop.lib")
    if old is not None:
        with open(path) as file:
            text = file.read()
        assert old in text, old
        path = tmp_path / "kit_scan.lib"
        path.write_text(text.replace(old, new, 1))
    liberty = kitcompare.read_liberty(str(path), typ())
    return liberty, liberty.cell(flopcompare.KIT_SCAN, "test")


def scan_pairing():
    return flopcompare.pairing_of(flopcompare.SCAN)


def passive(liberty, cell, state, slew=0.02):
    return flopcompare.passive_point(liberty, cell, "CLK", state, slew, "test")


def test_the_kit_scan_pins_map_to_ours():
    pairing = scan_pairing()
    assert (pairing.our_pin("SCD"), pairing.our_pin("SCE"), pairing.our_pin("D")) == ("SI", "SE", "D")
    assert (pairing.kit_pin("SI"), pairing.kit_pin("SE"), pairing.kit_pin("RESET_B")) == ("SCD", "SCE", "RESET_B")
    state = pairing.our_state({"CLK": 0, "SCE": 1, "D": 0, "RESET_B": 1, "SCD": 1, "Q": 0})
    assert kitcompare.logic.state_name(state) == "!D&SI&SE&!CLK&RESET_B&!Q"
    with kitcompare.registered([flopcompare.KIT_SCAN_DESIGN]):
        flopcompare.check_pairing(pairing)
        kit = [name for name, _ in flopcompare.compared_tables(pairing, flopcompare.KIT_SCAN)]
        ours = [name for name, _ in flopcompare.compared_tables(pairing, flopcompare.SCAN)]
        kit_sides = [flopcompare.side_names(name, table, pairing)
                     for name, table in flopcompare.compared_tables(pairing, flopcompare.KIT_SCAN)]
        our_sides = [flopcompare.side_names(name, table, pairing)
                     for name, table in flopcompare.compared_tables(pairing, flopcompare.SCAN)]
    assert kit == ours
    assert "setup, SI rise" in ours and "hold, SE fall" in ours and "CLK high pulse width" not in ours
    assert kit_sides == our_sides
    assert our_sides[ours.index("setup, SE rise")] == ("setup, SE rise, D=0 and SI=1", "setup, SE rise, D=1 and SI=0")
    assert our_sides[ours.index("setup, D rise")] == ()


def test_swapped_scan_pins_fail():
    pairing = flopcompare.Pairing(flopcompare.SCAN, flopcompare.KIT_SCAN_DESIGN, {"SCD": "SE", "SCE": "SI"})
    with kitcompare.registered([flopcompare.KIT_SCAN_DESIGN]):
        with pytest.raises(KitCompareError, match="data pins map to D SE SI"):
            flopcompare.check_pairing(pairing)


def test_an_si_constraint_is_read_from_the_scd_table():
    liberty, cell = scan_liberty()
    pairing = scan_pairing()
    tables = {name: table for name, table in flopcompare.compared_tables(pairing, flopcompare.SCAN)}
    assert flopcompare.kit_constraint(liberty, cell, pairing, tables["setup, SI rise"], "test") == (0.5, 0.5, 0.24)
    with pytest.raises(KitCompareError, match="0 setup_rising groups of D"):
        flopcompare.kit_constraint(liberty, cell, pairing, tables["setup, D rise"], "test")


def test_scan_leakage_takes_our_names_and_drops_a_state_the_reset_forbids():
    liberty, cell = scan_liberty()
    dropped = []
    found = flopcompare.liberty_leakage(liberty, cell, "test", scan_pairing(), dropped)
    assert found == {"!D&SI&SE&!CLK&RESET_B&!Q": 300}
    assert dropped == ["!CLK&!D&!RESET_B&!SCD&!SCE&Q&!Q_N"]


def test_scan_leakage_with_no_usable_state_fails(tmp_path):
    liberty, cell = scan_liberty(tmp_path, "!CLK&!D&RESET_B&SCD&SCE&!Q&Q_N", "!CLK&!D&!RESET_B&SCD&SCE&Q&!Q_N")
    with pytest.raises(KitCompareError, match="no leakage entry for any state"):
        flopcompare.liberty_leakage(liberty, cell, "test", scan_pairing())


# Our passive clock states are the first data levels that give each stored value: D=0, SI=1, SE=1 for Q = 1
# and D=SI=SE=0 for Q = 0. The kit's catch-all table comes first in the case and must never be taken.
@pytest.mark.parametrize("state, when, rise, fall", [
    ({"D": 0, "SCD": 1, "SCE": 1, "RESET_B": 1, "Q": 1}, "(RESET_B * SCD * SCE * Q * !Q_N)", 11.0, 10.0),
    ({"D": 0, "SCD": 0, "SCE": 0, "RESET_B": 1, "Q": 0}, "(!D * RESET_B * !SCE * !Q * Q_N)", 21.0, 23.0),
])
def test_the_passive_table_under_the_covering_when(state, when, rise, fall):
    liberty, cell = scan_liberty()
    found = passive(liberty, cell, state)
    assert found.when == when
    assert found.figures == {"rise": pytest.approx(rise), "fall": pytest.approx(fall)}


def test_a_passive_table_is_interpolated_in_slew():
    liberty, cell = scan_liberty()
    found = passive(liberty, cell, {"D": 0, "SCD": 1, "SCE": 1, "RESET_B": 1, "Q": 1}, 0.06)
    assert found.figures["rise"] == pytest.approx(12.0)
    with pytest.raises(KitCompareError, match="outside the index"):
        passive(liberty, cell, {"D": 0, "SCD": 1, "SCE": 1, "RESET_B": 1, "Q": 1}, 0.5)


def test_no_or_two_covering_whens_fail(tmp_path):
    liberty, cell = scan_liberty()
    with pytest.raises(KitCompareError, match="0 passive tables of CLK cover"):
        passive(liberty, cell, {"D": 1, "SCD": 0, "SCE": 0, "RESET_B": 0, "Q": 0})
    liberty, cell = scan_liberty(tmp_path, "(D * RESET_B * !SCE * Q * !Q_N)", "(RESET_B * !SCE * !Q)")
    with pytest.raises(KitCompareError, match="2 passive tables of CLK cover"):
        passive(liberty, cell, {"D": 0, "SCD": 0, "SCE": 0, "RESET_B": 1, "Q": 0})
    liberty, cell = scan_liberty(tmp_path, "(!D * RESET_B * !SCE * !Q * Q_N)", "(!D * RESET_B * !SCE * !Q * CLK)")
    with pytest.raises(KitCompareError, match="0 passive tables"):
        passive(liberty, cell, {"D": 0, "SCD": 0, "SCE": 0, "RESET_B": 1, "Q": 0})


def test_a_missing_kit_passive_table_fails():
    liberty, cell = scan_liberty()
    with pytest.raises(KitCompareError, match="the rise_power table has no power_lut_template"):
        passive(liberty, cell, {"D": 0, "SCD": 1, "SCE": 1, "RESET_B": 1, "Q": 0})
    with pytest.raises(KitCompareError, match="0 fall_power tables"):
        passive(liberty, cell, {"D": 1, "SCD": 0, "SCE": 0, "RESET_B": 1, "Q": 1})


def test_a_garbled_passive_table_fails(tmp_path):
    liberty, cell = scan_liberty(tmp_path, '"0.011, 0.013, 0.02"', '"0.011, 0.013"')
    with pytest.raises(KitCompareError, match="not one row of 3"):
        passive(liberty, cell, {"D": 0, "SCD": 1, "SCE": 1, "RESET_B": 1, "Q": 1})


def test_energy_means_of_the_kit_and_of_the_bench():
    names = {edge: flopcompare.arc_energy_name(edge) for edge in ("rise", "fall", "mean", "net")}
    kit = flopcompare.derived({names["rise"]: 30.0, names["fall"]: 31.0}, 1.2, 0.001, kit_liberty=True)
    assert kit[names["mean"]] == pytest.approx(30.5)
    assert kit[names["net"]] == pytest.approx(30.5 - 0.72)
    passive = {flopcompare.passive_name(0, "rise"): 10.0, flopcompare.passive_name(0, "fall"): 13.0}
    bench = flopcompare.derived(dict(passive, **{names["rise"]: 12.0, names["fall"]: -2.0}), 1.2, 0.001)
    assert bench[names["mean"]] == bench[names["net"]] == pytest.approx(5.0)
    assert bench[flopcompare.passive_name(0, "mean")] == pytest.approx(11.5)
    with pytest.raises(KitCompareError, match="below zero"):
        flopcompare.derived({names["rise"]: -12.0, names["fall"]: 2.0}, 1.2, 0.001)


@pytest.mark.parametrize("values", [(0.12, 0.3), (0.3, 0.12)])
def test_the_greater_side_of_a_constraint_and_the_slowest_delay_win_in_both_orders(values):
    def give(value):
        return value
    sides = ("setup, SE rise, Q takes 1", "setup, SE rise, Q takes 0")
    tasks = [("setup, SE rise", "constraint", give, (list(values),), sides),
             ("CLK to Q delay, Q rise", "delay", give, ({"delay": [values[0]]},)),
             ("CLK to Q delay, Q rise", "delay", give, ({"delay": [values[1]]},))]
    found = flopcompare.bench_figures(tasks, 1)
    assert found["setup, SE rise"] == found["CLK to Q delay, Q rise"] == 0.3
    assert (found[sides[0]], found[sides[1]]) == values


def test_the_kit_scan_flop_repeats_its_clock_arc_under_sce():
    corner = typ()
    liberty = kitcompare.read_liberty(kitcompare.kit_path("lib", kitcompare.KIT_LIBERTY["typ"]), corner)
    with pytest.raises(KitCompareError, match="2 timing groups"):
        kitcompare.liberty_arc(liberty, flopcompare.KIT_SCAN_DESIGN, "CLK", "Q", "kit")
    point = kitcompare.liberty_arc(liberty, flopcompare.KIT_SCAN_DESIGN, "CLK", "Q", "kit", unconditional=True)
    assert point.figures["cell_rise"] == pytest.approx(0.46683)


# The same second method on the scan flip-flop, through its scan path: SCD carries the new value with SCE high
# and D at the other level, so that a swapped pin would store the wrong value and fail.
@pytest.mark.parametrize("output", ["Q", "Q_N"])
def test_our_bench_on_the_kit_scan_netlist_against_its_liberty(output, tmp_path):
    corner = typ()
    liberty = kitcompare.read_liberty(kitcompare.kit_path("lib", kitcompare.KIT_LIBERTY["typ"]), corner)
    design = flopcompare.KIT_SCAN_DESIGN
    point = kitcompare.liberty_arc(liberty, design, "CLK", output, "kit", unconditional=True)
    netlist = kitcompare.kit_path(kitcompare.KIT_NETLIST)
    with kitcompare.registered([design]):
        ports = engine.read_netlist(design.name, netlist)
        for stored_after in (1, 0):
            rises = stored_after if output == "Q" else 1 - stored_after
            side = {"D": 1 - stored_after, "SCD": stored_after, "SCE": 1, "RESET_B": 1}
            found = sequential.timing_job(design.name, corner, netlist, ports, "CLK", True, side, 1 - stored_after,
                                          output, point.input_slews["rise"], [point.load_pf],
                                          str(tmp_path / str(stored_after)), False)
            kit = point.figures["cell_rise" if rises else "cell_fall"]
            assert found["output_rises"] == bool(rises)
            assert found["delay"][0] == pytest.approx(kit, rel=0.15)


def side_figures(name, liberty, sides, corner="typ"):
    figures = [kitcompare.Figure(corner, flopcompare.SCAN, flopcompare.KIT_SCAN, name, "", "ns", liberty, max(sides), 0.1)]
    for levels, value in zip(("D=0 and SI=1", "D=1 and SI=0"), sides):
        figures.append(kitcompare.Figure(corner, flopcompare.SCAN, flopcompare.KIT_SCAN, "%s, %s" % (name, levels), "",
                                         "ns", liberty, value, 0.1))
    return figures


# The kit's figure sits 5 ps from the lesser side of a table whose sides are 60 ps apart, and the other table's
# sides are 10 ps apart, so only the first shows which side the kit follows; both orders of the sides.
@pytest.mark.parametrize("swap", [False, True])
def test_the_side_that_the_kit_follows(swap):
    apart, close = (0.205, 0.265), (0.30, 0.31)
    if swap:
        apart, close = apart[::-1], close[::-1]
    figures = side_figures("setup, SE fall", 0.2, apart) + side_figures("setup, SE rise", 0.3, close)
    text = flopcompare.scan_sentence(figures)
    assert "In setup SE rise at typ the two sides lie within 10 ps of each other" in text
    levels = "D = 1 and SI = 0" if swap else "D = 0 and SI = 1"
    assert "In setup SE fall at typ they are further apart, and the kit's figure lies within 5 ps of the side " \
           "with %s" % levels in text
    assert "That side is the lesser in setup SE fall at typ, where the kit's Liberty is up to 65 ps short" in text
    figures = side_figures("setup, SE fall", 0.26, apart)
    assert "always the greater" in flopcompare.scan_sentence(figures)
