"""Tests of the offset budget of rx_dmc_sl_1."""

import os
import re

import pytest

from conftest import ROOT
from flipcapture import offset_budget
from flipcapture.offset_budget import Bias, BudgetError, Device

CASES = os.path.join(ROOT, "tests", "cases", "offset_budget")

PAIR = Device("XQ1", "sg13_lv_nmos", 8e-6, 0.5e-6, 8, 1)
LOAD = Device("XQ1L", "sg13_lv_pmos", 2e-6, 0.5e-6, 2, 1)
OP_KEYS = [key for name, model in (("XQ1", "sg13_lv_nmos"), ("XQ2", "sg13_lv_nmos"),
                                   ("XQ1L", "sg13_lv_pmos"), ("XQ2L", "sg13_lv_pmos"))
           for key in offset_budget.bias_keys(Device(name, model, 1e-6, 1e-6, 1, 1)).values()]


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# kit parameters

def test_parameters_read():
    parameters = offset_budget.read_parameters(case("parameters.lib"))
    assert parameters["sg13g2_lv_nmos_delvto_mm"] == pytest.approx(3.9e-3)
    assert parameters["sg13g2_lv_nmos_dl_mm"] == pytest.approx(2e-9)
    assert parameters["sg13g2_lv_pmos_delvto_mm"] == pytest.approx(2.2e-3)
    assert len(parameters) == 8


def test_parameter_missing():
    with pytest.raises(BudgetError, match="sg13g2_lv_pmos_dl_mm"):
        offset_budget.read_parameters(case("parameters_no_pmos_dl.lib"))


def test_device_missing():
    with pytest.raises(BudgetError, match="no XQ2L"):
        offset_budget.read_pairs(case("no_load_mirror.spice"))


# ngspice output

def test_op_read():
    values = offset_budget.read_printed(case("op_good.out"), OP_KEYS)
    assert values["@n.xdut.xq1.nsg13_lv_nmos[gm]"] == pytest.approx(2.714671e-4)
    assert values["@n.xdut.xq2l.nsg13_lv_pmos[ids]"] == pytest.approx(1.558665e-5)


def test_op_error_line():
    with pytest.raises(BudgetError, match="Error: no such vector"):
        offset_budget.read_printed(case("op_error.out"), OP_KEYS)


# The log stops inside the last number, which would still read as 1.5586.
def test_op_truncated():
    with pytest.raises(BudgetError, match="stops before"):
        offset_budget.read_printed(case("op_truncated.out"), OP_KEYS)


# formulas

def test_budget_at_one_point():
    parameters = offset_budget.read_parameters(case("parameters.lib"))
    pairs = {"pair": (PAIR, PAIR), "load": (LOAD, LOAD)}
    bias = {"pair": Bias(250e-6, 15e-6), "load": Bias(100e-6, 15e-6)}
    terms, totals = offset_budget.budget(parameters, pairs, bias)
    by_label = {term.label: term.input_mv for term in terms}

    # 3 sqrt(2) = 4.24264, Id/gm of the pair = 15 uA / 250 uS = 60 mV
    # pair threshold: 3.9 mV / sqrt(8 * 0.5) = 1.95 mV, * 4.24264 = 8.27315 mV
    # load threshold: 2.2 mV / sqrt(2 * 0.5) = 2.2 mV, * 4.24264 * (100 / 250) = 3.73352 mV
    # pair conductance: sqrt(2.5e-3^2 + (4n / 8u)^2 + (2n / 0.5u)^2) = 4.74342e-3, * 4.24264 * 60 mV = 1.20748 mV
    # load conductance: sqrt(3.3e-3^2 + (4n / 2u)^2 + (2n / 0.5u)^2) = 5.55788e-3, * 4.24264 * 60 mV = 1.41480 mV
    assert by_label["pair threshold"] == pytest.approx(8.27315, rel=1e-4)
    assert by_label["load threshold"] == pytest.approx(3.73352, rel=1e-4)
    assert by_label["pair conductance"] == pytest.approx(1.20748, rel=1e-4)
    assert by_label["load conductance"] == pytest.approx(1.41480, rel=1e-4)
    assert totals["threshold_mv"] == pytest.approx(12.00667, rel=1e-4)
    assert totals["conductance_mv"] == pytest.approx(2.62228, rel=1e-4)
    assert totals["total_mismatch_mv"] == pytest.approx(14.62895, rel=1e-4)


@pytest.mark.parametrize("load_gm, pair_gm, factor", [(300e-6, 100e-6, 3.0), (100e-6, 300e-6, 1 / 3)])
def test_load_referral(load_gm, pair_gm, factor):
    load, pair = Bias(load_gm, 10e-6), Bias(pair_gm, 10e-6)
    assert offset_budget.load_threshold_factor(load, pair) == pytest.approx(factor)


# real run

def test_typ_corner(tmp_path, capsys):
    assert offset_budget.main(["--corner", "typ"], runs=str(tmp_path)) == 0, capsys.readouterr().err
    totals = {}
    for line in capsys.readouterr().out.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            totals[match.group(1)] = float(match.group(2))
    assert set(totals) == {"threshold_mv", "conductance_mv", "total_mismatch_mv"}
    assert 0 < totals["conductance_mv"] < totals["threshold_mv"] < totals["total_mismatch_mv"]
    assert totals["total_mismatch_mv"] == pytest.approx(totals["threshold_mv"] + totals["conductance_mv"], abs=2e-3)
