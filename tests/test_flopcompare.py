"""Tests of the flip-flop comparison: its reading of the kit's Liberty, and our bench against the kit's clock-to-Q."""

import os

import pytest

from flipcapture import characterise, flopcompare, kitcompare, sequential
from flipcapture.kitcompare import KitCompareError
from conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases", "flopcompare")


def typ():
    return characterise.corners(os.path.join(ROOT, characterise.LIMITS))["typ"]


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


# The second method for the bench: on the kit's own netlist our clock-to-Q must come within 15 % of the
# kit's Liberty at the middle of its table.
@pytest.mark.parametrize("output", ["Q", "Q_N"])
def test_our_bench_on_the_kit_netlist_against_its_liberty(output, tmp_path):
    corner = typ()
    liberty = kitcompare.read_liberty(kitcompare.kit_path("lib", kitcompare.KIT_LIBERTY["typ"]), corner)
    point = kitcompare.liberty_arc(liberty, flopcompare.KIT_DESIGN, "CLK", output, "kit")
    netlist = kitcompare.kit_path(kitcompare.KIT_NETLIST)
    with kitcompare.registered([flopcompare.KIT_DESIGN]):
        ports = characterise.read_netlist(flopcompare.KIT, netlist)
        for stored_after in (1, 0):
            rises = stored_after if output == "Q" else 1 - stored_after
            found = sequential.timing_job(flopcompare.KIT, corner, netlist, ports, "CLK", True,
                                          {"D": stored_after, "RESET_B": 1}, 1 - stored_after, output,
                                          point.input_slews["rise"], [point.load_pf], str(tmp_path / str(stored_after)),
                                          with_energy=False)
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
