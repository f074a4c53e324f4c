"""Tests of the sdfrbp_1 scan-chain runner, on the committed model and on hand models in tests/cases/scan."""

import os
import shutil

import pytest

from conftest import ROOT
from flipcapture import scan

CASES = os.path.join(ROOT, "tests", "cases", "scan")
SUMMARY = "scan chain: 20 bits compared, 0 mismatches"
MISMATCH = "scan chain: mismatch in shift in at cycle 6, flop 3: expected 1, got 0"


def case(name):
    return os.path.join(CASES, name + ".v")


def test_committed_model_passes(run_module, tmp_path):
    result = run_module("flipcapture.scan", "cells/sdfrbp_1/sdfrbp_1.v", "--work", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "scan: ok cells/sdfrbp_1/sdfrbp_1.v: 20 bits compared, 0 mismatches" in result.stdout


def test_hand_model_passes(run_module, tmp_path):
    result = run_module("flipcapture.scan", case("good"), "--work", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.endswith("good.v: 20 bits compared, 0 mismatches\n")


def test_swapped_d_and_si_fails_with_every_mismatch(run_module, tmp_path):
    result = run_module("flipcapture.scan", case("d_si_swapped"), "--work", tmp_path)
    assert result.returncode == 1
    assert "d_si_swapped.v: 8 of 20 bits differ" in result.stdout
    assert MISMATCH in result.stdout
    assert "scan chain: mismatch in capture at cycle 11, flop 0: expected 1, got 0" in result.stdout
    assert result.stdout.count("scan chain: mismatch in ") == 8
    assert "scan chain: 20 bits compared, 8 mismatches" in result.stdout


def test_model_that_does_not_compile_fails_with_icarus_message(run_module, tmp_path):
    result = run_module("flipcapture.scan", case("no_scan_ports"), "--work", tmp_path)
    assert result.returncode == 1
    assert "iverilog does not compile" in result.stdout
    assert "error: port ``SI'' is not a port of flop0." in result.stdout


def test_reset_that_never_acts_fires_the_watchdog(run_module, tmp_path):
    result = run_module("flipcapture.scan", case("no_reset"), "--work", tmp_path)
    assert result.returncode == 1
    assert "the testbench's watchdog fired" in result.stdout
    assert "scan chain: watchdog: the sequence has not ended after 40 cycles" in result.stdout


def test_model_that_ends_the_run_early_fails(run_module, tmp_path):
    result = run_module("flipcapture.scan", case("early_finish"), "--work", tmp_path)
    assert result.returncode == 1
    assert "0 summary lines" in result.stdout and "$finish called at 30000 (1ps)" in result.stdout


def test_simulator_exit_status_fails(run_module, tmp_path):
    result = run_module("flipcapture.scan", case("fatal"), "--work", tmp_path)
    assert result.returncode == 1
    assert "vvp ended with exit 1" in result.stdout and "sdfrbp_1 stopped" in result.stdout


# The testbench's watchdog counts clock cycles, but a zero-delay loop in a model stops simulated time, so
# the watchdog never runs and vvp never ends. Runs are limited by count and not by seconds, so nothing here
# ends it: a listed miss (signoff/pending, scan:zero_delay_loop), not run because it would hang.
@pytest.mark.xfail(run=False, strict=True, reason="a zero-delay loop in a model hangs vvp; no count limit reaches it")
def test_zero_delay_loop_is_stopped(tmp_path):
    with pytest.raises(scan.ScanError, match="watchdog"):
        scan.scan(case("zero_delay_loop"), str(tmp_path))


def test_missing_model_fails(run_module, tmp_path):
    result = run_module("flipcapture.scan", tmp_path / "sdfrbp_1.v", "--work", tmp_path)
    assert result.returncode == 1 and "no model" in result.stdout


def test_missing_iverilog_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert scan.main([case("good"), "--work", str(tmp_path / "work")]) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().out


def test_missing_vvp_fails(monkeypatch, capsys, tmp_path):
    (tmp_path / "iverilog").symlink_to(shutil.which("iverilog"))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert scan.main([case("good"), "--work", str(tmp_path / "work")]) == 1
    assert "vvp is not on PATH" in capsys.readouterr().out


def test_summary_alone_passes():
    assert scan.judge("VCD info\n%s\nscan_chain_tb.v:98: $finish called\n" % SUMMARY) == SUMMARY


@pytest.mark.parametrize("output, message", [
    ("", "0 summary lines"),
    ("scan chain: 20 bits compared\n", "unread testbench line"),
    ("scan chain: 20 bits compared, no mismatches\n", "unread testbench line"),
    ("scan chain: mismatch at cycle 6\n" + SUMMARY + "\n", "unread testbench line"),
    (SUMMARY + "\n" + SUMMARY + "\n", "2 summary lines"),
    ("scan chain: 19 bits compared, 0 mismatches\n", "compared 19 bits, not 20"),
    ("scan chain: 21 bits compared, 0 mismatches\n", "compared 21 bits, not 20"),
    (MISMATCH + "\n" + SUMMARY + "\n", "counts 0 mismatches and the testbench printed 1"),
    ("scan chain: 20 bits compared, 1 mismatches\n", "counts 1 mismatches and the testbench printed 0"),
    ("scan chain: mismatch in capture at cycle 11, flop 2: expected 1, got x\n"
     "scan chain: 20 bits compared, 1 mismatches\n", "1 of 20 bits differ"),
    (SUMMARY + "\nscan chain: watchdog: the sequence has not ended after 40 cycles\n", "watchdog fired"),
])
def test_bad_output_fails(output, message):
    with pytest.raises(scan.ScanError, match=message):
        scan.judge(output)
