import copy

import pytest

from flipcapture import engine, liberty, library, sequential
from flipcapture.engine import CharacteriseError, LOADS_PF, SLEWS_NS
from flipcapture.constraints import CONSTRAINT_SLEWS_NS

CELL = "dfrbp_1"


def corner():
    return engine.Corner("typ", "tt", 1.2, 25.0)


def table(value):
    return [[value + 0.01 * row + 0.001 * column for column in range(len(LOADS_PF))] for row in range(len(SLEWS_NS))]


def square(value):
    size = len(CONSTRAINT_SLEWS_NS)
    return [[value + 0.01 * row + 0.002 * column for column in range(size)] for row in range(size)]


def made_result(cell=CELL):
    result = engine.CellResult(cell, 24.19)
    for timed, rising, side, stored, output, timing_type, sense in sequential.timing_cases(cell):
        arc = result.arcs.setdefault((timed, output), {"sense": sense, "timing_type": timing_type})
        edge = sequential.output_edge(cell, timed, side, output)
        arc["cell_" + edge] = table(0.2)
        arc[edge + "_transition"] = table(0.05)
    for pin in library.signal_inputs(library.CELLS[cell]):
        result.capacitance[pin] = {"rise": 0.002, "fall": 0.0021, "both": 0.0021}
    for assignment, stored in sequential.states(cell):
        result.leakage[sequential.state_name(assignment, stored)] = 300.0
    size = len(CONSTRAINT_SLEWS_NS)
    data = sequential.data_pins(cell)
    result.constraints = {
        "setup_rising": {pin: {"rise": square(0.05), "fall": square(0.07)} for pin in data},
        "hold_rising": {pin: {"rise": square(-0.02), "fall": square(-0.01)} for pin in data},
        "recovery_rising": {"RESET_B": {"rise": square(0.06)}},
        "removal_rising": {"RESET_B": {"rise": square(0.01)}},
        "min_pulse_width": {"CLK": {"rise": [0.1] * size, "fall": [0.12] * size}, "RESET_B": {"fall": [0.15] * size}},
    }
    arc_edges, passive = sequential.energy_expected(cell)
    for key, edges in arc_edges.items():
        result.energy[key] = {edge: table(0.02) for edge in edges}
    for pin, when in sorted(passive):
        slews = [0.01] * len(SLEWS_NS)
        result.passive.setdefault(pin, []).append((when, {"rise": slews, "fall": slews}))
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
    text = liberty.liberty_text(corner(), [made_result()])
    parsed = liberty.read_back(text, corner(), [CELL])
    group = parsed.get_groups("cell")[0]
    assert liberty.flop_arc_problems(CELL, group) == []
    assert liberty.energy_problems(CELL, group) == []
    assert 'clear : "!RESET_B";' in text and "clock : true;" in text


def test_a_missing_flip_flop_energy_group_stops_the_liberty():
    result = made_result()
    del result.energy[("RESET_B", "Q")]
    result.passive["CLK"] = result.passive["CLK"][:1]
    with pytest.raises(CharacteriseError, match="RESET_B->Q has 0 internal_power groups") as caught:
        liberty.read_back(liberty.liberty_text(corner(), [result]), corner(), [CELL])
    assert "CLK has 0 passive internal_power groups when D&RESET_B&Q" in str(caught.value)


def test_a_missing_constraint_table_stops_the_liberty():
    result = made_result()
    del result.constraints["hold_rising"]["D"]["fall"]
    with pytest.raises(CharacteriseError, match="no hold_rising fall table"):
        liberty.liberty_text(corner(), [result])
    result = made_result()
    result.constraints["min_pulse_width"]["RESET_B"]["fall"] = [0.15, 0.15]
    with pytest.raises(CharacteriseError, match="min_pulse_width fall table of RESET_B"):
        liberty.liberty_text(corner(), [result])
    result = made_result()
    result.constraints = None
    with pytest.raises(CharacteriseError, match="no constraint tables"):
        liberty.liberty_text(corner(), [result])


def test_a_table_value_that_is_no_number_stops_the_liberty():
    result = made_result()
    result.constraints["setup_rising"]["D"]["fall"][1][2] = float("nan")
    with pytest.raises(CharacteriseError, match="setup_rising fall table holds a value that is no finite number"):
        liberty.liberty_text(corner(), [result])
    result = made_result()
    result.constraints["min_pulse_width"]["CLK"]["rise"][0] = None
    with pytest.raises(CharacteriseError, match="min_pulse_width rise table of CLK holds a value"):
        liberty.liberty_text(corner(), [result])


def test_output_edges_follow_the_stored_value():
    assert sequential.output_edge(CELL, "CLK", {"D": 1, "RESET_B": 1}, "Q") == "rise"
    assert sequential.output_edge(CELL, "CLK", {"D": 1, "RESET_B": 1}, "Q_N") == "fall"
    assert sequential.output_edge(CELL, "RESET_B", {"D": 1, "CLK": 1}, "Q") == "fall"
    assert sequential.output_edge(CELL, "RESET_B", {"D": 0, "CLK": 0}, "Q_N") == "rise"


def test_arc_problems_name_a_lost_group_and_a_lost_table():
    text = liberty.liberty_text(corner(), [made_result()])
    cut = text.replace("timing_type : removal_rising;", "timing_type : removal_falling;")
    from liberty.parser import parse_liberty
    problems = liberty.flop_arc_problems(CELL, parse_liberty(cut).get_groups("cell")[0])
    assert "no removal_rising group CLK->RESET_B" in problems
    assert "a removal_falling group CLK->RESET_B that the flip-flop does not give" in problems
    result = made_result()
    del result.arcs[("RESET_B", "Q")]["fall_transition"]
    group = parse_liberty(liberty.liberty_text(corner(), [result])).get_groups("cell")[0]
    assert liberty.flop_arc_problems(CELL, group) == ["RESET_B->Q clear has no fall_transition table"]


def test_the_slowest_side_state_wins_in_both_orders():
    outcome = {"delay": [0.3] * len(LOADS_PF), "transition": [0.05] * len(LOADS_PF), "output_rises": False}
    slower = dict(outcome, delay=[0.4] * len(LOADS_PF))
    cases = sequential.timing_cases(CELL)
    clear_cases = [number for number, case in enumerate(cases) if case[0] == "RESET_B" and case[4] == "Q"]
    for first, second in ((outcome, slower), (slower, outcome)):
        outcomes = [("timing", (clear_cases[0], slew), first) for slew in range(len(SLEWS_NS))]
        outcomes += [("timing", (clear_cases[1], slew), second) for slew in range(len(SLEWS_NS))]
        result = sequential.collect(CELL, outcomes, engine.CellResult(CELL, 1.0))
        assert result.arcs[("RESET_B", "Q")]["cell_fall"][0][0] == pytest.approx(0.4)
    with pytest.raises(CharacteriseError, match="no run at 5 table points"):
        sequential.collect(CELL, [item for item in outcomes if item[1][1] != 0], engine.CellResult(CELL, 1.0))


def test_capacitance_is_the_greatest_of_each_pin_and_edge():
    # pF by (pin, rising); the greatest comes first in some lists and last in others
    runs = {
        ("D", True): [0.0021, 0.0024],
        ("D", False): [0.0027, 0.0022],
        ("CLK", True): [0.0031, 0.0035],
        ("CLK", False): [0.0033, 0.0030],
        ("RESET_B", True): [0.0016, 0.0012],
        ("RESET_B", False): [0.0011, 0.0019],
    }
    outcomes = [("capacitance", key, values[index]) for index in range(2) for key, values in runs.items()]
    expected = {
        "D": {"rise": 0.0024, "fall": 0.0027, "both": 0.0027},
        "CLK": {"rise": 0.0035, "fall": 0.0033, "both": 0.0035},
        "RESET_B": {"rise": 0.0016, "fall": 0.0019, "both": 0.0019},
    }
    for ordered in (outcomes, outcomes[::-1]):
        result = sequential.collect(CELL, ordered, engine.CellResult(CELL, 1.0))
        assert result.capacitance == expected


def test_pwl_refuses_edges_out_of_order():
    assert sequential.pwl([(0.0, 0), (0.1, 1, 0.02)], 0.05, 1.2) == "pwl(0n 0 0.1n 0 0.12n 1.2)"
    with pytest.raises(CharacteriseError):
        sequential.pwl([(0.0, 0), (0.5, 1, 0.02), (0.4, 0, 0.02)], 0.05, 1.2)


def test_a_dc_point_that_loses_its_state_fails(tmp_path, monkeypatch):
    def held_wrong(folder, lines, names, point, end_mark=engine.END_MARK):
        values = {name: -1e-9 for name in names}
        values["q_dc"] = 0.6
        return values
    monkeypatch.setattr(engine, "run", held_wrong)
    ports = ["D", "CLK", "RESET_B", "Q", "Q_N", "VDD", "VSS", "VREF"]
    with pytest.raises(CharacteriseError, match="holds Q at 0.6 V"):
        sequential.leakage_job(CELL, corner(), "cells/dfrbp_1/dfrbp_1.spice", ports,
                               {"D": 0, "CLK": 0, "RESET_B": 1}, 1, str(tmp_path))


# sdfrbp_1: D taken while SE is low, SI while it is high

SCAN = "sdfrbp_1"


def scan_cell(next_state, pins=("D", "SI", "SE")):
    """sdfrbp_1 with another next state, or other data pins."""
    info = library.CELLS[SCAN]
    inputs = {pin: ("INPUT", "SIGNAL") for pin in pins + ("CLK", "RESET_B")}
    others = {pin: use for pin, use in info.pins.items() if use[0] != "INPUT"}
    return library.Cell("CORE", dict(inputs, **others), info.function,
                        flop=library.Flop("CLK", next_state, "!RESET_B", info.flop.storage))


def test_data_pins_are_the_inputs_of_the_next_state():
    assert sequential.data_pins(CELL) == ["D"]
    assert sequential.data_pins(SCAN) == ["D", "SI", "SE"]
    assert sequential.plain_data(SCAN) == ("D", {"SI": 0, "SE": 0})
    assert sequential.plain_data(CELL) == ("D", {})


@pytest.mark.parametrize("next_state, says", [
    ("(SE&SX) | (!SE&D)", "names SX, which is no input of the cell"),
    ("(SE&SI) | (!SE&D) | (CLK&!CLK)", "reads the clock CLK"),
    ("(SE&SI) | (!SE&D", "cannot read the next state"),
    ("!SE&D", "inputs D, SI, SE, CLK, RESET_B are not the clock, the clear and the pins of the next state"),
    ("(SE&SI) | (!SE&D) | (SI&!SI)", None),
    ("D | (SE&!SE) | (SI&!SI)", "never depends on SI"),
])
def test_a_next_state_that_does_not_fit_the_pins_fails(monkeypatch, next_state, says):
    monkeypatch.setitem(library.CELLS, SCAN, scan_cell(next_state))
    if says is None:
        assert sequential.data_pins(SCAN) == ["D", "SI", "SE"]
        return
    with pytest.raises(CharacteriseError, match=says):
        sequential.timing_cases(SCAN)


def test_clock_arcs_take_every_data_assignment_of_each_value():
    cases = [case for case in sequential.timing_cases(SCAN) if case[0] == "CLK" and case[4] == "Q"]
    sides = {(case[2]["D"], case[2]["SI"], case[2]["SE"]): case[3] for case in cases}
    # (D, SI, SE) -> the value stored before the edge, the other one than the edge takes
    assert sides == {(0, 1, 1): 0, (1, 0, 0): 0, (1, 1, 0): 0, (1, 1, 1): 0,
                     (0, 0, 0): 1, (0, 0, 1): 1, (0, 1, 0): 1, (1, 0, 1): 1}
    assert all(case[2]["RESET_B"] == 1 and case[1] and case[5:] == ("rising_edge", "non_unate") for case in cases)
    for case in cases:
        assert sequential.output_edge(SCAN, "CLK", case[2], "Q") == ("fall" if case[3] else "rise")


def test_clear_arcs_take_each_clock_level_and_d_with_se_and_si_low():
    cases = [case for case in sequential.timing_cases(SCAN) if case[0] == "RESET_B"]
    assert [case[2] for case in cases if case[4] == "Q"] == [
        {"CLK": clock, "D": data, "SI": 0, "SE": 0} for clock in (0, 1) for data in (0, 1)]
    assert {(case[4], case[5], case[6]) for case in cases} == {("Q", "clear", "positive_unate"),
                                                             ("Q_N", "preset", "negative_unate")}
    assert all(case[1] is False and case[3] == 1 for case in cases)
    assert len(sequential.timing_cases(SCAN)) == 24 and len(sequential.timing_cases(CELL)) == 12


def test_capacitance_of_every_input_keeps_q_low():
    cases = sequential.capacitance_cases(SCAN)
    by_pin = {}
    for pin, rising, side in cases:
        by_pin.setdefault((pin, rising), []).append(side)
    assert len(by_pin[("SE", True)]) == 8 and len(by_pin[("SI", False)]) == 8
    assert {(side["CLK"], side["D"], side["SI"]) for side in by_pin[("SE", True)]} == {
        (clock, data, scan) for clock in (0, 1) for data in (0, 1) for scan in (0, 1)}
    assert all(sequential.next_value(SCAN, side) == 0 and side["RESET_B"] == 1 for side in by_pin[("CLK", True)])
    assert len(by_pin[("CLK", False)]) == 4
    assert by_pin[("RESET_B", True)] == [{"CLK": 0, "D": 0, "SI": 0, "SE": 0}]
    assert len(cases) == 58


def test_scan_states_and_storage():
    names = [sequential.state_name(assignment, stored) for assignment, stored in sequential.states(SCAN)]
    assert len(names) == 48 and len(set(names)) == 48
    assert "D&!SI&SE&!CLK&RESET_B&Q" in names and "D&SI&SE&CLK&!RESET_B&Q" not in names
    # with CLK low the master follows the multiplexer, SI while SE is high
    levels = sequential.storage_levels(SCAN, {"D": 0, "SI": 1, "SE": 1, "CLK": 0, "RESET_B": 1}, 0, 1.2)
    assert levels == {"M": 1.2, "MB": 0.0, "S": 1.2, "SB": 0.0}
    levels = sequential.storage_levels(SCAN, {"D": 0, "SI": 1, "SE": 0, "CLK": 0, "RESET_B": 1}, 0, 1.2)
    assert levels["M"] == 0.0


def test_scan_scenario_stores_the_other_value_first():
    # SI = 0 taken with D = 1: a 1 is stored first from the nearest levels that give it (D through SE low),
    # then SE rises at the side time
    steps = sequential.scenario(SCAN, "CLK", True, {"D": 1, "SI": 0, "SE": 1, "RESET_B": 1}, 1)
    assert steps["CLK"][1:3] == [(sequential.CAPTURE_NS[0], 1, sequential.PREPARE_RAMP_NS),
                                 (sequential.CAPTURE_NS[1], 0, sequential.PREPARE_RAMP_NS)]
    start = {pin: steps[pin][0][1] for pin in ("D", "SI", "SE")}
    assert start == {"D": 1, "SI": 0, "SE": 0}
    assert steps["SE"][-1] == (sequential.DATA_SIDE_NS, 1, sequential.PREPARE_RAMP_NS)
    assert len(steps["D"]) == 1 and len(steps["SI"]) == 1
    assert steps["CLK"][-1] == (sequential.EDGE_NS, 1, None)


@pytest.mark.parametrize("wanted, expected", [
    ({"D": 0, "SI": 1, "SE": 1}, {"D": 0, "SI": 0, "SE": 1}),
    ({"D": 1, "SI": 1, "SE": 0}, {"D": 0, "SI": 1, "SE": 0}),
    ({}, {"D": 0, "SI": 0, "SE": 0}),
])
def test_starting_levels_are_the_nearest_that_give_the_stored_value(wanted, expected):
    assert sequential.starting_levels(SCAN, 0, wanted) == expected


def test_scan_liberty_reads_back_with_every_constraint_group():
    text = liberty.liberty_text(corner(), [made_result(SCAN)])
    parsed = liberty.read_back(text, corner(), [SCAN])
    group = parsed.get_groups("cell")[0]
    assert liberty.flop_arc_problems(SCAN, group) == []
    assert 'next_state : "(SE&SI) | (!SE&D)";' in text
    groups = {(str(pin.args[0]), str(timing["timing_type"]), str(timing["related_pin"]).strip('"'))
              for pin in group.get_groups("pin") for timing in pin.get_groups("timing")}
    for pin in ("D", "SI", "SE"):
        assert (pin, "setup_rising", "CLK") in groups and (pin, "hold_rising", "CLK") in groups
    assert ("RESET_B", "recovery_rising", "CLK") in groups and ("SE", "recovery_rising", "CLK") not in groups


def test_a_lost_scan_group_is_named():
    from liberty.parser import parse_liberty
    text = liberty.liberty_text(corner(), [made_result(SCAN)])
    # the second hold group in the file is SI's
    first = text.index("timing_type : hold_rising;")
    second = text.index("timing_type : hold_rising;", first + 1)
    cut = text[:second] + "timing_type : hold_falling;" + text[second + len("timing_type : hold_rising;"):]
    problems = liberty.flop_arc_problems(SCAN, parse_liberty(cut).get_groups("cell")[0])
    assert problems == ["no hold_rising group CLK->SI", "a hold_falling group CLK->SI that the flip-flop does not give"]


def test_shape_errors_of_the_new_tables():
    result = made_result(SCAN)
    del result.constraints["setup_rising"]["SI"]["rise"]
    with pytest.raises(CharacteriseError, match="no setup_rising rise table of SI"):
        liberty.liberty_text(corner(), [result])
    result = made_result(SCAN)
    result.constraints["hold_rising"]["SE"]["fall"] = square(0.01)[:2]
    with pytest.raises(CharacteriseError, match="SE's hold_rising fall table is not 3 by 3"):
        liberty.liberty_text(corner(), [result])
    result = made_result(SCAN)
    result.constraints["setup_rising"]["SE"]["rise"][2][0] = float("inf")
    with pytest.raises(CharacteriseError, match="SE's setup_rising rise table holds a value that is no finite number"):
        liberty.liberty_text(corner(), [result])
    result = made_result(SCAN)
    del result.constraints["hold_rising"]["D"]
    with pytest.raises(CharacteriseError, match="no hold_rising rise table of D; no hold_rising fall table of D"):
        liberty.liberty_text(corner(), [result])
