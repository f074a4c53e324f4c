"""Tests of the constraint search, its decks, and what it does with bad ngspice output."""

import math
import os

import pytest

from flipcapture import constraints, engine
from flipcapture.engine import CharacteriseError
from conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases", "constraints")
SCHEMATIC = os.path.join(ROOT, "cells", "dfrbp_1", "dfrbp_1.spice")
POINT = constraints.ConstraintPoint("dfrbp_1", "typ", "setup_rising", "D rise", 0.2, 0.03)
NAMED = "dfrbp_1 setup_rising D rise at typ, CLK slew 0.2 ns, D slew 0.03 ns"
HALF = constraints.FIRST_HALF_WIDTH_NS
TOLERANCE = constraints.TOLERANCE_NS


def typ():
    return engine.corners(os.path.join(ROOT, "signoff", "flipcapture.limits.toml"))["typ"]


class Step:
    """Passes with a figure of 1 from threshold on, and gives no output change below it."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.calls = []

    def __call__(self, at):
        self.calls.append(at)
        return 1.0 if at >= self.threshold else None


class ClockToQ:
    """A delay of base (1 + k / (time - edge)) that blows up towards edge, with no change at or below it."""

    def __init__(self, base, edge, k):
        self.base, self.edge, self.k = base, edge, k
        self.calls = []

    def __call__(self, at):
        self.calls.append(at)
        if at <= self.edge:
            return None
        return self.base * (1 + self.k / (at - self.edge))

    @property
    def ten_percent(self):
        return self.edge + self.k / constraints.SLOWER


def found_right(value, threshold):
    return threshold <= value <= threshold + TOLERANCE + 1e-12


# search on a pass-fail step

@pytest.mark.parametrize("threshold, doublings", [
    (0.1 - HALF + 0.0005, 0),
    (0.1 - HALF - 0.0005, 1),
    (0.1 + HALF - 0.0005, 0),
    (0.1 + HALF + 0.0005, 1),
])
def test_threshold_at_the_first_bracket(threshold, doublings):
    figure = Step(threshold)
    value, runs = constraints.search(figure, 1.0, 0.1, POINT)
    assert found_right(value, threshold)
    assert runs == len(figure.calls)
    assert figure.calls[:2] == [0.1 - HALF, 0.1 + HALF]
    if doublings:
        assert figure.calls[2] in (0.1 - 2 * HALF, 0.1 + 2 * HALF)


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_point_300_ps_from_its_neighbour(offset):
    figure = ClockToQ(0.25, 0.01, 0.002)
    value, runs = constraints.search(figure, 1.1 * 0.25, figure.ten_percent + offset, POINT, base=0.25)
    assert found_right(value, figure.ten_percent)
    assert runs == len(figure.calls) and runs <= constraints.MAX_RUNS


def test_step_300_ps_from_its_neighbour():
    figure = Step(0.2)
    value, _ = constraints.search(figure, 1.0, 0.5, POINT)
    assert found_right(value, 0.2)


# A delay whose excess falls off exponentially, as the schematic's setup curves nearly do, is found in
# fewer runs than a bare pass-fail step with the same threshold needs.
@pytest.mark.parametrize("offset", [0.01, -0.01, 0.3])
def test_regula_falsi_needs_fewer_runs_than_a_step(offset):
    def figure(at):
        return None if at <= 0.01 else 0.25 * (1 + 0.1 * math.exp(-(at - 0.03) / 0.01))

    value, runs = constraints.search(figure, 1.1 * 0.25, 0.03 + offset, POINT, base=0.25)
    assert found_right(value, 0.03)
    assert runs < constraints.search(Step(0.03), 1.0, 0.03 + offset, POINT)[1]


@pytest.mark.parametrize("sign", [-1, 1])
def test_no_change_within_2_ns_fails_with_the_point(sign):
    figure = Step(0.1 + sign * (constraints.SPAN_NS + 0.001))
    with pytest.raises(CharacteriseError, match="no change lies within 2 ns") as caught:
        constraints.search(figure, 1.0, 0.1, POINT)
    assert NAMED in str(caught.value)
    farthest = max(figure.calls, key=lambda at: abs(at - 0.1))
    assert farthest == pytest.approx(0.1 + sign * constraints.SPAN_NS)


@pytest.mark.parametrize("threshold", [0.1 - constraints.SPAN_NS + 0.001, 0.1 + constraints.SPAN_NS - 0.001])
def test_change_just_inside_2_ns(threshold):
    value, _ = constraints.search(Step(threshold), 1.0, 0.1, POINT)
    assert found_right(value, threshold)


def test_pulse_that_passes_at_zero_width_fails():
    with pytest.raises(CharacteriseError, match="passes at 0 ns, the least time"):
        constraints.search(Step(-1.0), 1.0, 0.1, POINT, floor=0.0)


def test_outcome_that_is_not_monotonic_fails():
    with pytest.raises(CharacteriseError, match="not monotonic"):
        constraints.search(lambda at: 1.0 if at < 0.1 else None, 1.0, 0.1, POINT)


def test_run_limit_fails_with_the_point():
    _, needed = constraints.search(Step(0.05), 1.0, 0.1, POINT)
    assert constraints.search(Step(0.05), 1.0, 0.1, POINT, max_runs=needed)[1] == needed
    with pytest.raises(CharacteriseError, match="no result after %d runs" % (needed - 1)) as caught:
        constraints.search(Step(0.05), 1.0, 0.1, POINT, max_runs=needed - 1)
    assert NAMED in str(caught.value)


def test_figure_that_is_not_a_number_fails():
    with pytest.raises(CharacteriseError, match="nan"):
        constraints.search(lambda at: float("nan"), 1.0, 0.1, POINT)


# A table whose point never changes outcome is not written at all, not with a bracket's end
def test_table_with_no_change_is_not_written(tmp_path, monkeypatch):
    monkeypatch.setattr(constraints, "simulate", lambda *arguments: 0.25)
    with pytest.raises(CharacteriseError, match="no change lies within 2 ns") as caught:
        constraints.constraint_tables("dfrbp_1", typ(), SCHEMATIC, str(tmp_path), 1)
    assert "dfrbp_1 setup_rising D rise at typ, CLK slew 0.03 ns, D slew 0.03 ns" in str(caught.value)


# picks

@pytest.mark.parametrize("found", [[(0.12, 5), (0.15, 7)], [(0.15, 7), (0.12, 5)]])
def test_greatest_pulse_width(found):
    assert constraints.greatest(found) == (0.15, 12)


def test_greatest_of_nothing_fails():
    with pytest.raises(CharacteriseError):
        constraints.greatest([])


def test_points_follow_a_neighbour():
    points = constraints.order(3, 3)
    assert points == [(0, 0), (0, 1), (0, 2), (1, 2), (1, 1), (1, 0), (2, 0), (2, 1), (2, 2)]
    assert all(abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in zip(points, points[1:]))


# decks

def crossing(points, level, after):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 > after and min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError("no crossing")


def pwl_points(text):
    words = text[len("pwl("):-1].split()
    return [(float(words[i].rstrip("n")), float(words[i + 1])) for i in range(0, len(words), 2)]


# two edges closer than their ramp meet in a point below the rail and keep their 50 % times
def test_narrow_pulse_keeps_its_width():
    timeline = constraints.Timeline({"CLK": 0}, {"CLK": 0.6})
    timeline.toggle("CLK", 1.0)
    timeline.toggle("CLK", 1.4)
    points = pwl_points(timeline.pwl("CLK", 0.0, 1.2))
    assert points[2] == pytest.approx((1.2, 0.84))
    assert crossing(points, 0.6, 0.0) == pytest.approx(1.0)
    assert crossing(points, 0.6, 1.2) == pytest.approx(1.4)


# every deck at the ends of a search that runs from -2 to 2 ns (0 to 2 ns for a pulse)
DECKS = [(kind, option, at) for kind, edges in constraints.EDGES.items() for option in (0, 1) if edges[option]
         for at in (-2.0, 0.0, 2.0) if at >= 0 or not constraints.pulse(kind)]


@pytest.mark.parametrize("kind, option, at", DECKS)
def test_every_deck_starts_after_zero_and_puts_the_edge_right(kind, option, at):
    trial = constraints.trial(constraints.Measure(kind, option), at, 1.0, 1.0)
    texts = {pin: trial.timeline.pwl(pin, 0.0, 1.2) for pin in constraints.PINS}
    assert trial.watch_from > 0 and trial.stop > trial.edge
    moving = "RESET_B" if kind == "reset_low" else "CLK"
    assert trial.edge in trial.timeline.toggles[moving]
    assert all(text.startswith("pwl(0n ") for text in texts.values())


def test_netlist_with_other_ports_fails():
    ports = engine.read_netlist("dfrbp_1", os.path.join(CASES, "other_ports.spice"))
    trial = constraints.trial(constraints.Measure("setup", 1), 0.1, 0.2, 0.03)
    with pytest.raises(CharacteriseError, match="ports"):
        constraints.deck("dfrbp_1", typ(), os.path.join(CASES, "other_ports.spice"), ports, trial, "title")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        constraints.constraint_tables("dfrbp_1", typ(), str(tmp_path / "none.spice"), str(tmp_path), 1)


# ngspice output of a setup deck whose CLK rise is at 0.9333 ns, as its first line says

def setup_trial():
    return constraints.Trial(None, 0.9333333333, 0.7666666667, True)


def read_case(name):
    with open(os.path.join(CASES, name)) as file:
        return file.read()


def test_reads_a_delay():
    delay = constraints.read_run(read_case("setup.out"), setup_trial(), 1.2, NAMED)
    assert delay == pytest.approx(1.185819 - 0.9333333333)


def test_no_change_reads_as_none():
    assert constraints.read_run(read_case("setup_no_change.out"), setup_trial(), 1.2, NAMED) is None


# Q counts as settled within 10 % of VDD of its rail, 0.12 V at typ
@pytest.mark.parametrize("after, settled", [("1.081000e+00", True), ("1.079000e+00", False)])
def test_settled_at_the_end(after, settled):
    text = read_case("setup.out").replace("after = 1.200000e+00", "after = " + after)
    delay = constraints.read_run(text, setup_trial(), 1.2, NAMED)
    assert (delay is not None) == settled


@pytest.mark.parametrize("before, fails", [("1.190000e-01", False), ("1.210000e-01", True)])
def test_starting_rail(before, fails):
    text = read_case("setup.out").replace("before = 3.932712e-08", "before = " + before)
    if fails:
        with pytest.raises(CharacteriseError, match="before the edge"):
            constraints.read_run(text, setup_trial(), 1.2, NAMED)
    else:
        assert constraints.read_run(text, setup_trial(), 1.2, NAMED) > 0


# removal: Q's peak must stay within 10 % of VDD, 0.12 V at typ
@pytest.mark.parametrize("peak, found", [(0.119, True), (0.121, False)])
def test_removal_disturbance_limit(peak, found):
    def figure(at):
        return peak if at >= 0.1 else None
    limit = constraints.DISTURBANCE * 1.2
    if found:
        value, _ = constraints.search(figure, limit, 0.12, POINT, base=0.0)
        assert found_right(value, 0.1)
    else:
        with pytest.raises(CharacteriseError, match="fails at both"):
            constraints.search(figure, limit, 0.12, POINT, base=0.0)


@pytest.mark.parametrize("name, says", [
    ("setup_truncated.out", "stops before"),
    ("setup_garbled.out", "cannot read cross"),
    ("setup_no_cross.out", "no value for cross"),
    ("setup_error.out", "ngspice reported"),
    ("setup_high_before.out", "before the edge"),
])
def test_bad_output_fails(name, says):
    with pytest.raises(CharacteriseError, match=says) as caught:
        constraints.read_run(read_case(name), setup_trial(), 1.2, NAMED)
    assert NAMED in str(caught.value)


# one setup point on the schematic, started near its value; then Q's delay is checked at the value and 2 ps short
def test_setup_point_on_the_schematic(tmp_path):
    corner = typ()
    ports = engine.read_netlist("dfrbp_1", SCHEMATIC)
    measure = constraints.Measure("setup", 1)
    point = constraints.ConstraintPoint("dfrbp_1", "typ", "setup_rising", "D rise", 0.03, 0.03)
    folder = str(tmp_path)
    base = constraints.reference("dfrbp_1", corner, SCHEMATIC, ports, measure, 0.03, 0.03, folder, point)
    value, runs = constraints.find_point("dfrbp_1", corner, SCHEMATIC, ports, measure, 0.03, 0.03, 0.016, folder,
                                         point, base)
    assert 0.0 < value < 0.05 and runs <= 10

    def delay(at):
        trial = constraints.trial(measure, at, 0.03, 0.03)
        return constraints.simulate("dfrbp_1", corner, SCHEMATIC, ports, trial, folder, str(point))

    assert delay(value) <= 1.1 * base
    short = delay(value - 0.002)
    assert short is None or short > 1.1 * base


# sdfrbp_1: the tables of D, SI and SE

SCAN_SCHEMATIC = os.path.join(ROOT, "cells", "sdfrbp_1", "sdfrbp_1.spice")
NEXT = "(SE&SI) | (!SE&D)"


def test_dfrbp_1_keeps_its_nine_tables():
    M = constraints.Measure
    assert constraints.tables("dfrbp_1") == (
        constraints.Table("setup_rising", "rise", "D", (M("setup", 1),)),
        constraints.Table("setup_rising", "fall", "D", (M("setup", 0),)),
        constraints.Table("hold_rising", "rise", "D", (M("hold", 1),)),
        constraints.Table("hold_rising", "fall", "D", (M("hold", 0),)),
        constraints.Table("recovery_rising", "rise", "RESET_B", (M("recovery", 1),)),
        constraints.Table("removal_rising", "rise", "RESET_B", (M("removal", 1),)),
        constraints.Table("min_pulse_width", "rise", "CLK", (M("clock_high", 1), M("clock_high", 0))),
        constraints.Table("min_pulse_width", "fall", "CLK", (M("clock_low", 1), M("clock_low", 0))),
        constraints.Table("min_pulse_width", "fall", "RESET_B", (M("reset_low", 0), M("reset_low", 1))),
    )


def test_scan_tables_and_their_side_levels():
    found = {(table.group, table.constraint, table.pin): [(measure.kind, measure.option, measure.pin, measure.levels)
                                                          for measure in table.measures]
             for table in constraints.tables("sdfrbp_1")}
    assert len(found) == 17 and len(constraints.tables("sdfrbp_1")) == 17
    assert found[("setup_rising", "rise", "D")] == [("setup", 1, "D", (("SI", 0), ("SE", 0)))]
    assert found[("hold_rising", "fall", "D")] == [("hold", 0, "D", (("SI", 0), ("SE", 0)))]
    assert found[("setup_rising", "fall", "SI")] == [("setup", 0, "SI", (("D", 0), ("SE", 1)))]
    # SE's edge changes the value taken only with D and SI apart, and then Q can move either way
    assert found[("setup_rising", "rise", "SE")] == [("setup", 1, "SE", (("D", 0), ("SI", 1))),
                                                     ("setup", 1, "SE", (("D", 1), ("SI", 0)))]
    assert found[("hold_rising", "fall", "SE")] == [("hold", 0, "SE", (("D", 0), ("SI", 1))),
                                                    ("hold", 0, "SE", (("D", 1), ("SI", 0)))]
    for key in (("recovery_rising", "rise", "RESET_B"), ("min_pulse_width", "fall", "CLK")):
        assert all(pin == "D" and levels == (("SI", 0), ("SE", 0)) for _, _, pin, levels in found[key])
    assert all(measure.next_state == NEXT for table in constraints.tables("sdfrbp_1") for measure in table.measures)


@pytest.mark.parametrize("levels, option, rises", [
    ((("D", 0), ("SI", 1)), 1, True),
    ((("D", 1), ("SI", 0)), 1, False),
    ((("D", 1), ("SI", 0)), 0, True),
])
def test_se_setup_moves_only_se(levels, option, rises):
    trial = constraints.trial(constraints.Measure("setup", option, "SE", levels, NEXT), 0.1, 0.2, 0.03)
    assert trial.output_rises == rises
    assert trial.timeline.toggles["SE"] == [trial.edge - 0.1]
    assert trial.timeline.initial["SE"] == 1 - option
    assert trial.timeline.toggles["D"] == [] and trial.timeline.toggles["SI"] == []
    # a falling Q needs a stored 1 first, so CLK pulses once before the timed edge
    assert len(trial.timeline.toggles["CLK"]) == (1 if rises else 3)
    assert trial.timeline.pwl("SI", 0.0, 1.2) == "pwl(0n %g)" % (1.2 * dict(levels)["SI"])


def test_a_scan_hold_captures_the_level_before_its_edge():
    # SE rises 50 ps after the CLK rise, so D = 1 is taken
    trial = constraints.trial(constraints.Measure("hold", 1, "SE", (("D", 1), ("SI", 0)), NEXT), 0.05, 0.2, 0.2)
    assert trial.output_rises
    assert trial.timeline.initial["SE"] == 1 and len(trial.timeline.toggles["SE"]) == 2
    assert trial.timeline.toggles["SE"][1] == pytest.approx(trial.edge + 0.05)


def test_a_pin_whose_edge_leaves_the_next_state_fails():
    with pytest.raises(CharacteriseError, match="an edge of D leaves the next state at 0"):
        constraints.trial(constraints.Measure("setup", 1, "D", (("SI", 0), ("SE", 1)), NEXT), 0.1, 0.2, 0.2)
    with pytest.raises(CharacteriseError, match="does not follow SE"):
        # with D = 1 and SI = 0 the next state is !SE
        constraints.trial(constraints.Measure("recovery", 1, "SE", (("D", 1), ("SI", 0)), NEXT), 0.1, 0.2, 0.2)


def test_a_scan_deck_needs_every_data_pin():
    corner = typ()
    ports = engine.read_netlist("sdfrbp_1", SCAN_SCHEMATIC)
    full = constraints.trial(constraints.Measure("setup", 1, "SI", (("D", 0), ("SE", 1)), NEXT), 0.1, 0.2, 0.03)
    lines = constraints.deck("sdfrbp_1", corner, SCAN_SCHEMATIC, ports, full, "title")
    assert sum(line.startswith(("vD ", "vSI ", "vSE ", "vCLK ", "vRESET_B ")) for line in lines) == 5
    assert "vSE SE 0 pwl(0n 1.2)" in lines
    short = constraints.trial(constraints.Measure("setup", 1, "SI", (("SE", 1),), "SE&SI"), 0.1, 0.2, 0.03)
    with pytest.raises(CharacteriseError, match="ports"):
        constraints.deck("sdfrbp_1", corner, SCAN_SCHEMATIC, ports, short, "title")


def test_the_point_names_the_pin_and_its_side():
    measure = constraints.Measure("hold", 0, "SE", (("D", 0), ("SI", 1)), NEXT)
    point = constraints.ConstraintPoint("sdfrbp_1", "typ", "hold_rising", measure.edge, 0.2, 1.0, "SE")
    assert str(point) == "sdfrbp_1 hold_rising SE fall after CLK with D=0, SI=1 at typ, CLK slew 0.2 ns, SE slew 1.0 ns"


@pytest.mark.parametrize("first, second", [(0.05, 0.08), (0.08, 0.05)])
def test_a_table_with_two_variants_holds_the_greater(monkeypatch, tmp_path, first, second):
    size = len(constraints.CONSTRAINT_SLEWS_NS)

    def chain(cell, corner, netlist, ports, table, measure, folder):
        value = 0.01
        if table.pin == "SE" and (table.group, table.constraint) == ("setup_rising", "rise"):
            value = first if measure.levels == (("D", 0), ("SI", 1)) else second
        return {(row, column): (value + 0.001 * column, 5) for row in range(size) for column in range(size)}

    monkeypatch.setattr(constraints, "chain_job", chain)
    tables, runs = constraints.constraint_tables("sdfrbp_1", typ(), SCAN_SCHEMATIC, str(tmp_path), 1)
    assert tables["setup_rising"]["SE"]["rise"][1] == pytest.approx([0.08, 0.081, 0.082])
    assert runs["setup_rising"]["SE"]["rise"][1] == [10, 10, 10]
    assert runs["setup_rising"]["D"]["rise"][0] == [5, 5, 5]
    assert sorted(tables["setup_rising"]) == ["D", "SE", "SI"]
    assert sorted(tables["min_pulse_width"]) == ["CLK", "RESET_B"]
    assert tables["min_pulse_width"]["CLK"]["rise"] == pytest.approx([0.01, 0.011, 0.012])
    assert runs["min_pulse_width"]["CLK"]["rise"] == [10, 10, 10]


# A written value carries the guard above the least passing time, and the next point starts from the found one
def test_written_value_carries_the_guard(tmp_path, monkeypatch):
    starts = []

    def find_point(cell, corner, netlist, ports, measure, clock_slew, pin_slew, start, folder, point, base):
        starts.append(start)
        return 0.1 + len(starts) * 0.01, 3

    monkeypatch.setattr(constraints, "find_point", find_point)
    monkeypatch.setattr(constraints, "reference", lambda *arguments: 0.3)
    table = [table for table in constraints.tables("dfrbp_1") if table.group == "setup_rising"][0]
    found = constraints.chain_job("dfrbp_1", typ(), SCHEMATIC, [], table, table.measures[0], str(tmp_path))
    values = [found[point][0] for point in constraints.order(3, 3)]
    assert values == pytest.approx([0.1 + index * 0.01 + constraints.GUARD_NS for index in range(1, 10)])
    assert starts[1:] == pytest.approx([0.1 + index * 0.01 for index in range(1, 9)])
    assert constraints.GUARD_NS == 0.002
