"""Tests of the check that an extracted netlist keeps the schematic's internal nets."""

import os
import re

import pytest

from conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases", "netcheck")
SCHEMATIC = os.path.join(ROOT, "cells", "rx_dmc_sl_1", "rx_dmc_sl_1.spice")
KEPT = os.path.join(CASES, "kept.spice")
NETS = ["CS", "N1", "N2", "SLEEP_B", "TAIL"]


def run(run_module, netlist):
    return run_module("flipcapture.netcheck", netlist, "--schematic", SCHEMATIC)


def test_schematic_internal_nets():
    from flipcapture import netcheck
    assert [net.upper() for net in netcheck.internal_nets(SCHEMATIC, "rx_dmc_sl_1")] == NETS


def test_kept(run_module):
    result = run(run_module, KEPT)
    assert result.returncode == 0, result.stdout
    assert result.stdout.endswith("keeps CS N1 N2 SLEEP_B TAIL\n")


@pytest.mark.parametrize("net", NETS)
def test_one_net_missing(tmp_path, run_module, net):
    # the net is renamed as Magic names a net with no label
    text = open(KEPT).read()
    renamed = re.sub(r"\b%s\b" % net.lower(), "a_1200_880#", text)
    assert renamed != text
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(renamed)
    result = run(run_module, netlist)
    assert result.returncode != 0
    assert result.stdout == "netcheck: FAIL rx_dmc_sl_1: extracted netlist %s has no net %s of the schematic\n" % (netlist, net)


def test_two_nets_missing(tmp_path, run_module):
    text = re.sub(r"\bn1\b", "a_2_2#", open(KEPT).read().replace("sleep_b", "a_1_1#"))
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(text)
    result = run(run_module, netlist)
    assert result.returncode != 0
    assert "has no net N1, SLEEP_B of the schematic" in result.stdout


@pytest.mark.parametrize("name, says", [
    ("garbled.spice", "no subcircuit rx_dmc_sl_1"),
    ("bad_element.spice", "element %%%% of an unknown kind"),
    ("no_ends.spice", "subcircuit rx_dmc_sl_1 has no .ends"),
])
def test_bad_netlist(run_module, name, says):
    result = run(run_module, os.path.join(CASES, name))
    assert result.returncode != 0
    assert result.stdout.startswith("netcheck: FAIL rx_dmc_sl_1: extracted netlist ")
    assert says in result.stdout


def test_missing_file(tmp_path, run_module):
    result = run(run_module, tmp_path / "none.spice")
    assert result.returncode != 0
    assert result.stdout.endswith("none.spice: file not found\n")


def test_other_cell(run_module):
    result = run_module("flipcapture.netcheck", KEPT, "--schematic", SCHEMATIC, "--cell", "rx_dd_sl_1")
    assert result.returncode != 0
    assert "no subcircuit rx_dd_sl_1" in result.stdout


@pytest.mark.built
def test_built_cell(run_module):
    netlist = os.path.join(ROOT, "build", "extracted", "rx_dmc_sl_1.spice")
    result = run(run_module, netlist)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.endswith("keeps CS N1 N2 SLEEP_B TAIL\n")
