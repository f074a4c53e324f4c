"""Tests of the kit comparison: its picks, its reading of bad input, and our bench against the kit's inv_1 Liberty."""

import os

import pytest

from flipcapture import engine, kitcompare, library
from flipcapture.kitcompare import Design, KitCompareError, Pair, logic_cell
from conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases", "kitcompare")
LIBERTY = os.path.join(CASES, "kit_typ.lib")
KIT_NETLIST = os.path.join(CASES, "kit_cells.spice")
KIT_LEF = os.path.join(CASES, "kit.lef")
NETLISTS = os.path.join(CASES, "{cell}.spice")
LEFS = os.path.join(CASES, "{cell}.lef")

INVERTER = Pair(logic_cell("inv_1", ("A",), {"Y": "!A"}), (Design("kit_inv", ("A",), {"Y": "!A"}),))
TIE = Pair(logic_cell("tiehilo", (), {"HI": "1", "LO": "0"}),
           (Design("kit_tiehi", (), {"L_HI": "1"}), Design("kit_tielo", (), {"L_LO": "0"})))


def typ():
    return engine.corners(os.path.join(ROOT, engine.LIMITS))["typ"]


def liberty(text=None, tmp_path=None):
    path = LIBERTY
    if text is not None:
        path = tmp_path / "kit.lib"
        path.write_text(text)
    return kitcompare.read_liberty(str(path), typ())


def changed(old, new):
    with open(LIBERTY) as file:
        text = file.read()
    assert old in text, old
    return text.replace(old, new, 1)


def plan(pair=INVERTER, library_text=None, tmp_path=None, netlist=KIT_NETLIST, lef=KIT_LEF, netlists=NETLISTS, lefs=LEFS):
    return kitcompare.plan_pair(pair, typ(), liberty(library_text, tmp_path), netlist, lef, netlists, lefs, "unused")


def values(found):
    return {figure.figure: figure.kit_liberty for figure in found.figures}


# reading the kit's figures

def test_inverter_figures_at_the_middle_point():
    found = plan()
    figures = values(found)
    assert figures["area"] == 4.5
    assert [figure.kit_netlist for figure in found.figures if figure.figure == "area"] == [pytest.approx(1.44 * 3.78)]
    assert [figure.ours for figure in found.figures if figure.figure == "area"] == [pytest.approx(1.92 * 5.04)]
    assert figures["A to Y delay, Y rise"] == 0.022 and figures["A to Y delay, Y fall"] == 0.122
    assert figures["A to Y transition, Y rise"] == 0.222 and figures["A to Y transition, Y fall"] == 0.322
    assert figures["A capacitance, rise"] == pytest.approx(2.1) and figures["A capacitance, fall"] == pytest.approx(1.9)
    assert figures["leakage, A"] == 30 and figures["leakage, !A"] == 20
    point = found.points[("A", "Y")]
    assert (point.slew_ns, point.load_pf) == (0.1, 0.01)
    assert point.where() == "slew 0.1 ns, load 10 fF"


def test_tie_cells_add_up():
    figures = values(plan(TIE))
    assert figures == {"area": 4.5, "leakage, no inputs": 18}


def test_units_are_converted(tmp_path):
    text = changed('time_unit : "1ns"', 'time_unit : "1ps"')
    text = text.replace("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)")
    text = text.replace('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"')
    # the energy tables in ps and fF, so that they keep their point; their unit becomes 1 V times 1 fF
    text = text.replace('index_1 ("0.02, 0.1, 1")', 'index_1 ("20, 100, 1000")')
    text = text.replace('index_2 ("0.001, 0.02, 0.1")', 'index_2 ("1, 20, 100")')
    figures = values(plan(library_text=text, tmp_path=tmp_path))
    assert figures["A to Y delay, Y rise"] == pytest.approx(0.022e-3)
    assert figures["A capacitance, rise"] == pytest.approx(2.1e-3)
    assert figures["leakage, A"] == pytest.approx(30e3)
    assert figures["A to Y energy, Y rise"] == pytest.approx(0.0011)


# the pick of the middle point

@pytest.mark.parametrize("index, expected", [
    ([0.01, 0.1, 1.0], 0.1),
    ([1.0, 0.1, 0.01], 0.1),
    ([0.01, 0.03, 0.1, 0.3], 0.03),
    ([0.3, 0.1, 0.03, 0.01], 0.03),
])
def test_middle_of_an_index(index, expected):
    position, value = kitcompare.middle(index, "case")
    assert value == expected and index[position] == expected


@pytest.mark.parametrize("index, says", [([], "empty index"), ([0.1, 0.3, 0.1], "repeats a value")])
def test_bad_index_fails(index, says):
    with pytest.raises(KitCompareError, match=says):
        kitcompare.middle(index, "case")


# the picks among side states, and the tie cells' sum

def timing(delay, transition, rises):
    return {"delay": [delay], "transition": [transition], "output_rises": rises}


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state_of_an_arc(order):
    outcomes = {("timing", "A", "Y", "B", True): timing(0.30, 0.10, False),
                ("timing", "A", "Y", "!B", True): timing(0.41, 0.08, False),
                ("timing", "A", "Y", "B", False): timing(0.20, 0.05, True)}
    if order:
        outcomes = dict(reversed(list(outcomes.items())))
    assert kitcompare.bench_arc(outcomes, "A", "Y") == {"rise": (0.20, 0.05), "fall": (0.41, 0.08)}


def test_arc_with_one_edge_missing_fails():
    with pytest.raises(KitCompareError, match="no run moves Y to rise"):
        kitcompare.bench_arc({("timing", "A", "Y", "", True): timing(0.3, 0.1, False)}, "A", "Y")


@pytest.mark.parametrize("order", [0, 1])
def test_greatest_capacitance_over_side_states(order):
    design = Design("nand", ("A", "B"), {"Y": "!(A&B)"})
    outcomes = {("capacitance", "A", "B", True): 0.0031, ("capacitance", "A", "!B", True): 0.0024,
                ("capacitance", "A", "B", False): 0.0020, ("capacitance", "A", "!B", False): 0.0027,
                ("capacitance", "B", "A", True): 0.0010, ("capacitance", "B", "!A", True): 0.0010,
                ("capacitance", "B", "A", False): 0.0010, ("capacitance", "B", "!A", False): 0.0010}
    outcomes.update({("leakage", name): 1.0 for name in ("!A&!B", "!A&B", "A&!B", "A&B")})
    outcomes.update({("timing", pin, "Y", side, rising): timing(0.1, 0.1, not rising)
                     for pin, side in (("A", "B"), ("B", "A")) for rising in (True, False)})
    if order:
        outcomes = dict(reversed(list(outcomes.items())))
    figures = kitcompare.bench_figures(design, outcomes)
    assert figures["A capacitance, rise"] == pytest.approx(3.1)
    assert figures["A capacitance, fall"] == pytest.approx(2.7)


def test_tie_cells_bench_figures_add_up():
    found = plan(TIE)
    kitcompare.fill_in(found, [{("leakage", ""): 11.5}, {("leakage", ""): 6.5}], {("leakage", ""): 9.0})
    leakage = [figure for figure in found.figures if figure.figure == "leakage, no inputs"][0]
    assert (leakage.kit_liberty, leakage.kit_netlist, leakage.ours) == (18, 18.0, 9.0)


def test_missing_bench_figure_fails():
    with pytest.raises(KitCompareError, match="no leakage run for no inputs"):
        kitcompare.fill_in(plan(TIE), [{("leakage", ""): 11.5}, {}], {("leakage", ""): 9.0})


# slews of the kit's Liberty as our 20-80 slews

@pytest.mark.parametrize("lower, upper, derate, expected", [
    (20, 80, 1, 0.3),
    (10, 90, 0.8, 0.18),
    (30, 70, 1, 0.45),
])
def test_slew_conversion(tmp_path, lower, upper, derate, expected):
    text = changed("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : %g" % lower)
    text = text.replace("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : %g" % upper)
    text = text.replace("slew_derate_from_library : 1", "slew_derate_from_library : %g" % derate)
    assert kitcompare.our_slew(0.3, liberty(text, tmp_path), "rise") == pytest.approx(expected)


def test_transitions_are_converted(tmp_path):
    text = changed("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 50")
    figures = values(plan(library_text=text, tmp_path=tmp_path))
    assert figures["A to Y transition, Y fall"] == pytest.approx(0.322 * 2)
    assert figures["A to Y transition, Y rise"] == pytest.approx(0.222)


# bad or missing input

@pytest.mark.parametrize("old, new, says", [
    ("cell (kit_inv)", "cell (other_inv)", "inv_1 (kit_inv) at typ, area: no cell kit_inv"),
    ("pin (Y)", "pin (Z)", "inv_1 (kit_inv) at typ, function: no pin Y"),
    ('related_pin : "A"', 'related_pin : "B"', "inv_1 (kit_inv) at typ, A to Y: Y has 0 timing groups from A"),
    ("fall_transition (delay_3x3)", "fall_power (delay_3x3)", "A to Y: no fall_transition table"),
    ('"0.021, 0.022, 0.023", ', "", "A to Y, cell_rise: the values are not 3 by 3"),
    ("rise_capacitance : 0.0021;", "", "A capacitance, pin A: no rise_capacitance"),
    ('when : "!A&Y";', 'when : "A&!Y";', "leakage of kit_inv: the leakage of A is given twice"),
    ('when : "!A&Y";', 'when : "A&Y";', "leakage of kit_inv: when 'A&Y' covers 0 input states"),
    ("value : 20;", "", "leakage of kit_inv, state !A: no value"),
    ('function : "!(A)"', 'function : "A"', "Y is 'A' in the Liberty, not '!A'"),
    ("variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance", "cell_rise: template delay_3x3 varies"),
    ("area : 4.5;", "", "inv_1 (kit_inv) at typ, area of kit_inv: no area"),
])
def test_missing_or_bad_liberty_entry_fails(tmp_path, old, new, says):
    with pytest.raises(KitCompareError) as caught:
        plan(library_text=changed(old, new), tmp_path=tmp_path)
    assert says in str(caught.value)


@pytest.mark.parametrize("slew, fails", [("0.1000000000001", False), ("0.1000001", True)])
def test_tables_must_share_the_point(tmp_path, slew, fails):
    text = changed('fall_transition (delay_3x3) {\n          index_1 ("0.01, 0.1, 1");',
                   'fall_transition (delay_3x3) {\n          index_1 ("0.01, %s, 1");' % slew)
    if not fails:
        assert values(plan(library_text=text, tmp_path=tmp_path))["A to Y transition, Y fall"] == 0.322
        return
    with pytest.raises(KitCompareError, match="A to Y: fall_transition has no point at slew 0.1 and load 0.01"):
        plan(library_text=text, tmp_path=tmp_path)


def test_missing_leakage_state_fails(tmp_path):
    text = changed('    leakage_power () {\n      value : 20;\n      when : "!A&Y";\n    }\n', "")
    with pytest.raises(KitCompareError, match=r"inv_1 \(kit_inv\) at typ, leakage of kit_inv: no leakage entry for !A"):
        plan(library_text=text, tmp_path=tmp_path)


def test_missing_tie_leakage_fails(tmp_path):
    text = changed("cell_leakage_power : 7;", "")
    with pytest.raises(KitCompareError, match="leakage of kit_tielo: no cell_leakage_power"):
        plan(TIE, library_text=text, tmp_path=tmp_path)


@pytest.mark.parametrize("old, new, says", [
    ("nom_voltage : 1.2;", "nom_voltage : 1.200002;", "nom_voltage is 1.2, not the 1.2 of corner typ"),
    ("nom_temperature : 25;", "nom_temperature : 125;", "nom_temperature is 125, not the 25 of corner typ"),
    ("slew_lower_threshold_pct_fall : 20;", "", "no slew_lower_threshold_pct_fall"),
    ("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 10;", "slew thresholds 20 and 10 % for rise"),
    ("slew_derate_from_library : 1;", "", "no slew_derate_from_library"),
    ('time_unit : "1ns";', 'time_unit : "1s";', "cannot read time_unit"),
    ('leakage_power_unit : "1pW";', "", "cannot read leakage_power_unit"),
    ("library (casekit_typ) {", "library (casekit_typ) {{", "liberty-parser cannot read"),
])
def test_bad_library_fails(tmp_path, old, new, says):
    with pytest.raises(KitCompareError) as caught:
        liberty(changed(old, new), tmp_path)
    assert says in str(caught.value)


def test_nominal_voltage_within_its_tolerance_passes(tmp_path):
    liberty(changed("nom_voltage : 1.2;", "nom_voltage : 1.2000005;"), tmp_path)


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(KitCompareError, match="cannot read"):
        kitcompare.read_liberty(str(tmp_path / "nokit.lib"), typ())


@pytest.mark.parametrize("change, says", [
    ({"netlists": os.path.join(CASES, "missing_{cell}.spice")}, "inv_1 (kit_inv) at typ, our netlist: cannot read the netlist"),
    ({"netlist": os.path.join(CASES, "missing.spice")}, "inv_1 (kit_inv) at typ, kit netlist: cannot read the netlist"),
    ({"netlist": os.path.join(CASES, "inv_1.spice")}, "kit netlist: %s: no subcircuit kit_inv" % os.path.join(CASES, "inv_1.spice")),
    ({"netlists": KIT_NETLIST}, "our netlist: %s: no subcircuit inv_1" % KIT_NETLIST),
    ({"lefs": os.path.join(CASES, "missing_{cell}.lef")}, "inv_1 (kit_inv) at typ, area: inv_1: cannot read its LEF"),
    ({"lef": os.path.join(CASES, "missing.lef")}, "inv_1 (kit_inv) at typ, area: cannot read the kit's LEF"),
    ({"lef": os.path.join(CASES, "inv_1.lef")}, "area: no MACRO kit_inv in"),
])
def test_missing_netlist_or_lef_fails(change, says):
    with pytest.raises(KitCompareError) as caught:
        plan(**change)
    assert says in str(caught.value)


def test_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "inv_1.spice"
    path.write_text(".subckt inv_1 A Y VDD VSS\n.ends\n")
    with pytest.raises(KitCompareError, match="our netlist: .* gives inv_1 the ports A Y VDD VSS, not A Y VDD VSS VREF"):
        plan(netlists=str(tmp_path / "{cell}.spice"))


def test_kit_macro_without_size_fails(tmp_path):
    path = tmp_path / "kit.lef"
    path.write_text("MACRO kit_inv\n  CLASS CORE ;\nEND kit_inv\n")
    with pytest.raises(KitCompareError, match="MACRO kit_inv in .* has no SIZE"):
        plan(lef=str(path))


def test_kit_cell_missing_from_the_real_liberty():
    pair = Pair(logic_cell("inv_1", ("A",), {"Y": "!A"}), (Design("sg13g2_nokit_1", ("A",), {"Y": "!A"}),))
    real = kitcompare.read_liberty(kitcompare.kit_path("lib", kitcompare.KIT_LIBERTY["typ"]), typ())
    with pytest.raises(KitCompareError, match=r"inv_1 \(sg13g2_nokit_1\) at typ, area: no cell sg13g2_nokit_1"):
        kitcompare.plan_pair(pair, typ(), real, KIT_NETLIST, KIT_LEF, NETLISTS, LEFS, "unused")


# the characteriser's lookup of cells

def test_registration_is_undone():
    with kitcompare.registered([Design("kit_inv", ("A",), {"Y": "!A"})]):
        assert library.CELLS["kit_inv"].function == {"Y": "!A"}
    assert "kit_inv" not in library.CELLS


def test_registration_against_another_function_fails():
    before = dict(library.CELLS)
    with pytest.raises(KitCompareError, match="rx_dmc_sl_1: flipcapture/library.py gives it other pins"):
        with kitcompare.registered([Design("kit_inv", ("A",), {"Y": "!A"}), Design("rx_dmc_sl_1", ("A",), {"Y": "!A"})]):
            pass
    assert library.CELLS == before


# the document and the command

def filled(found):
    for figure in found.figures:
        figure.kit_netlist = figure.kit_liberty * 0.9
        figure.ours = figure.kit_liberty * 1.1
    return found.figures


def test_document_names_its_generator_and_run():
    corner = typ()
    figures = filled(plan())
    text = kitcompare.document(figures, {"typ": liberty()}, "abc1234, 2 March", "build/extracted/{cell}.spice", [corner],
                               (INVERTER,), None)
    first = text.splitlines()[0]
    assert first == '.. Generated by python3 -m flipcapture.kitcompare --doc --run "abc1234, 2 March"; edit the generator, not this file.'
    assert "the arc is taken at slew 0.1 ns, load 10 fF" in text
    assert "already 20-80 slews" in text and "``signoff extract``, which sets pre_layout=0" in text
    assert "     - 0.022\n     - 0.0198\n     - 0.0242\n     - -10.0 %\n     - +22.2 %" in text


def test_document_with_a_missing_figure_fails():
    figures = filled(plan())
    figures[3].ours = None
    with pytest.raises(KitCompareError, match="inv_1 at typ: A to Y delay, Y fall has no value"):
        kitcompare.document(figures, {"typ": liberty()}, "run", "netlists", [typ()], (INVERTER,))


def test_document_with_a_missing_cell_fails():
    with pytest.raises(KitCompareError, match="inv_1: no figures at typ"):
        kitcompare.document(filled(plan(TIE)), {"typ": liberty()}, "run", "netlists", [typ()], (INVERTER, TIE))


def test_doc_needs_a_run(run_module):
    done = run_module("flipcapture.kitcompare", "--doc", "build/kitcompare/test.rst")
    assert done.returncode == 1 and "--doc needs --run" in done.stderr


def test_committed_doc_needs_the_extracted_netlists(run_module):
    done = run_module("flipcapture.kitcompare", "--doc", "--run", "test", "--netlist", "cells/{cell}/{cell}.spice")
    assert done.returncode == 1 and "doc/logic_cells.rst comes from the extracted netlists" in done.stderr


# our bench on both netlists, and on the kit's own inv_1 against the kit's Liberty

def test_port_order_does_not_matter(tmp_path):
    figures, _ = kitcompare.compare([INVERTER], [typ()], NETLISTS, LEFS, str(tmp_path), 2,
                                    kit_netlist=KIT_NETLIST, kit_lef=KIT_LEF, liberty_paths={"typ": LIBERTY})
    for figure in figures:
        if figure.figure != "area":
            assert figure.ours == pytest.approx(figure.kit_netlist, rel=1e-3), figure.figure
    runs = sorted(os.listdir(tmp_path / "typ" / "kit_inv"))
    assert runs == ["A_Y_fall", "A_Y_rise", "cap_A_fall", "cap_A_rise", "energy_A_Y_fall", "energy_A_Y_rise", "leak_A",
                    "leak_nA"]


# Second method: our bench on the kit's inv_1 netlist against the kit's own Liberty at typ, at the
# middle of its table. The delay bound is 15 %, and the order of the two edges must agree. Leakage is held
# to the 10 % of the leakage recompute. Transition and capacitance are reported in doc/logic_cells.rst and
# not held here, because no bound is specified for them.
def test_kit_inv_1_against_its_liberty(tmp_path):
    corner = typ()
    real = kitcompare.read_liberty(kitcompare.kit_path("lib", kitcompare.KIT_LIBERTY["typ"]), corner)
    kit = kitcompare.PAIRS[0].kit[0]
    assert kit.name == "sg13g2_inv_1"
    point = kitcompare.liberty_arc(real, kit, "A", "Y", "second method")
    assert (point.slew_ns, point.load_pf) == (0.3294, 0.0648)
    assert point.input_slews == {"rise": pytest.approx(0.3294), "fall": pytest.approx(0.3294)}

    netlist = kitcompare.kit_path(kitcompare.KIT_NETLIST)
    ports = kitcompare.netlist_ports(kit, netlist, "second method")
    assert ports == ["Y", "A", "VDD", "VSS"]
    tasks = kitcompare.bench_tasks(kit, corner, netlist, ports, {("A", "Y"): point}, str(tmp_path))
    with kitcompare.registered([kit]):
        outcomes = kitcompare.run_tasks(tasks, 2)
    bench = kitcompare.bench_figures(kit, outcomes)
    leakage = kitcompare.liberty_leakage(real, kit, "second method")

    for edge in ("rise", "fall"):
        assert bench["A to Y delay, Y " + edge] == pytest.approx(point.figures["cell_" + edge], rel=0.15)
    assert (bench["A to Y delay, Y rise"] > bench["A to Y delay, Y fall"]) == (point.figures["cell_rise"] > point.figures["cell_fall"])
    assert bench["leakage, A"] == pytest.approx(leakage["A"], rel=0.10)
    assert bench["leakage, !A"] == pytest.approx(leakage["!A"], rel=0.10)


def test_figures_file(tmp_path):
    figures = filled(plan())
    kitcompare.write_csv(figures, str(tmp_path / "figures.csv"))
    lines = (tmp_path / "figures.csv").read_text().splitlines()
    assert lines[0] == ",".join(kitcompare.COLUMNS) and len(lines) == len(figures) + 1
    assert lines[2] == 'typ,inv_1,kit_inv,"A to Y delay, Y rise","slew 0.1 ns, load 10 fF",ns,0.022,0.0198,0.0242'


def test_figures_file_with_a_missing_figure_fails(tmp_path):
    figures = filled(plan())
    figures[0].kit_netlist = None
    with pytest.raises(KitCompareError, match="inv_1 at typ: area has no value"):
        kitcompare.write_csv(figures, str(tmp_path / "figures.csv"))
    assert os.listdir(tmp_path) == []


@pytest.mark.parametrize("value, reference, text", [
    (1.1, 1.0, "+10.0 %"), (0.9, 1.0, "-10.0 %"), (0.99999, 1.0, "+0.0 %"), (0.0, 0.0, "both 0"), (1e-3, 0.0, "kit 0"),
])
def test_difference(value, reference, text):
    assert kitcompare.difference(value, reference) == text


def test_stand_in_netlists_are_named_as_such():
    text = kitcompare.document(filled(plan()), {"typ": liberty()}, "run", NETLISTS, [typ()], (INVERTER,), None)
    assert "Ours are stand-ins for the extracted netlists" in text and "(``%s``)" % NETLISTS in text


# energy: the pick of the point, the kit's tables, our bench's pair and the load's share

@pytest.mark.parametrize("kit_slews, our_slews, slew", [
    ([0.0186, 0.0966, 2.5074], [0.01, 0.03, 1.0], 0.0186),
    ([2.5074, 0.0966, 0.0186], [1.0, 0.03, 0.01], 0.0186),
    ([0.005, 0.1, 1.0], [0.01, 0.03, 1.0], 0.01),
    ([1.0, 0.1, 0.005], [1.0, 0.03, 0.01], 0.01),
])
def test_energy_slew_is_the_fastest_that_both_reach(kit_slews, our_slews, slew):
    assert kitcompare.energy_point(kit_slews, [0.001, 0.3], our_slews, [0.001, 0.04], "case") == (slew, 0.001)


@pytest.mark.parametrize("kit_loads, our_loads, load", [
    ([0.001, 0.0234, 0.3], [0.001, 0.004], 0.001),
    ([0.002, 0.004, 0.1], [0.001, 0.004, 0.01], 0.004),
    ([0.004, 0.002], [0.002, 0.004], 0.002),
    ([0.002, 0.004], [0.004, 0.002], 0.002),
])
def test_energy_load_is_the_lightest_that_both_hold(kit_loads, our_loads, load):
    assert kitcompare.energy_point([0.02, 1.0], kit_loads, [0.01, 1.0], our_loads, "case")[1] == load


@pytest.mark.parametrize("kit_slews, kit_loads, says", [
    ([2.0, 3.0], [0.001], "the kit's slews 2 to 3 ns and ours 0.01 to 1 ns do not overlap"),
    ([0.02, 1.0], [0.003, 0.1], "no load that both the kit's table and ours hold"),
])
def test_energy_point_that_cannot_be_had_fails(kit_slews, kit_loads, says):
    with pytest.raises(KitCompareError, match=says):
        kitcompare.energy_point(kit_slews, kit_loads, [0.01, 1.0], [0.001, 0.004], "case")


@pytest.mark.parametrize("index, values, at, expected", [
    ([0.02, 0.1, 1.0], [1.0, 2.0, 3.0], 0.1, 2.0),
    ([0.02, 0.1, 1.0], [1.0, 2.0, 3.0], 0.06, 1.5),
    ([1.0, 0.1, 0.02], [3.0, 2.0, 1.0], 0.06, 1.5),
    ([0.02, 0.1, 1.0], [1.0, 2.0, 3.0], 0.02, 1.0),
])
def test_interpolation_in_slew(index, values, at, expected):
    assert kitcompare.interpolated(index, values, at, "case") == pytest.approx(expected)


@pytest.mark.parametrize("index, at, says", [
    ([0.02, 0.1, 1.0], 0.019, "0.019 lies outside the index 0.02 to 1"),
    ([0.02, 0.1, 1.0], 1.01, "1.01 lies outside"),
    ([0.02, 0.1, 0.1], 0.05, "repeats a value"),
])
def test_interpolation_outside_or_on_a_bad_index_fails(index, at, says):
    with pytest.raises(KitCompareError, match=says):
        kitcompare.interpolated(index, [1.0, 2.0, 3.0], at, "case")


def test_energy_figures_at_the_lightest_load():
    found = plan()
    figures = values(found)
    assert figures["A to Y energy, Y rise"] == pytest.approx(1.1)
    assert figures["A to Y energy, Y fall"] == pytest.approx(1.5)
    assert figures["A to Y energy, mean"] == pytest.approx(1.3)
    spot = found.energy_points[("A", "Y")]
    assert spot.where() == "slew 0.02 ns, load 1 fF" and spot.on_index
    assert spot.heavy_load_pf == pytest.approx(0.1) and spot.slope("rise") == pytest.approx(0.2 / 99)
    assert [figure.where for figure in found.figures if figure.unit == "fJ"] == ["slew 0.02 ns, load 1 fF"] * 3


def test_energy_between_the_kit_slews_is_interpolated(tmp_path):
    # our fastest slew, 10 ps, lies between the kit's 5 and 100 ps
    text = changed('index_1 ("0.02, 0.1, 1");\n          index_2 ("0.001, 0.02, 0.1");\n          values ("0.0011',
                   'index_1 ("0.005, 0.1, 1");\n          index_2 ("0.001, 0.02, 0.1");\n          values ("0.0011')
    text = text.replace('index_1 ("0.02, 0.1, 1");\n          index_2 ("0.001, 0.02, 0.1");\n          values ("0.0015',
                        'index_1 ("0.005, 0.1, 1");\n          index_2 ("0.001, 0.02, 0.1");\n          values ("0.0015')
    found = plan(library_text=text, tmp_path=tmp_path)
    assert values(found)["A to Y energy, Y rise"] == pytest.approx(1.1 + 1.0 * 0.005 / 0.095)
    assert values(found)["A to Y energy, Y fall"] == pytest.approx(1.5 + 1.0 * 0.005 / 0.095)
    spot = found.energy_points[("A", "Y")]
    assert spot.slew_ns == pytest.approx(0.01) and not spot.on_index


def test_energy_slews_follow_the_kit_thresholds(tmp_path):
    # a 20-50 fall slew is half of the ramp's 20-80 time, so our bench drives twice the slew on a falling input
    text = changed("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 50")
    spot = plan(library_text=text, tmp_path=tmp_path).energy_points[("A", "Y")]
    assert spot.slew_ns == pytest.approx(0.02)
    assert spot.input_slews == {"rise": pytest.approx(0.02), "fall": pytest.approx(0.04)}


@pytest.mark.parametrize("old, new, says", [
    ("fall_power (power_3x3) {", "fall_other (power_3x3) {", "A to Y energy: no fall_power table"),
    ('related_pin : "A";\n        rise_power', 'related_pin : "B";\n        rise_power',
     "A to Y energy: Y has 0 internal_power groups from A"),
    ("variable_1 : input_transition_time;", "variable_1 : input_net_transition;",
     "rise_power: template power_3x3 varies input_net_transition and total_output_net_capacitance"),
    ("power_lut_template (power_3x3)", "power_lut_template (power_other)", "rise_power: no power_lut_template power_3x3"),
    ('values ("0.0015, 0.0016, 0.0017", ', 'values (', "fall_power: the values are not 3 by 3"),
    ('voltage_unit : "1V";', "", "cannot read voltage_unit"),
])
def test_missing_or_bad_energy_table_fails(tmp_path, old, new, says):
    with pytest.raises(KitCompareError) as caught:
        plan(library_text=changed(old, new), tmp_path=tmp_path)
    assert says in str(caught.value)


def energy_run(value, rises):
    return {"delay": [0.1], "transition": [0.1], "output_rises": rises, "energy": [value]}


@pytest.mark.parametrize("order", [0, 1])
def test_bench_energy_is_half_of_the_greatest_pair(order):
    outcomes = {("energy", "A", "Y", "B", False): energy_run(3.0, True),
                ("energy", "A", "Y", "!B", False): energy_run(3.4, True),
                ("energy", "A", "Y", "B", True): energy_run(-0.2, False),
                ("energy", "A", "Y", "!B", True): energy_run(-0.6, False)}
    if order:
        outcomes = dict(reversed(list(outcomes.items())))
    assert kitcompare.bench_energy(outcomes, "A", "Y") == pytest.approx((3.4 - 0.2) / 2)


def test_bench_energy_with_one_edge_missing_or_below_zero_fails():
    with pytest.raises(KitCompareError, match="no energy run moves Y to fall"):
        kitcompare.bench_energy({("energy", "A", "Y", "", False): energy_run(3.0, True)}, "A", "Y")
    with pytest.raises(KitCompareError, match="below zero"):
        kitcompare.bench_energy({("energy", "A", "Y", "", False): energy_run(0.3, True),
                                 ("energy", "A", "Y", "", True): energy_run(-0.4, False)}, "A", "Y")


def test_missing_energy_run_fails():
    found = plan()
    timing_only = {("timing", "A", "Y", "", rising): timing(0.1, 0.1, not rising) for rising in (True, False)}
    timing_only.update({("capacitance", "A", "", rising): 0.002 for rising in (True, False)})
    timing_only.update({("leakage", "A"): 1.0, ("leakage", "!A"): 1.0})
    with pytest.raises(KitCompareError, match="inv_1 at typ: no kit netlist figure for A to Y energy, Y rise"):
        kitcompare.fill_in(found, [timing_only], timing_only)


def test_bench_runs_energy_at_the_energy_point():
    found = plan()
    energy_tasks = [(key, arguments) for key, _, arguments in found.our_tasks if key[0] == "energy"]
    assert sorted(key for key, _ in energy_tasks) == [("energy", "A", "Y", "", False), ("energy", "A", "Y", "", True)]
    for _, arguments in energy_tasks:
        assert arguments[8] == pytest.approx(0.02) and arguments[9] == [0.001] and arguments[11] is True


@pytest.mark.parametrize("share, carries", [(0.5001, True), (0.4999, False)])
def test_load_share_just_past_its_bound(share, carries):
    vdd = 1.2
    slope = share * vdd ** 2 / 2
    point = kitcompare.EnergyPoint(0.02, 0.001, {}, {"rise": 1.0, "fall": 2.0}, 0.101,
                                   {"rise": 1.0 + slope * 100, "fall": 2.0 + slope * 100})
    found, flag = kitcompare.load_share(point, vdd)
    assert found == pytest.approx(share) and flag == carries


def test_document_energy_section():
    figures = filled(plan())
    text = kitcompare.document(figures, {"typ": liberty()}, "abc1234, 2 March", "build/extracted/{cell}.spice", [typ()],
                               (INVERTER,), (Design("kit_flop"), "CLK", "Q"))
    section = text[text.index("Switching energy"):]
    assert "compared at slew 0.02 ns, load 1 fF" in section and "(abc1234, 2 March)" in section
    assert "The point lies on the kit's own index" in section
    assert "our netlist takes 2.86 fJ over a rising and a falling output together, so each of its edges is given 1.43 fJ" in section
    assert "   * - inv_1\n     - typ\n     - mean\n     - 1.3\n     - 1.17\n     - 1.43\n     - -10.0 %\n     - +22.2 %" in section
    assert "None of the counterparts of our logic cells carries it" in section
    assert "kit_flop (CLK to Q), listed for contrast, does." in section
    assert "   * - kit_flop\n     - CLK to Q\n     - typ\n     - 100\n     - 0.72\n     - 0.72\n     - 0.72\n     - 100 %\n     - yes" in section
    assert "   * - kit_inv\n     - A to Y\n     - typ\n     - 100\n     - 0.00202\n     - 0.00202\n     - 0.72\n     - 0 %\n     - no" in section
    # the energy rows stay out of each cell's own table
    assert "energy, mean (fJ)" not in text


def test_document_with_a_missing_energy_figure_fails():
    figures = [figure for figure in filled(plan()) if figure.figure != "A to Y energy, mean"]
    with pytest.raises(KitCompareError, match="inv_1 at typ: no figure A to Y energy, mean"):
        kitcompare.document(figures, {"typ": liberty()}, "run", "netlists", [typ()], (INVERTER,), None)
