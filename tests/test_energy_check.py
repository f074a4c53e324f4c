"""Tests of the energy second methods: the bounds, bad input, the run arithmetic, and the checks at typ."""

import os
import shutil

import numpy
import pytest

from flipcapture import energy_check, engine, ngspice
from flipcapture.energy_check import EnergyCheckError, Term
from conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases", "energy_check")
LIBERTY = os.path.join(CASES, "ours_typ.lib")
NETLIST = os.path.join(CASES, "inv_1.spice")
DECK = os.path.join(ROOT, energy_check.RUN_DECK)
SLEEP_DECK = os.path.join(ROOT, energy_check.SLEEP_DECK)
TYP_LIB = os.path.join(ROOT, "lib", "flipcapture_typ_1p20V_25C.lib")
EXTRACTED = os.path.join(ROOT, engine.EXTRACTED)


def typ():
    return engine.corners(os.path.join(ROOT, engine.LIMITS))["typ"]


def models_copy(tmp_path, old=None, new=None, name=energy_check.CARD_FILE):
    """The kit's three model files in a folder of their own, one of them changed."""
    folder = tmp_path / "models"
    folder.mkdir()
    for file in (energy_check.CORNER_FILE, energy_check.SUBCIRCUIT_FILE, energy_check.CARD_FILE):
        shutil.copy(os.path.join(ngspice.models(), file), folder / file)
    if old is not None:
        path = folder / name
        text = path.read_text()
        assert old in text, old
        path.write_text(text.replace(old, new, 1))
    return str(folder)


def changed(path, tmp_path, old, new, name=None):
    with open(path) as file:
        text = file.read()
    assert old in text, old
    target = tmp_path / (name or os.path.basename(path))
    target.write_text(text.replace(old, new, 1))
    return str(target)


# the bounds

@pytest.mark.parametrize("found, bound, passed", [
    (1.3001, energy_check.HAND_BOUND, False), (1.2999, energy_check.HAND_BOUND, True),
    (0.6999, energy_check.HAND_BOUND, False), (0.7001, energy_check.HAND_BOUND, True),
    (1.1001, energy_check.RUN_BOUND, False), (1.0999, energy_check.RUN_BOUND, True),
    (0.8999, energy_check.RUN_BOUND, False), (0.9001, energy_check.RUN_BOUND, True),
])
def test_bound(found, bound, passed):
    assert energy_check.within(found, 1.0, bound, "case") == (pytest.approx(found), passed)


def test_liberty_figure_that_is_not_positive_fails():
    with pytest.raises(EnergyCheckError, match="no positive energy"):
        energy_check.within(1.0, 0.0, 0.3, "case")


# inv_1 at the fastest slew and lightest load of the case: 2 + 1.5 fJ
@pytest.mark.parametrize("ratio, passed", [(1.3001, False), (1.2999, True), (0.6999, False)])
def test_hand_check_just_past_its_bound_fails(monkeypatch, ratio, passed):
    monkeypatch.setattr(energy_check, "hand_terms", lambda *arguments: [Term("case", 3.5 * ratio, "")])
    found, lines = energy_check.check_hand(LIBERTY, typ(), NETLIST, "unused")
    assert found == passed
    assert lines[-1].endswith("pass" if passed else "FAIL")
    assert "3.5000 fJ  at slew 0.01 ns, load 0.001 pF" in "\n".join(lines)


# buf_2 at slew 0.1 ns and 10 fF of the case: 8 + 2 fJ
@pytest.mark.parametrize("ratio, passed", [(1.1001, False), (1.0999, True), (0.8999, False)])
def test_whole_run_just_past_its_bound_fails(monkeypatch, ratio, passed):
    found = {"energy_fj": 10.0 * ratio, "delivered_fc": 1.0, "standing_fc": 0.0, "load_fc": 0.0,
             "slew_ns": 0.1, "load_pf": 0.01}
    monkeypatch.setattr(energy_check, "whole_run", lambda *arguments: found)
    result, lines = energy_check.check_run(LIBERTY, typ(), NETLIST, "unused", DECK, "unused")
    assert result == passed and lines[-1].endswith("pass" if passed else "FAIL")


# rx_dmc_sl_1's SLEEP when !A at slew 0.01 ns of the case: 9 + 6 fJ
def sleep_found(energy_fj):
    half = {"energy_fj": energy_fj / 2, "supplied_fc": 1.0, "standing": 1e-10, "short_fj": energy_fj / 4}
    return {"energy_fj": energy_fj, "lead_fc": 0.0, "asleep": half, "awake": dict(half), "awake_start": 3e-5,
            "awake_end": 3e-5, "half": 1e-3, "slew_ns": 0.01, "load_pf": 0.001}


@pytest.mark.parametrize("ratio, passed", [(1.1001, False), (1.0999, True), (0.8999, False), (0.9001, True)])
def test_sleep_pair_just_past_its_bound_fails(monkeypatch, ratio, passed):
    monkeypatch.setattr(energy_check, "sleep_run", lambda *arguments: sleep_found(15.0 * ratio))
    result, lines = energy_check.check_sleep(LIBERTY, typ(), NETLIST, "unused", SLEEP_DECK, "unused")
    assert result == passed and lines[-1].endswith("pass" if passed else "FAIL")
    assert "Liberty rise_power + fall_power when !A       15.0000 fJ" in "\n".join(lines)


def passing_checks(monkeypatch, sleep_energy_fj=15.0):
    monkeypatch.setattr(energy_check, "hand_terms", lambda *arguments: [Term("case", 3.5, "")])
    monkeypatch.setattr(energy_check, "whole_run", lambda *arguments: {
        "energy_fj": 10.0, "delivered_fc": 1.0, "standing_fc": 0.0, "load_fc": 0.0, "slew_ns": 0.1, "load_pf": 0.01})
    monkeypatch.setattr(energy_check, "sleep_run", lambda *arguments: sleep_found(sleep_energy_fj))


def test_command_fails_outside_the_bound(monkeypatch, capsys):
    passing_checks(monkeypatch)
    monkeypatch.setattr(energy_check, "hand_terms", lambda *arguments: [Term("case", 3.5 * 1.31, "")])
    assert energy_check.main([LIBERTY, "--corner", "typ", "--models", "unused"]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_command_runs_the_sleep_check(monkeypatch, capsys):
    passing_checks(monkeypatch)
    assert energy_check.main([LIBERTY, "--corner", "typ", "--models", "unused"]) == 0
    out = capsys.readouterr().out
    assert "rx_dmc_sl_1 SLEEP rise" in out and "FAIL" not in out
    passing_checks(monkeypatch, 15.0 * 1.11)
    assert energy_check.main([LIBERTY, "--corner", "typ", "--models", "unused"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].endswith("FAIL")


# the hand calculation's pieces

class CaseCard(dict):
    names = {"trise": 0.0}


def junction_card():
    card = CaseCard(trj=21.0)
    for part, (cjor, vbir, grading, bandgap) in {"bot": (1e-3, 0.7, 0.3, 1.1), "sti": (2e-11, 0.8, 0.27, 1.3),
                                                   "gat": (3e-11, 2.0, 0.5, 1.16)}.items():
        card.update({"cjor" + part: cjor, "vbir" + part: vbir, "p" + part: grading, "phig" + part: bandgap})
    return card


def test_junction_charge_at_the_reference_temperature():
    # at TRJ the built-in voltage and zero-bias capacitance are the card's own, and the charge is the
    # integral of C(V) = CJ0 (1 + V / VBI)^-P over the swing
    card = junction_card()
    area, sidewall, edge, swing = 0.25e-12, 1.4e-6, 0.8e-6, 1.2
    charge, zero_bias = energy_check.junction_charge(card, area, sidewall, edge, swing, 21.0)
    assert zero_bias == pytest.approx(area * 1e-3 + sidewall * 2e-11 + edge * 3e-11, rel=1e-6)
    steps = 20000
    integral = 0.0
    for size, cjo, vbi, grading in ((area, 1e-3, 0.7, 0.3), (sidewall, 2e-11, 0.8, 0.27), (edge, 3e-11, 2.0, 0.5)):
        integral += size * sum(cjo * (1 + (step + 0.5) * swing / steps / vbi) ** -grading for step in range(steps)) * swing / steps
    assert charge == pytest.approx(integral, rel=1e-5)
    assert charge < zero_bias * swing


def test_junction_grows_when_hot():
    card = junction_card()
    cold = energy_check.junction_charge(card, 0.25e-12, 1.4e-6, 0.8e-6, 1.2, 25.0)
    hot = energy_check.junction_charge(card, 0.25e-12, 1.4e-6, 0.8e-6, 1.2, 125.0)
    assert hot[0] > cold[0] and hot[1] > cold[1]


def test_hand_terms_of_the_case_netlist():
    terms = {term.label: term for term in energy_check.hand_terms(NETLIST, ngspice.models(), typ())}
    assert terms["wiring to VDD, VSS, VREF"].energy_fj == pytest.approx(6e-16 * 1.44e15)
    assert terms["wiring to A x 2"].energy_fj == pytest.approx(2e-16 * 1.44e15)
    # the kit's nmos card: eps0 3.9 (W + 2 um * 0.01 - 0.01 um) (LOV less the layout allowance) / TOXOVO
    overlap = 8.8541878176e-12 * 3.9 * 0.81e-6 * (2.9423e-08 - 9e-09) / 2.2404e-09
    assert terms["gate-drain overlap x 2, X0 (sg13_lv_nmos)"].energy_fj == pytest.approx(2 * overlap * 1.44e15, rel=1e-6)
    # CFRW per micron of W + DWQ
    assert terms["gate-drain fringe x 2, X0 (sg13_lv_nmos)"].energy_fj == pytest.approx(2 * 2e-16 * 0.79 * 1.44e15, rel=1e-6)
    assert "1.38 um STI edge, 0.82 um gate edge" in terms["drain junction, X0 (sg13_lv_nmos)"].detail
    assert len(terms) == 8


# bad or missing input

@pytest.mark.parametrize("old, new, says", [
    ("ad=0.25p", "ad=0.25x5p", "inv_1.spice, X0, ad: '0.25x5p' is no number"),
    (" pd=2.2u", "", "inv_1.spice, X0: no pd"),
    (".subckt inv_1", ".subckt inv_2", "no subcircuit inv_1"),
    ("X0 Y A VSS VSS", "X0 Y A VSS", "X0: 'X0 Y A VSS sg13_lv_nmos"),
    ("Cw2 VSS Y 3e-16", "Cw2 VSS Y 3e-1q6", "Cw2: '3e-1q6' is no number"),
    ("Cw3 VREF Y", "Cw3 NET7 Y", "Cw3: couples Y to NET7, which is neither a rail nor the input"),
    ("X1 Y A VDD VDD sg13_lv_pmos", "X1 Y B VDD VDD sg13_lv_pmos", "X1: its gate is B, not the input A"),
    ("X1 Y A VDD VDD sg13_lv_pmos", "X1 Y A VDD VDD sg13_nokit_pmos", "X1: sg13_nokit_pmos is none of the kit's devices"),
    ("Cw4 A Y 1e-16", "R0 A Y 10", "R0: an element other than a device or a capacitor on Y"),
])
def test_bad_netlist_fails(tmp_path, old, new, says):
    with pytest.raises(EnergyCheckError) as caught:
        energy_check.hand_terms(changed(NETLIST, tmp_path, old, new), ngspice.models(), typ())
    assert says in str(caught.value)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(EnergyCheckError, match="cannot read the extracted netlist .*nokit.spice"):
        energy_check.hand_terms(str(tmp_path / "nokit.spice"), ngspice.models(), typ())


@pytest.mark.parametrize("old, new, name, says", [
    ("cjorsti       =  '2.5279e-11*sg13g2_lv_nmos_cjorsti'", "", energy_check.CARD_FILE,
     ".model sg13g2_lv_nmos_psp has no parameter cjorsti"),
    ("lov           =  '2.9423e-08 -((1-pre_layout)*9e-09 )'", "lov           =  '2.9423e-08 -((1-nokit)*9e-09 )'",
     energy_check.CARD_FILE, "lov: the expression '2.9423e-08 -((1-nokit)*9e-09 )' names nokit"),
    ("toxovo        =  '2.2404e-09*sg13g2_lv_nmos_toxovo'", "toxovo        =  2.2x404e-09", energy_check.CARD_FILE,
     "toxovo: cannot read the expression '2.2x404e-09'"),
    ("swjuncap      =  3.0", "swjuncap      =  2.0", energy_check.CARD_FILE, "swjuncap is 2"),
    (".model sg13g2_lv_pmos_psp psp103va", ".model sg13g2_lv_pmos_other psp103va", energy_check.CARD_FILE,
     "holds 0 .model cards sg13g2_lv_pmos_psp"),
    (".LIB mos_tt\n", ".LIB mos_nokit\n", energy_check.CORNER_FILE, "has no section mos_tt"),
    (".param sg13g2_lv_nmos_cjorbot= 1.0000", ".param sg13g2_lv_nmos_nokit= 1.0000", energy_check.CORNER_FILE,
     "cjorbot: the expression '0.00097636*sg13g2_lv_nmos_cjorbot' names sg13g2_lv_nmos_cjorbot"),
    (".subckt sg13_lv_nmos d g s b", ".subckt sg13_lv_nmos_other d g s b", energy_check.SUBCIRCUIT_FILE,
     "has no subcircuit sg13_lv_nmos d g s b"),
])
def test_bad_model_file_fails(tmp_path, old, new, name, says):
    models = models_copy(tmp_path, old, new, name)
    with pytest.raises(EnergyCheckError) as caught:
        energy_check.hand_terms(NETLIST, models, typ())
    assert says in str(caught.value)


def test_missing_model_file_fails(tmp_path):
    models = models_copy(tmp_path)
    os.remove(os.path.join(models, energy_check.CARD_FILE))
    with pytest.raises(EnergyCheckError, match="cannot read the kit's model cards"):
        energy_check.hand_terms(NETLIST, models, typ())


@pytest.mark.parametrize("old, new, says", [
    ("cell (inv_1)", "cell (inv_2)", "no cell inv_1"),
    ("pin (Y)", "pin (Z)", "no pin Y"),
    ('related_pin : "A";\n        rise_power (energy_template_2x2) {\n          index_1 ("0.01, 0.1");\n'
     '          index_2 ("0.001, 0.01");\n          values ("0.002',
     'related_pin : "B";\n        rise_power (energy_template_2x2) {\n          index_1 ("0.01, 0.1");\n'
     '          index_2 ("0.001, 0.01");\n          values ("0.002', "inv_1 A to Y: 0 internal_power groups"),
    ("fall_power (energy_template_2x2) {", "fall_other (energy_template_2x2) {", "inv_1 A to Y: no fall_power table"),
    ('values ("0.0015, 0.0031", "0.0032, 0.0033");', 'values ("0.0015, 0.0031", "0.0032");',
     "inv_1 A to Y, fall_power: cannot read the table"),
    ("nom_voltage : 1.2;", "nom_voltage : 1.08;", "nom_voltage is 1.08, not the 1.2 of corner typ"),
    ('voltage_unit : "1V";', "", "cannot read voltage_unit"),
])
def test_bad_liberty_fails(tmp_path, old, new, says):
    with pytest.raises(EnergyCheckError) as caught:
        energy_check.liberty_pair(changed(LIBERTY, tmp_path, old, new), "inv_1", "A", "Y", typ())
    assert says in str(caught.value)


def test_liberty_pair_at_its_points():
    assert energy_check.liberty_pair(LIBERTY, "inv_1", "A", "Y", typ()) == (0.01, 0.001, pytest.approx(3.5))
    assert energy_check.liberty_pair(LIBERTY, "buf_2", "A", "X", typ(), 0.1, 0.01) == (0.1, 0.01, pytest.approx(10.0))
    with pytest.raises(EnergyCheckError, match="index_1 of rise_power has no point at 0.2"):
        energy_check.liberty_pair(LIBERTY, "buf_2", "A", "X", typ(), 0.2, 0.01)


def test_fastest_and_lightest_point_in_a_reversed_index(tmp_path):
    text = open(LIBERTY).read()
    for old, new in (('values ("0.002, 0.0021", "0.0022, 0.0023")', 'values ("0.0023, 0.0022", "0.0021, 0.002")'),
                     ('values ("0.0015, 0.0031", "0.0032, 0.0033")', 'values ("0.0033, 0.0032", "0.0031, 0.0015")')):
        assert old in text
        text = text.replace(old, new)
    text = text.replace('index_1 ("0.01, 0.1");', 'index_1 ("0.1, 0.01");').replace('index_2 ("0.001, 0.01");',
                                                                                      'index_2 ("0.01, 0.001");')
    path = tmp_path / "reversed.lib"
    path.write_text(text)
    assert energy_check.liberty_pair(str(path), "inv_1", "A", "Y", typ()) == (0.01, 0.001, pytest.approx(3.5))


def test_passive_pair_at_its_points():
    assert energy_check.liberty_passive_pair(LIBERTY, "rx_dmc_sl_1", "SLEEP", "!A", typ()) == (0.01, pytest.approx(15.0))
    assert energy_check.liberty_passive_pair(LIBERTY, "rx_dmc_sl_1", "SLEEP", "A", typ(), 0.1) == (0.1, pytest.approx(52.0))
    assert energy_check.liberty_passive_pair(LIBERTY, "rx_dmc_sl_1", "SLEEP", "!A", typ(), 0.1) == (0.1, pytest.approx(13.0))
    with pytest.raises(EnergyCheckError, match="index_1 of rise_power has no point at 0.03"):
        energy_check.liberty_passive_pair(LIBERTY, "rx_dmc_sl_1", "SLEEP", "!A", typ(), 0.03)


@pytest.mark.parametrize("old, new, says", [
    ('when : "!A";', 'when : "!B";', "SLEEP when !A: 0 passive internal_power groups, not one"),
    ('when : "A";', 'when : "!A";', "SLEEP when !A: 2 passive internal_power groups, not one"),
    ('when : "!A";\n        rise_power', 'when : "!A";\n        related_pin : "A";\n        rise_power',
     "SLEEP when !A: 0 passive internal_power groups"),
    ('values ("0.006, 0.005");\n        }\n      }\n    }', 'other ("0.006, 0.005");\n        }\n      }\n    }',
     "SLEEP when !A, fall_power: cannot read the table"),
    ('fall_power (passive_energy_template_2) {\n          index_1 ("0.01, 0.1");\n          values ("0.006',
     'fall_other (passive_energy_template_2) {\n          index_1 ("0.01, 0.1");\n          values ("0.006',
     "SLEEP when !A: no fall_power table"),
    ('values ("0.009, 0.008");', 'values ("0.009");', "SLEEP when !A, rise_power: the values are no single row of 2"),
    ('values ("0.009, 0.008");', 'values ("0.009, 0.008", "0.009, 0.008");',
     "SLEEP when !A, rise_power: the values are no single row of 2"),
    ("pin (SLEEP)", "pin (SLEPT)", "no pin SLEEP"),
    ("cell (rx_dmc_sl_1)", "cell (rx_dmc_sl_2)", "no cell rx_dmc_sl_1"),
])
def test_bad_passive_table_fails(tmp_path, old, new, says):
    with pytest.raises(EnergyCheckError) as caught:
        energy_check.liberty_passive_pair(changed(LIBERTY, tmp_path, old, new), "rx_dmc_sl_1", "SLEEP", "!A", typ())
    assert says in str(caught.value)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(EnergyCheckError, match="cannot read .*nokit.lib"):
        energy_check.liberty_pair(str(tmp_path / "nokit.lib"), "inv_1", "A", "Y", typ())


# the deck and the whole-run arithmetic

def test_deck_is_read():
    deck = energy_check.read_deck(DECK)
    assert deck.title.startswith("buf_2 switching energy")
    assert deck.parameters["slew"] == pytest.approx(0.1e-9) and deck.parameters["load"] == pytest.approx(10e-15)
    assert deck.dut == ["A", "X", "VDD", "VSS", "VREF", "buf_2"]


@pytest.mark.parametrize("old, new, says", [
    ("buf_2 switching energy", "* buf_2 switching energy", "the first line must be the deck's title"),
    (".param slew=0.1n load=10f", ".param slew=0.1n", "no .param load"),
    ("tran 1p 11n 0 2p", "tran 1p 12n 0 2p", "the tran line does not stop at the .param stop"),
    ("meas tran tail integ", "meas tran end integ", "no meas tail"),
    ("meas tran charge integ i(vdd) from=0 to=11n", "meas tran charge integ i(vdd) from=1n to=11n",
     "the charge must run over the whole run"),
])
def test_bad_deck_fails(tmp_path, old, new, says):
    with pytest.raises(EnergyCheckError) as caught:
        energy_check.read_deck(changed(DECK, tmp_path, old, new))
    assert says in str(caught.value)


def test_deck_against_other_ports_fails(tmp_path):
    netlist = tmp_path / "buf_2.spice"
    netlist.write_text(".subckt buf_2 X A VDD VSS VREF\n.ends\n")
    with pytest.raises(EnergyCheckError, match="xdut connects A X VDD VSS VREF buf_2, and .* gives buf_2 the ports X A"):
        energy_check.whole_run(DECK, str(netlist), ngspice.models(), typ(), str(tmp_path / "run"))


def printed(**change):
    values = {"charge": -30e-15, "standing": -1e-10, "standing_high": -1.2e-10, "tail": -0.5e-9 * 1e-10,
              "x_high": 1.2, "x_low": 0.0}
    values.update(change)
    return values


def test_whole_run_arithmetic():
    deck = energy_check.read_deck(DECK)
    found = energy_check.run_energy(deck, printed(), typ(), "case")
    # 30 fC, less 0.1 nA over 11 ns and 10 fF at 1.2 V, times 1.2 V
    assert found["energy_fj"] == pytest.approx((30e-15 - 1e-10 * 11e-9 - 12e-15) * 1.2e15)
    assert found["slew_ns"] == pytest.approx(0.1) and found["load_pf"] == pytest.approx(0.01)


@pytest.mark.parametrize("change, says", [
    ({"x_high": 1.18}, "the output is at 1.18 V after the rise"),
    ({"x_low": 0.013}, "0.013 V at the end"),
    ({"tail": -0.5e-9 * 1e-10 - 0.019e-15}, "the supply still moves"),
    ({"standing_high": -1e-10 - 0.19e-15 / 5e-9}, "the high state's standing current differs"),
    ({"charge": -12e-15}, "no more than the standing current and the load take"),
])
def test_unsettled_or_short_run_fails(change, says):
    # 18 fC of switching charge: the last half nanosecond may hold 0.018 fC, the high state 0.18 fC
    with pytest.raises(EnergyCheckError, match=says):
        energy_check.run_energy(energy_check.read_deck(DECK), printed(**change), typ(), "case")


@pytest.mark.parametrize("change", [{"x_high": 1.19}, {"tail": -0.5e-9 * 1e-10 - 0.017e-15},
                                    {"standing_high": -1e-10 - 0.17e-15 / 5e-9}])
def test_just_inside_the_settle_limits_passes(change):
    energy_check.run_energy(energy_check.read_deck(DECK), printed(**change), typ(), "case")


@pytest.mark.built
def test_run_without_a_figure_fails(tmp_path):
    deck = changed(DECK, tmp_path, "print charge standing", "print standing")
    with pytest.raises(EnergyCheckError, match="no value for charge"):
        energy_check.whole_run(deck, EXTRACTED.format(cell="buf_2"), ngspice.models(), typ(), str(tmp_path / "run"))


# the sleep deck and its arithmetic

def test_sleep_deck_is_read():
    deck = energy_check.read_sleep_deck(SLEEP_DECK)
    assert deck.title.startswith("rx_dmc_sl_1 SLEEP switching energy")
    assert deck.parameters["slew"] == pytest.approx(0.01e-9) and deck.parameters["load"] == pytest.approx(1e-15)
    assert deck.parameters["fall"] - deck.parameters["rise"] == pytest.approx(1e-3)
    assert deck.dut == ["A", "VREF", "SLEEP", "Y", "VDD", "VSS", "rx_dmc_sl_1"]
    assert deck.written == ("supply.txt", ["i(vdd)", "v(y)"])


@pytest.mark.parametrize("old, new, says", [
    ("rx_dmc_sl_1 SLEEP switching energy", "* rx_dmc_sl_1 SLEEP switching energy", "the first line must be the deck's title"),
    (".param slew=0.01n load=1f", ".param load=1f", "no .param slew"),
    ("tran 1p 2.000001m 0 1u", "tran 1p 2m 0 1u", "the tran line does not stop at the .param stop"),
    ("tran 1p 2.000001m 0 1u", "tran 1p 2.000001m 0 1.1u", "the tran line's largest step must be 1/1000 of a half"),
    ("tran 1p 2.000001m 0 1u", "tran 1p 2.000001m", "the tran line's largest step must be 1/1000 of a half"),
    ("fall=1.000001m", "fall=0.900001m", "two equal halves"),
    ("wrdata supply.txt i(vdd) v(y)", "wrdata supply.txt i(vdd)", "no wrdata line that writes i(vdd) v(y)"),
    ("wrdata supply.txt i(vdd) v(y)", "", "no wrdata line"),
    ("xdut A VREF", "xdut1 A VREF", "no xdut instance"),
])
def test_bad_sleep_deck_fails(tmp_path, old, new, says):
    with pytest.raises(EnergyCheckError) as caught:
        energy_check.read_sleep_deck(changed(SLEEP_DECK, tmp_path, old, new))
    assert says in str(caught.value)


def test_sleep_deck_against_other_ports_fails(tmp_path):
    netlist = tmp_path / "rx_dmc_sl_1.spice"
    netlist.write_text(".subckt rx_dmc_sl_1 A SLEEP VREF Y VDD VSS\n.ends\n")
    with pytest.raises(EnergyCheckError, match="xdut connects A VREF SLEEP Y VDD VSS rx_dmc_sl_1, and .* gives "
                                               "rx_dmc_sl_1 the ports A SLEEP VREF"):
        energy_check.sleep_run(SLEEP_DECK, str(netlist), ngspice.models(), typ(), str(tmp_path / "run"))


def write_waveform(path, rows, header="time i(vdd) v(y)"):
    path.write_text(header + "\n" + "".join(" ".join("%.12e" % value for value in row) + "\n" for row in rows))
    return str(path)


def test_waveform_is_read(tmp_path):
    times, (current, output) = energy_check.read_waveform(
        write_waveform(tmp_path / "supply.txt", [(0, -1e-5, 0.0), (1e-9, -2e-5, 0.01), (2e-9, -1e-5, 0.0)]),
        ["i(vdd)", "v(y)"], "case")
    assert list(times) == [0, 1e-9, 2e-9] and list(current) == [-1e-5, -2e-5, -1e-5] and output[1] == 0.01


@pytest.mark.parametrize("rows, header, says", [
    ([(0, 1, 0), (1, 1, 0), (2, 1, 0)], "time i(vdd)", "does not begin with the names time i.vdd. v.y.$"),
    ([(0, 1, 0), (1, 1), (2, 1, 0)], "time i(vdd) v(y)", "line 3 is not 3 numbers"),
    ([(0, 1, 0), (1, float("nan"), 0), (2, 1, 0)], "time i(vdd) v(y)", "line 3 is not 3 numbers"),
    ([(0, 1, 0), (2, 1, 0), (1, 1, 0)], "time i(vdd) v(y)", "line 4 goes back in time"),
    ([(0, 1, 0), (1, 1, 0)], "time i(vdd) v(y)", "holds 2 points, too few to integrate"),
])
def test_bad_waveform_fails(tmp_path, rows, header, says):
    with pytest.raises(EnergyCheckError, match=says):
        energy_check.read_waveform(write_waveform(tmp_path / "supply.txt", rows, header), ["i(vdd)", "v(y)"], "case")


def test_garbled_waveform_line_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("time i(vdd) v(y)\n0 1 0\n1e-9 1x 0\n2e-9 1 0\n")
    with pytest.raises(EnergyCheckError, match="line 3 is not 3 numbers: '1e-9 1x 0'"):
        energy_check.read_waveform(str(path), ["i(vdd)", "v(y)"], "case")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(EnergyCheckError, match="cannot read the written waveform"):
        energy_check.read_waveform(str(tmp_path / "nokit.txt"), ["i(vdd)", "v(y)"], "case")


# A waveform of straight pieces: 30 uA awake, 50 pA asleep, and over the first 4 ns after each edge a triangle
# of 4 uA after the rise and 1 uA after the fall, so the pair is (4 + 1) uA x 2 ns = 10 fC, or 12 fJ at typ.
AWAKE, ASLEEP = 30e-6, 50e-12
RISE, FALL, STOP = 1e-9, 1.000001e-3, 2.000001e-3


def sleep_waveform(lead=0.0, asleep_tail=0.0, awake_tail=0.0, awake_end=AWAKE, after_rise=4e-6, after_fall=1e-6,
                   output=0.0, stop=STOP):
    """Times, delivered current and output; each bump is a triangle of that many fC 1 us wide."""
    points = [(0.0, AWAKE), (0.2e-9, AWAKE), (0.4e-9, AWAKE + lead * 1e-15 / 0.2e-9), (0.6e-9, AWAKE),
              (RISE, AWAKE), (RISE + 2e-9, ASLEEP + after_rise), (RISE + 4e-9, ASLEEP),
              (FALL - 50e-6, ASLEEP), (FALL - 49e-6, ASLEEP + asleep_tail * 1e-15 / 1e-6), (FALL - 48e-6, ASLEEP),
              (FALL, ASLEEP), (FALL + 2e-9, AWAKE + after_fall), (FALL + 4e-9, awake_end),
              (STOP - 50e-6, awake_end), (STOP - 49e-6, awake_end + awake_tail * 1e-15 / 1e-6),
              (STOP - 48e-6, awake_end), (stop, awake_end)]
    times = numpy.array([time for time, _ in points])
    outputs = numpy.full(len(times), 0.001)
    outputs[5] = output
    return times, numpy.array([current for _, current in points]), outputs


def sleep_figures(**change):
    deck = energy_check.read_sleep_deck(SLEEP_DECK)
    return energy_check.sleep_energy(deck, *sleep_waveform(**change), typ(), "case")


def test_sleep_arithmetic():
    found = sleep_figures()
    # each half less its own standing current: the edge's slope from one level to the other, and the triangle
    assert found["asleep"]["energy_fj"] == pytest.approx((AWAKE - ASLEEP + 2 * 4e-6) * 1e-9 * 1.2e15, rel=1e-9)
    assert found["awake"]["energy_fj"] == pytest.approx((ASLEEP - AWAKE + 2 * 1e-6) * 1e-9 * 1.2e15, rel=1e-9)
    assert found["energy_fj"] == pytest.approx(12.0, rel=1e-6)
    assert found["asleep"]["standing"] == ASLEEP and found["awake"]["standing"] == AWAKE
    assert found["asleep"]["short_fj"] == pytest.approx(found["asleep"]["energy_fj"], rel=1e-9)
    assert found["awake"]["short_fj"] == pytest.approx(found["awake"]["energy_fj"], rel=1e-9)
    assert found["slew_ns"] == pytest.approx(0.01) and found["half"] == pytest.approx(1e-3)


@pytest.mark.parametrize("change, says", [
    ({"lead": 0.011}, "moves 0.011 fC before the rise"),
    ({"asleep_tail": 0.011}, "still moves 0.011 fC in the last tenth of the asleep half"),
    ({"awake_tail": -0.011}, "still moves -0.011 fC in the last tenth of the awake half"),
    ({"awake_end": AWAKE + 0.11e-12}, "the awake current is 30.00000011 uA at the end and 30 uA before the rise"),
    ({"awake_end": AWAKE - 0.11e-12}, "the awake current is 29.99999989 uA at the end"),
    ({"output": 0.121}, "Y rises to 0.121 V"),
    ({"after_rise": 0.0, "after_fall": -1e-6}, "no positive energy"),
    ({"stop": STOP - 1e-9}, "not over the run"),
])
def test_unsettled_or_short_sleep_run_fails(change, says):
    # 10 fC of switching charge: the lead-in and each tail may move 0.01 fC, the awake current 0.1 fC
    with pytest.raises(EnergyCheckError, match=says):
        sleep_figures(**change)


@pytest.mark.parametrize("change", [{"lead": 0.009}, {"asleep_tail": 0.009}, {"awake_tail": -0.009},
                                    {"awake_end": AWAKE + 0.09e-12}, {"awake_end": AWAKE - 0.09e-12}, {"output": 0.119}])
def test_just_inside_the_sleep_limits_passes(change):
    sleep_figures(**change)


@pytest.mark.built
def test_sleep_run_without_vector_names_fails(tmp_path):
    deck = changed(SLEEP_DECK, tmp_path, "set wr_vecnames\n", "")
    with pytest.raises(EnergyCheckError, match="does not begin with the names time i\\(vdd\\) v\\(y\\)"):
        energy_check.sleep_run(deck, EXTRACTED.format(cell="rx_dmc_sl_1"), ngspice.models(), typ(),
                               str(tmp_path / "run"))


# the checks on the real netlists and the committed Liberty at typ

@pytest.mark.built
def test_inv_1_by_hand_at_typ():
    passed, lines = energy_check.check_hand(TYP_LIB, typ(), EXTRACTED.format(cell="inv_1"), ngspice.models())
    assert passed, "\n".join(lines)


@pytest.mark.built
def test_buf_2_whole_run_at_typ(tmp_path):
    passed, lines = energy_check.check_run(TYP_LIB, typ(), EXTRACTED.format(cell="buf_2"), ngspice.models(), DECK,
                                           str(tmp_path))
    assert passed, "\n".join(lines)


@pytest.mark.built
def test_rx_dmc_sl_1_sleep_pair_at_typ(tmp_path):
    passed, lines = energy_check.check_sleep(TYP_LIB, typ(), EXTRACTED.format(cell="rx_dmc_sl_1"), ngspice.models(),
                                             SLEEP_DECK, str(tmp_path))
    assert passed, "\n".join(lines)
