"""Tests of the second constraint check: its limits, the Liberty and ngspice output it reads, and the setup sweep."""

import os

import pytest

from flipcapture import constraint_check, engine, liberty
from flipcapture.engine import CharacteriseError
from flipcapture.constraint_check import Outcome, Wavefigures
from conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases", "constraint_check")
SCHEMATIC = os.path.join(ROOT, "cells", "dfrbp_1", "dfrbp_1.spice")
NAMED = "dfrbp_1 setup_rising rise_constraint D at typ, CLK slew 1 ns, D slew 1 ns"
SETUP_NS = 0.0460514


def corner(name="typ"):
    return engine.corners(os.path.join(ROOT, "signoff", "flipcapture.limits.toml"))[name]


def case(name):
    return os.path.join(CASES, name)


def read_case(name):
    with open(case(name)) as file:
        return file.read()


def setup_run(at=SETUP_NS):
    return constraint_check.scenario("setup", 1, at, 1.0, 1.0)


def figures(run, delay=None, before=None, after=None, peak=None, vdd=1.2):
    """Made-up figures of a run: Q at its rails, crossing at the delay."""
    before = run.start * vdd if before is None else before
    after = run.end * vdd if after is None else after
    crossing = None if delay is None else run.edge + delay
    return Wavefigures(before, after, max(before, after) if peak is None else peak, crossing)


# limits

@pytest.mark.parametrize("delay, passes", [(0.5499, True), (0.5501, False)])
def test_delay_limit_is_10_percent_over_the_reference(delay, passes):
    run = setup_run()
    limit = constraint_check.delay_limit(0.5)
    outcome = constraint_check.judge(figures(run, delay), run, 1.2, limit, NAMED)
    assert outcome.figure == pytest.approx(delay)
    assert outcome.passes == passes


# at typ Q's removal peak may reach 10 % of 1.2 V
@pytest.mark.parametrize("peak, passes", [(0.1199, True), (0.1201, False)])
def test_removal_peak_limit(peak, passes):
    run = constraint_check.scenario("removal", 0, 0.25, 1.0, 1.0)
    outcome = constraint_check.judge(figures(run, peak=peak), run, 1.2, None, NAMED)
    assert outcome.passes == passes


@pytest.mark.parametrize("after, passes", [(1.081, True), (1.079, False)])
def test_q_must_end_within_10_percent_of_its_new_rail(after, passes):
    run = setup_run()
    outcome = constraint_check.judge(figures(run, 0.5, after=after), run, 1.2, 0.55, NAMED)
    assert outcome.passes == passes
    assert (outcome.figure is None) != passes


@pytest.mark.parametrize("before, fails", [(0.119, False), (0.121, True)])
def test_q_must_start_at_its_rail(before, fails):
    run = setup_run()
    made_up = figures(run, 0.5, before=before)
    if fails:
        with pytest.raises(CharacteriseError, match="before the edge") as caught:
            constraint_check.judge(made_up, run, 1.2, 0.55, NAMED)
        assert NAMED in str(caught.value)
    else:
        assert constraint_check.judge(made_up, run, 1.2, 0.55, NAMED).passes


def test_reference_that_does_not_take_the_value_fails():
    run = setup_run(constraint_check.LONG_NS)
    with pytest.raises(CharacteriseError, match="does not take the value"):
        constraint_check.delay_of(figures(run, None), run, 1.2, NAMED)


@pytest.mark.parametrize("reference", [0.0, -0.1, None])
def test_reference_that_is_not_positive_fails(reference):
    with pytest.raises(CharacteriseError, match="not positive"):
        constraint_check.delay_limit(reference)


# the worst variant decides

@pytest.mark.parametrize("outcomes", [
    [Outcome(0.52, 0.55), Outcome(0.54, 0.55)],
    [Outcome(0.54, 0.55), Outcome(0.52, 0.55)],
])
def test_worst_is_the_nearest_to_its_limit(outcomes):
    assert constraint_check.worst(outcomes).figure == 0.54


@pytest.mark.parametrize("outcomes", [
    [Outcome(0.60, 0.55), Outcome(None, 0.55)],
    [Outcome(None, 0.55), Outcome(0.60, 0.55)],
])
def test_no_change_is_worse_than_any_delay(outcomes):
    assert constraint_check.worst(outcomes).figure is None


@pytest.mark.parametrize("outcomes", [
    [Outcome(0.50, 0.55), Outcome(0.52, 0.50)],
    [Outcome(0.52, 0.50), Outcome(0.50, 0.55)],
])
def test_worst_compares_each_figure_with_its_own_limit(outcomes):
    assert constraint_check.worst(outcomes).limit == 0.50


def test_worst_of_nothing_fails():
    with pytest.raises(CharacteriseError):
        constraint_check.worst([])


PASS, FAIL = Outcome(0.50, 0.55), Outcome(0.56, 0.55)


@pytest.mark.parametrize("at_value, short, says", [
    ([PASS, PASS], [PASS, FAIL], None),
    ([PASS, PASS], [FAIL, PASS], None),
    ([PASS, FAIL], [FAIL, FAIL], "at the written value"),
    ([FAIL, PASS], [FAIL, FAIL], "at the written value"),
    ([PASS, PASS], [PASS, PASS], "still undisturbed"),
])
def test_verdict(at_value, short, says):
    problems = constraint_check.verdict(at_value, short)
    if says is None:
        assert problems == []
    else:
        assert len(problems) == 1 and says in problems[0]


# Liberty

def test_reads_the_last_point_of_every_table():
    found = constraint_check.read_liberty(case("constraints_typ.lib"), "dfrbp_1", corner())
    by_name = {check.name: entry for check, entry in found.items()}
    assert len(by_name) == len(constraint_check.CHECKS)
    assert by_name["setup_rising rise_constraint D"] == constraint_check.Entry(SETUP_NS, 1.0, 1.0)
    assert by_name["hold_rising fall_constraint D"] == constraint_check.Entry(-0.0838264, 1.0, 1.0)
    assert by_name["min_pulse_width rise_constraint CLK"] == constraint_check.Entry(0.520257, None, 1.0)
    assert by_name["min_pulse_width fall_constraint RESET_B"] == constraint_check.Entry(0.687971, None, 1.0)


@pytest.mark.parametrize("name, says", [
    ("missing_table.lib", "hold_rising fall_constraint D at typ: 0 tables"),
    ("missing_group.lib", "recovery_rising rise_constraint RESET_B at typ: 0 recovery_rising groups"),
    ("garbled_table.lib", "setup_rising fall_constraint D at typ: cannot read values"),
    ("garbled_number.lib", "min_pulse_width fall_constraint RESET_B at typ: cannot read values"),
    ("none.lib", "cannot read"),
])
def test_missing_or_garbled_liberty_fails(name, says):
    with pytest.raises(CharacteriseError, match=says):
        constraint_check.read_liberty(case(name), "dfrbp_1", corner())


def test_liberty_of_another_corner_fails():
    with pytest.raises(CharacteriseError, match="not the slow corner"):
        constraint_check.read_liberty(case("constraints_typ.lib"), "dfrbp_1", corner("slow"))


@pytest.mark.parametrize("argument", ["none.lib", "garbled_table.lib"])
def test_command_fails_on_a_bad_liberty(run_module, tmp_path, argument):
    done = run_module("flipcapture.constraint_check", case(argument), "--corner", "typ", "--work", tmp_path)
    assert done.returncode == 1
    assert "error:" in done.stderr


# stimulus

def test_close_edges_meet_below_the_rail_and_keep_their_50_percent_times():
    wave = constraint_check.Wave(0, 1.0)
    wave.toggle(1.0)
    wave.toggle(1.5)
    ramp = constraint_check.ramp(1.0)
    assert wave.fraction(1.0) == pytest.approx(0.5)
    assert wave.fraction(1.5) == pytest.approx(0.5)
    assert wave.fraction(1.25) == pytest.approx(0.5 + 0.25 / ramp)
    assert "1.25n %.9g" % (1.2 * (0.5 + 0.25 / ramp)) in wave.pwl(1.2)


@pytest.mark.parametrize("toggles, says", [((1.0, 1.0), "time order"), ((0.5,), "before the run")])
def test_bad_toggles_fail(toggles, says):
    wave = constraint_check.Wave(1, 1.0)
    for at in toggles:
        wave.toggle(at)
    with pytest.raises(CharacteriseError, match=says):
        wave.pwl(1.2)


def test_every_deck_of_the_typ_point_builds():
    found = constraint_check.read_liberty(case("constraints_typ.lib"), "dfrbp_1", corner())
    ports = engine.read_netlist("dfrbp_1", SCHEMATIC)
    for check, entry in found.items():
        for variant in check.variants:
            for at in (constraint_check.LONG_NS, entry.value, entry.value - constraint_check.SHORT_NS):
                run = constraint_check.scenario(check.kind, variant, at, entry.clock_slew, entry.pin_slew)
                lines = constraint_check.deck("dfrbp_1", corner(), SCHEMATIC, ports, run, "title")
                assert run.watch < run.edge < run.stop
                assert all(f"v{pin} {pin} 0 pwl(0n " in "\n".join(lines) for pin in constraint_check.INPUTS)


# ngspice output of the setup rise run at the typ point (the wave file keeps every tenth point)

def test_reads_the_delay():
    run = setup_run()
    found = constraint_check.read_output(read_case("setup_value.out"), read_case("setup_value.data"), run, 1.2, NAMED)
    assert found.crossing - run.edge == pytest.approx(0.5166, abs=0.002)
    assert found.before < 0.01 and found.after > 1.19


@pytest.mark.parametrize("log, wave, says", [
    ("setup_truncated.out", "setup_value.data", "stops before"),
    ("setup_garbled.out", "setup_value.data", "cannot read points"),
    ("setup_value.out", "setup_short.data", "holds 183 points"),
    ("setup_value.out", "setup_garbled.data", "cannot read line 102"),
])
def test_bad_output_fails(log, wave, says):
    with pytest.raises(CharacteriseError, match=says) as caught:
        constraint_check.read_output(read_case(log), read_case(wave), setup_run(), 1.2, NAMED)
    assert NAMED in str(caught.value)


def test_wave_without_its_heading_fails():
    wave = read_case("setup_value.data").split("\n", 1)[1]
    with pytest.raises(CharacteriseError, match="heading"):
        constraint_check.read_output(read_case("setup_value.out"), wave, setup_run(), 1.2, NAMED)


# the table check on made-up runs

def fake_simulate(short_delay):
    """A simulate() that gives Q a delay of 0.5 ns at the reference, 0.54 ns at the written value and
    short_delay 10 ps short; Q's removal peak is 0.1 V and 0.2 V."""

    def simulate(cell, corner_, netlist, ports, run, folder, named):
        label = named.rsplit(", ", 1)[1].split()[0]
        delay = {"reference": 0.5, "value": 0.54, "short": short_delay}[label]
        peak = {"value": 0.1, "short": 0.2}.get(label)
        return figures(run, delay, peak=peak)

    return simulate


def test_tables_pass_where_every_short_run_is_disturbed(monkeypatch, tmp_path):
    monkeypatch.setattr(constraint_check, "simulate", fake_simulate(0.56))
    lines, failures, runs = constraint_check.check_tables("dfrbp_1", corner(), SCHEMATIC, case("constraints_typ.lib"),
                                                          str(tmp_path), 2)
    assert failures == [] and runs == 35
    assert sum(line.strip() == "pass" for line in lines) == len(constraint_check.CHECKS)


def test_short_run_that_passes_fails_the_table(monkeypatch, tmp_path):
    monkeypatch.setattr(constraint_check, "simulate", fake_simulate(0.549))
    _, failures, _ = constraint_check.check_tables("dfrbp_1", corner(), SCHEMATIC, case("constraints_typ.lib"),
                                                   str(tmp_path), 2)
    # removal keeps its disturbed short run
    assert len(failures) == len(constraint_check.CHECKS) - 1
    assert failures[0] == NAMED + ": Q is still undisturbed 10 ps short of the written value"


def test_run_that_cannot_be_read_fails_its_table(monkeypatch, tmp_path):
    good = fake_simulate(0.56)

    def simulate(cell, corner_, netlist, ports, run, folder, named):
        if named.startswith(NAMED) and "short" in named:
            raise CharacteriseError(named + ": the ngspice output stops before 'characterise finished'")
        return good(cell, corner_, netlist, ports, run, folder, named)

    monkeypatch.setattr(constraint_check, "simulate", simulate)
    _, failures, _ = constraint_check.check_tables("dfrbp_1", corner(), SCHEMATIC, case("constraints_typ.lib"),
                                                   str(tmp_path), 2)
    assert len(failures) == 1 and failures[0].startswith(NAMED) and "stops before" in failures[0]


# setup sweep

@pytest.mark.parametrize("swept, agree", [
    (0.0510514, True), (0.0512514, False),
    (0.0411514, True), (0.0409514, False),
])
def test_sweep_agrees_within_5_ps(swept, agree):
    assert constraint_check.agrees(swept, SETUP_NS) == agree


@pytest.mark.parametrize("written, start", [(SETUP_NS, 100), (0.05, 100), (0.0501, 105), (-0.0838264, -30)])
def test_sweep_starts_on_the_grid_50_ps_over(written, start):
    assert constraint_check.sweep_start_ps(written) == start


def stepped(threshold):
    def figure(at):
        return Outcome(0.50 if at >= threshold - 1e-12 else 0.56, 0.55)
    return figure


def test_sweep_stops_at_the_first_disturbed_step():
    swept, lines, runs = constraint_check.sweep(stepped(0.047), 100, NAMED)
    assert swept == pytest.approx(0.050)
    assert runs == 12 and len(lines) == 12


def test_sweep_that_starts_disturbed_fails():
    with pytest.raises(CharacteriseError, match="first step"):
        constraint_check.sweep(stepped(0.2), 100, NAMED)


# from 100 ps, the 40th and last step is at -95 ps
def test_sweep_disturbed_at_its_last_step():
    swept, _, runs = constraint_check.sweep(stepped(-0.090), 100, NAMED)
    assert swept == pytest.approx(-0.090) and runs == constraint_check.SWEEP_MAX_STEPS


def test_sweep_with_no_disturbed_step_fails():
    with pytest.raises(CharacteriseError, match="within 40 steps"):
        constraint_check.sweep(stepped(-0.095), 100, NAMED)


# one setup point on the schematic in ngspice: Q takes D at a long setup and not with D 0.3 ns after CLK

def test_setup_runs_on_the_schematic(tmp_path):
    typ = corner()
    ports = engine.read_netlist("dfrbp_1", SCHEMATIC)
    reference_run = constraint_check.scenario("setup", 1, constraint_check.LONG_NS, 0.03, 0.03)
    found = constraint_check.simulate("dfrbp_1", typ, SCHEMATIC, ports, reference_run, str(tmp_path / "long"), NAMED)
    reference = constraint_check.delay_of(found, reference_run, typ.vdd, NAMED)
    assert 0.05 < reference < 0.5

    late = constraint_check.scenario("setup", 1, -0.3, 0.03, 0.03)
    found = constraint_check.simulate("dfrbp_1", typ, SCHEMATIC, ports, late, str(tmp_path / "late"), NAMED)
    outcome = constraint_check.judge(found, late, typ.vdd, constraint_check.delay_limit(reference), NAMED)
    assert outcome.figure is None and not outcome.passes


# sdfrbp_1

SCAN_SCHEMATIC = os.path.join(ROOT, "cells", "sdfrbp_1", "sdfrbp_1.spice")
SCAN_NAMED = "sdfrbp_1 setup_rising rise_constraint SE at typ, CLK slew 1 ns, SE slew 1 ns"


def scan_liberty(path, edit=None, checked=True, monkeypatch=None):
    """A made-up sdfrbp_1 Liberty at typ; edit changes its text, and checked=False writes tables of any shape."""
    from test_sequential import made_result
    result = made_result("sdfrbp_1")
    if not checked:
        monkeypatch.setattr(liberty, "check_constraints", lambda *arguments: None)
        result.constraints["setup_rising"]["SE"]["rise"] = result.constraints["setup_rising"]["SE"]["rise"][:2]
    text = liberty.liberty_text(corner(), [result])
    if edit:
        text = edit(text)
    path.write_text(text)
    return str(path)


def test_scan_checks_agree_with_the_next_state():
    from flipcapture import library, logic
    next_state = library.CELLS["sdfrbp_1"].flop.next_state
    for check in constraint_check.checks("sdfrbp_1"):
        assert len(set(check.variants)) == len(check.variants) == len(check.held)
        for number, value in enumerate(check.variants):
            held = dict(check.levels(number))
            assert set(held) | {check.moving} == {"D", "SI", "SE"} and check.moving not in held
            if check.kind in ("setup", "hold"):
                level = check.captured_level
                assert logic.evaluate(next_state, dict(held, **{check.moving: level})) == value
                assert logic.evaluate(next_state, dict(held, **{check.moving: 1 - level})) != value
            else:
                assert check.moving == "D" and all(
                    logic.evaluate(next_state, dict(held, D=level)) == level for level in (0, 1))


def test_checks_of_a_cell_without_them_fail():
    with pytest.raises(CharacteriseError, match="inv_1 has no constraint checks"):
        constraint_check.checks("inv_1")


def test_reads_every_scan_table(tmp_path):
    found = constraint_check.read_liberty(scan_liberty(tmp_path / "scan.lib"), "sdfrbp_1", corner())
    by_name = {check.name: entry for check, entry in found.items()}
    assert len(by_name) == 17
    entry = by_name["setup_rising rise_constraint SE"]
    assert (entry.value, entry.clock_slew, entry.pin_slew) == (pytest.approx(0.074), 1.0, 1.0)
    assert by_name["hold_rising fall_constraint SI"].value == pytest.approx(0.014)


def test_scan_table_of_the_wrong_shape_fails(tmp_path, monkeypatch):
    path = scan_liberty(tmp_path / "short.lib", checked=False, monkeypatch=monkeypatch)
    with pytest.raises(CharacteriseError, match="setup_rising rise_constraint SE at typ: the values are not 3 by 3"):
        constraint_check.read_liberty(path, "sdfrbp_1", corner())


def test_missing_scan_group_fails(tmp_path):
    def cut(text):
        # SI's hold group is the second in the file
        first = text.index("timing_type : hold_rising;")
        second = text.index("timing_type : hold_rising;", first + 1)
        return text[:second] + "timing_type : hold_falling;" + text[second + len("timing_type : hold_rising;"):]
    with pytest.raises(CharacteriseError, match="hold_rising rise_constraint SI at typ: 0 hold_rising groups"):
        constraint_check.read_liberty(scan_liberty(tmp_path / "cut.lib", cut), "sdfrbp_1", corner())


def test_every_scan_deck_builds(tmp_path):
    found = constraint_check.read_liberty(scan_liberty(tmp_path / "scan.lib"), "sdfrbp_1", corner())
    ports = engine.read_netlist("sdfrbp_1", SCAN_SCHEMATIC)
    for check, entry in found.items():
        for number in range(len(check.variants)):
            run = check.run(number, entry.value, entry.clock_slew, entry.pin_slew)
            lines = "\n".join(constraint_check.deck("sdfrbp_1", corner(), SCAN_SCHEMATIC, ports, run, "title"))
            assert run.watch < run.edge < run.stop
            assert all(f"v{pin} {pin} 0 pwl(0n " in lines for pin in ("D", "SI", "SE", "CLK", "RESET_B"))
            # only the pin of the table moves among the data pins
            moving = [pin for pin in ("D", "SI", "SE") if run.waves[pin].edges]
            assert moving == ([check.pin] if check.kind in ("setup", "hold") else
                              ["D"] if check.kind in ("clock_high", "clock_low") else [])


def test_se_runs_take_both_values():
    check = [check for check in constraint_check.SCAN_CHECKS if check.name == "setup_rising rise_constraint SE"][0]
    rising, falling = check.run(0, 0.1, 1.0, 1.0), check.run(1, 0.1, 1.0, 1.0)
    assert (rising.start, rising.end) == (0, 1) and (falling.start, falling.end) == (1, 0)
    assert rising.waves["SE"].level == falling.waves["SE"].level == 0
    assert rising.waves["SI"].level == 1 and falling.waves["SI"].level == 0
    # the falling one stores a 1 first with a CLK pulse
    assert len(rising.waves["CLK"].edges) == 1 and len(falling.waves["CLK"].edges) == 3


def test_scan_tables_pass_and_count_their_runs(monkeypatch, tmp_path):
    monkeypatch.setattr(constraint_check, "simulate", fake_simulate(0.56))
    lines, failures, runs = constraint_check.check_tables("sdfrbp_1", corner(), SCAN_SCHEMATIC,
                                                          scan_liberty(tmp_path / "scan.lib"), str(tmp_path), 2)
    # 8 setup and hold tables of D and SI with one variant, 4 of SE with two, recovery, removal and three
    # pulse widths of two variants, three runs each but removal's two
    assert failures == [] and runs == 3 * (8 + 8) + 3 + 2 + 3 * 6
    assert sum(line.strip() == "pass" for line in lines) == 17


def test_se_table_fails_only_where_both_variants_pass_short(monkeypatch, tmp_path):
    good = fake_simulate(0.56)

    def simulate(cell, corner_, netlist, ports, run, folder, named):
        found = good(cell, corner_, netlist, ports, run, folder, named)
        # the variant in which Q rises still takes its value 10 ps short
        if named.startswith(SCAN_NAMED + ", variant 1,") and "short" in named:
            return figures(run, 0.54)
        return found

    monkeypatch.setattr(constraint_check, "simulate", simulate)
    _, failures, _ = constraint_check.check_tables("sdfrbp_1", corner(), SCAN_SCHEMATIC,
                                                   scan_liberty(tmp_path / "scan.lib"), str(tmp_path), 2)
    assert failures == []
    monkeypatch.setattr(constraint_check, "simulate", lambda *arguments: (
        figures(arguments[4], 0.54) if arguments[6].startswith(SCAN_NAMED) and "short" in arguments[6]
        else good(*arguments)))
    _, failures, _ = constraint_check.check_tables("sdfrbp_1", corner(), SCAN_SCHEMATIC,
                                                   scan_liberty(tmp_path / "scan2.lib"), str(tmp_path), 2)
    assert failures == [SCAN_NAMED + ": Q is still undisturbed 10 ps short of the written value"]
