"""Tests of the planning run helpers in benches/planning."""

import os
import subprocess
import sys

import pytest

from conftest import ROOT

PLANNING = os.path.join(ROOT, "benches", "planning")
CASES = os.path.join(ROOT, "tests", "cases", "planning")

sys.path.insert(0, PLANNING)
import kick_waveforms  # noqa: E402


def fill(tmp_path, text, *pairs):
    template = tmp_path / "deck.sp.in"
    template.write_text(text)
    out = tmp_path / "deck.sp"
    result = subprocess.run([sys.executable, os.path.join(PLANNING, "fill.py"), str(template), str(out), *pairs],
                            capture_output=True, text=True)
    return result, out


def test_fill(tmp_path):
    result, out = fill(tmp_path, "v1 a 0 @VREF@\n", "VREF=0.6")
    assert result.returncode == 0
    assert out.read_text() == "v1 a 0 0.6\n"


def test_fill_field_left(tmp_path):
    result, out = fill(tmp_path, "v1 a 0 @VREF@ @VDD@\n", "VREF=0.6")
    assert result.returncode != 0
    assert "unfilled fields" in result.stderr and "@VDD@" in result.stderr
    assert not out.exists()


def test_fill_garbled_pair(tmp_path):
    result, _ = fill(tmp_path, "v1 a 0 @VREF@\n", "VREF")
    assert result.returncode != 0
    assert "is not KEY=VALUE" in result.stderr


def result_line(tmp_path, log, status="0", keys="idd_worst a_worst"):
    folder = tmp_path / "runs" / "case"
    folder.mkdir(parents=True)
    (folder / "log.txt").write_text(log)
    if status is not None:
        (folder / "status").write_text(status + "\n")
    script = '. "$here/common.sh"; runs="$1"; result case %s; echo "failed=$failed"' % keys
    return subprocess.run(["sh", "-c", script, "sh", str(tmp_path / "runs")],
                          env=dict(os.environ, here=PLANNING), capture_output=True, text=True)


def test_result(tmp_path):
    done = result_line(tmp_path, "idd_worst = 3.775e-08\na_worst = 9.6e-01\nidd_worst = 1\n")
    assert done.stdout.split() == ["case", "idd_worst=3.775e-08", "a_worst=9.6e-01", "failed=0"]


@pytest.mark.parametrize("log, status", [
    ("idd_worst = 3.775e-08\n", "0"),
    ("idd_worst = 3.775e-08\na_worst = nan\n", "0"),
    ("idd_worst = 3.775e-08\na_worst = 0.96\n", "1"),
    ("idd_worst = 3.775e-08\na_worst = 0.96\n", None),
])
def test_result_fails(tmp_path, log, status):
    done = result_line(tmp_path, log, status)
    assert "failed=1" in done.stdout
    assert "case" not in done.stdout.replace("failed=1", "")
    assert done.stderr.startswith("error: case:")


def samples(dv, isrc, step=1e-12):
    time = [2e-9 + i * step for i in range(len(dv))]
    return time, dv, isrc


# A constant 1 uA out of VREF for 1 ns is 1 fC, with VREF unchanged
def test_kick_charge():
    _, _, _, _, net = kick_waveforms.summary(*samples([0.0] * 1001, [-1e-6] * 1001))
    assert net == pytest.approx(1e-15, rel=1e-9)


@pytest.mark.parametrize("dv", [[0.0, 0.02, -0.03, 0.0], [0.0, -0.03, 0.02, 0.0]])
def test_kick_peak_either_order(dv):
    peak, _, width, _, _ = kick_waveforms.summary(*samples(dv, [0.0] * 4))
    assert peak == -0.03
    assert width == pytest.approx(1e-12)


@pytest.mark.parametrize("level, width", [(0.0151, 1e-12), (0.0149, 0.0)])
def test_kick_margin_edge(level, width):
    _, _, measured, _, _ = kick_waveforms.summary(*samples([0.0, level, level, 0.0], [0.0] * 4))
    assert measured == pytest.approx(width, abs=1e-18)


def test_kick_garbled(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "kick.txt").write_text(open(os.path.join(CASES, "kick_garbled.txt")).read())
    assert kick_waveforms.main([str(tmp_path / "run")]) == 1


def test_kick_missing(tmp_path):
    assert kick_waveforms.main([str(tmp_path / "none")]) == 1


def test_kick_no_samples(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "kick.txt").write_text("1e-9 0 0 0 0 0 0 0\n")
    assert kick_waveforms.main([str(tmp_path / "run")]) == 1
