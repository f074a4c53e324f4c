import copy

import pytest

from flipcapture import characterise, library, sequential
from flipcapture.characterise import CharacteriseError, LOADS_PF, SLEWS_NS
from flipcapture.constraints import CONSTRAINT_SLEWS_NS

CELL = "dfrbp_1"


def corner():
    return characterise.Corner("typ", "tt", 1.2, 25.0)


def table(value):
    return [[value + 0.01 * row + 0.001 * column for column in range(len(LOADS_PF))] for row in range(len(SLEWS_NS))]


def square(value):
    size = len(CONSTRAINT_SLEWS_NS)
    return [[value + 0.01 * row + 0.002 * column for column in range(size)] for row in range(size)]


def made_result():
    result = characterise.CellResult(CELL, 24.19)
    for timed, rising, side, stored, output, timing_type, sense in sequential.timing_cases(CELL):
        arc = result.arcs.setdefault((timed, output), {"sense": sense, "timing_type": timing_type})
        edge = sequential.output_edge(CELL, timed, side, output)
        arc["cell_" + edge] = table(0.2)
        arc[edge + "_transition"] = table(0.05)
    for pin in ("D", "CLK", "RESET_B"):
        result.capacitance[pin] = {"rise": 0.002, "fall": 0.0021, "both": 0.0021}
    for assignment, stored in sequential.states(CELL):
        result.leakage[sequential.state_name(assignment, stored)] = 300.0
    size = len(CONSTRAINT_SLEWS_NS)
    result.constraints = {
        "setup_rising": {"rise": square(0.05), "fall": square(0.07)},
        "hold_rising": {"rise": square(-0.02), "fall": square(-0.01)},
        "recovery_rising": {"rise": square(0.06)},
        "removal_rising": {"rise": square(0.01)},
        "min_pulse_width": {"CLK": {"rise": [0.1] * size, "fall": [0.12] * size}, "RESET_B": {"fall": [0.15] * size}},
    }
    return result


def test_states_hold_both_values_unless_cleared():
    names = [sequential.state_name(assignment, stored) for assignment, stored in sequential.states(CELL)]
    assert len(names) == 12
    assert "!D&!CLK&!RESET_B&!Q" in names and "!D&!CLK&!RESET_B&Q" not in names
    assert "D&CLK&RESET_B&Q" in names and "D&CLK&RESET_B&!Q" in names


def test_storage_follows_the_clock():
    levels = sequential.storage_levels(CELL, {"D": 1, "CLK": 0, "RESET_B": 1}, 0, 1.2)
    assert levels == {"M": 1.2, "MB": 0.0, "S": 1.2, "SB": 0.0}
    levels = sequential.storage_levels(CELL, {"D": 1, "CLK": 1, "RESET_B": 1}, 0, 1.2)
    assert levels == {"M": 0.0, "MB": 1.2, "S": 1.2, "SB": 0.0}


def test_scenario_moves_the_clock_before_the_data():
    steps = sequential.scenario(CELL, "RESET_B", False, {"CLK": 1, "D": 0}, 1)
    assert steps["CLK"][-1] == (sequential.CLOCK_SIDE_NS, 1, sequential.PREPARE_RAMP_NS)
    assert steps["D"][-1] == (sequential.DATA_SIDE_NS, 0, sequential.PREPARE_RAMP_NS)
    assert steps["RESET_B"][-1] == (sequential.EDGE_NS, 0, None)
    assert sequential.CLOCK_SIDE_NS < sequential.DATA_SIDE_NS < sequential.EDGE_NS


def test_written_liberty_reads_back(tmp_path):
    text = characterise.liberty_text(corner(), [made_result()])
    parsed = characterise.read_back(text, corner(), [CELL])
    group = parsed.get_groups("cell")[0]
    assert sequential.arc_problems(CELL, group) == []
    assert 'clear : "!RESET_B";' in text and "clock : true;" in text


def test_a_missing_constraint_table_stops_the_liberty():
    result = made_result()
    del result.constraints["hold_rising"]["fall"]
    with pytest.raises(CharacteriseError, match="no hold_rising fall table"):
        characterise.liberty_text(corner(), [result])
    result = made_result()
    result.constraints["min_pulse_width"]["RESET_B"]["fall"] = [0.15, 0.15]
    with pytest.raises(CharacteriseError, match="min_pulse_width fall table of RESET_B"):
        characterise.liberty_text(corner(), [result])
    result = made_result()
    result.constraints = None
    with pytest.raises(CharacteriseError, match="no constraint tables"):
        characterise.liberty_text(corner(), [result])


def test_a_table_value_that_is_no_number_stops_the_liberty():
    result = made_result()
    result.constraints["setup_rising"]["fall"][1][2] = float("nan")
    with pytest.raises(CharacteriseError, match="setup_rising fall table holds a value that is no finite number"):
        characterise.liberty_text(corner(), [result])
    result = made_result()
    result.constraints["min_pulse_width"]["CLK"]["rise"][0] = None
    with pytest.raises(CharacteriseError, match="min_pulse_width rise table of CLK holds a value"):
        characterise.liberty_text(corner(), [result])


def test_output_edges_follow_the_stored_value():
    assert sequential.output_edge(CELL, "CLK", {"D": 1, "RESET_B": 1}, "Q") == "rise"
    assert sequential.output_edge(CELL, "CLK", {"D": 1, "RESET_B": 1}, "Q_N") == "fall"
    assert sequential.output_edge(CELL, "RESET_B", {"D": 1, "CLK": 1}, "Q") == "fall"
    assert sequential.output_edge(CELL, "RESET_B", {"D": 0, "CLK": 0}, "Q_N") == "rise"


def test_arc_problems_name_a_lost_group_and_a_lost_table():
    text = characterise.liberty_text(corner(), [made_result()])
    cut = text.replace("timing_type : removal_rising;", "timing_type : removal_falling;")
    from liberty.parser import parse_liberty
    problems = sequential.arc_problems(CELL, parse_liberty(cut).get_groups("cell")[0])
    assert "no removal_rising group CLK->RESET_B" in problems
    assert "a removal_falling group CLK->RESET_B that the flip-flop does not give" in problems
    result = made_result()
    del result.arcs[("RESET_B", "Q")]["fall_transition"]
    group = parse_liberty(characterise.liberty_text(corner(), [result])).get_groups("cell")[0]
    assert sequential.arc_problems(CELL, group) == ["RESET_B->Q clear has no fall_transition table"]


def test_the_slowest_side_state_wins_in_both_orders():
    outcome = {"delay": [0.3] * len(LOADS_PF), "transition": [0.05] * len(LOADS_PF), "output_rises": False}
    slower = dict(outcome, delay=[0.4] * len(LOADS_PF))
    cases = sequential.timing_cases(CELL)
    clear_cases = [number for number, case in enumerate(cases) if case[0] == "RESET_B" and case[4] == "Q"]
    for first, second in ((outcome, slower), (slower, outcome)):
        outcomes = [("timing", (clear_cases[0], slew), first) for slew in range(len(SLEWS_NS))]
        outcomes += [("timing", (clear_cases[1], slew), second) for slew in range(len(SLEWS_NS))]
        result = sequential.collect(CELL, outcomes, characterise.CellResult(CELL, 1.0))
        assert result.arcs[("RESET_B", "Q")]["cell_fall"][0][0] == pytest.approx(0.4)
    with pytest.raises(CharacteriseError, match="no run at 5 table points"):
        sequential.collect(CELL, [item for item in outcomes if item[1][1] != 0], characterise.CellResult(CELL, 1.0))


def test_pwl_refuses_edges_out_of_order():
    assert sequential.pwl([(0.0, 0), (0.1, 1, 0.02)], 0.05, 1.2) == "pwl(0n 0 0.1n 0 0.12n 1.2)"
    with pytest.raises(CharacteriseError):
        sequential.pwl([(0.0, 0), (0.5, 1, 0.02), (0.4, 0, 0.02)], 0.05, 1.2)


def test_a_dc_point_that_loses_its_state_fails(tmp_path, monkeypatch):
    def held_wrong(folder, lines, names, point, end_mark=characterise.END_MARK):
        values = {name: -1e-9 for name in names}
        values["q_dc"] = 0.6
        return values
    monkeypatch.setattr(characterise, "run", held_wrong)
    ports = ["D", "CLK", "RESET_B", "Q", "Q_N", "VDD", "VSS", "VREF"]
    with pytest.raises(CharacteriseError, match="holds Q at 0.6 V"):
        sequential.leakage_job(CELL, corner(), "cells/dfrbp_1/dfrbp_1.spice", ports,
                               {"D": 0, "CLK": 0, "RESET_B": 1}, 1, str(tmp_path))
