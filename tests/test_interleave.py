"""Tests of the input-pair geometry check on pairs drawn from tests/cases/interleave."""

import os

import klayout.db as db
import pytest

from conftest import ROOT
from flipcapture import gdsread

CASES = os.path.join(ROOT, "tests", "cases", "interleave")
CELL = "rx_dmc_sl_1"

PITCH = 500
DIFFUSION = 370
STRIP_TOP = 1000
GATE_LINES = {"VREF": (1300, 1700), "A": (-700, -300)}
NET_LINE_BOTTOM = 2000
NET_LINE_PITCH = 600
NET_LINE_HEIGHT = 300


def read_case(name):
    case = {"labels": "VREF A"}
    with open(os.path.join(CASES, name + ".txt")) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                key, _, value = line.partition(":")
                case[key.strip()] = value.strip()
    return {
        "gates": case["gates"].split(),
        "diffusions": case["diffusions"].split(),
        "labels": case["labels"].split(),
        "expect": case["expect"],
    }


def draw_case(case, path):
    """Draw an Activ strip with one GatPoly finger per gate and one contacted diffusion per net name."""
    gates, diffusions = case["gates"], case["diffusions"]
    assert len(diffusions) == len(gates) + 1

    layout = db.Layout()
    layout.dbu = gdsread.DBU
    cell = layout.create_cell(CELL)

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    def label(layer, name, x, y):
        cell.shapes(layout.layer(*layer)).insert(db.Text(name, db.Trans(x, y)))

    width = len(gates) * PITCH + DIFFUSION
    box(gdsread.ACTIV, 0, 0, width, STRIP_TOP)

    # gate lines with their labels
    for name, (bottom, top) in GATE_LINES.items():
        box(gdsread.METAL1, -200, bottom, width + 200, top)
        if name in case["labels"]:
            label(gdsread.METAL1_TEXT, name, -100, (bottom + top) // 2)

    # fingers, each with a poly head contacted under its gate line
    for i, net in enumerate(gates):
        left = i * PITCH + DIFFUSION
        middle = left + (PITCH - DIFFUSION) // 2
        bottom, top = GATE_LINES[net]
        head = (bottom + top) // 2
        if net == "VREF":
            box(gdsread.GATPOLY, left, -180, left + PITCH - DIFFUSION, head)
        else:
            box(gdsread.GATPOLY, left, head, left + PITCH - DIFFUSION, STRIP_TOP + 180)
        box(gdsread.GATPOLY, middle - 180, head - 180, middle + 180, head + 180)
        box(gdsread.CONT, middle - 80, head - 80, middle + 80, head + 80)

    # diffusion nets on Metal1 lines above, reached over Metal2
    lines = list(dict.fromkeys(diffusions))
    for k, net in enumerate(lines):
        bottom = NET_LINE_BOTTOM + k * NET_LINE_PITCH
        box(gdsread.METAL1, -200, bottom, width + 200, bottom + NET_LINE_HEIGHT)
        label(gdsread.METAL1_TEXT, net, -100, bottom + NET_LINE_HEIGHT // 2)

    for i, net in enumerate(diffusions):
        middle = i * PITCH + DIFFUSION // 2
        line = NET_LINE_BOTTOM + lines.index(net) * NET_LINE_PITCH
        box(gdsread.CONT, middle - 80, 420, middle + 80, 580)
        box(gdsread.METAL1, middle - 130, 250, middle + 130, 750)
        box(gdsread.VIA1, middle - 95, 405, middle + 95, 595)
        box(gdsread.METAL2, middle - 130, 250, middle + 130, line + NET_LINE_HEIGHT)
        box(gdsread.VIA1, middle - 95, line + 55, middle + 95, line + 245)

    layout.write(str(path))
    return path


def case_names():
    return sorted(name[:-4] for name in os.listdir(CASES) if name.endswith(".txt"))


@pytest.mark.parametrize("name", case_names())
def test_case(name, tmp_path, run_module):
    case = read_case(name)
    gds = draw_case(case, tmp_path / (name + ".gds"))

    result = run_module("flipcapture.interleave", gds)
    lines = result.stdout.splitlines()
    assert len(lines) == 1, result.stdout + result.stderr
    if case["expect"] == "ok":
        assert result.returncode == 0
        assert lines[0].startswith("interleave: ok ")
    else:
        assert result.returncode != 0
        assert lines[0].startswith("interleave: FAIL ")
        assert case["expect"][len("FAIL "):] in lines[0]


def test_passing_summary(tmp_path, run_module):
    gds = draw_case(read_case("interleaved"), tmp_path / "pair.gds")
    result = run_module("flipcapture.interleave", gds, "--cell", CELL, "--fingers", 8)
    assert result.returncode == 0
    assert "drains on N1 and N2, sources on TAIL" in result.stdout


def test_fewer_fingers_expected(tmp_path, run_module):
    gds = draw_case(read_case("interleaved"), tmp_path / "pair.gds")
    result = run_module("flipcapture.interleave", gds, "--fingers", 6)
    assert result.returncode != 0
    assert "8 fingers of Q1 (VREF) and 8 of Q2 (A), expected 6 each" in result.stdout


@pytest.mark.parametrize("count", ["7", "0"])
def test_finger_count_not_in_pairs(tmp_path, run_module, count):
    gds = draw_case(read_case("interleaved"), tmp_path / "pair.gds")
    result = run_module("flipcapture.interleave", gds, "--fingers", count)
    assert result.returncode != 0
    assert "must be an even number above zero" in result.stderr


def test_missing_gds(tmp_path, run_module):
    gds = tmp_path / "rx_dmc_sl_1.gds"
    result = run_module("flipcapture.interleave", gds)
    assert result.returncode != 0
    assert result.stdout == "interleave: FAIL %s in %s: file not found\n" % (CELL, gds)


def test_garbled_gds(run_module):
    gds = os.path.join(CASES, "garbled.gds")
    result = run_module("flipcapture.interleave", gds)
    assert result.returncode != 0
    assert result.stdout.startswith("interleave: FAIL %s in %s: not a readable GDS" % (CELL, gds))


def test_missing_top_cell(tmp_path, run_module):
    gds = draw_case(read_case("interleaved"), tmp_path / "pair.gds")
    result = run_module("flipcapture.interleave", gds, "--cell", "rx_other_1", "--fingers", 8)
    assert result.returncode != 0
    assert "interleave: FAIL rx_other_1 in %s: no cell rx_other_1 (top cells: %s)" % (gds, CELL) in result.stdout


@pytest.mark.built
def test_built_cell(run_module):
    gds = os.path.join(ROOT, "build", "gds", CELL + ".gds")
    result = run_module("flipcapture.interleave", gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("interleave: ok ")


@pytest.mark.parametrize("name, says", [
    ("six_fingers", "8 fingers of Q1 (VREF) and 8 of Q2 (A), expected 6 each"),
    ("unequal", "Q1 (VREF) has 8 fingers and Q2 (A) 6"),
    ("odd", "7 fingers a device, which do not come in pairs"),
    ("no_q2", "no device is gated by A"),
    ("missing", "file not found"),
])
def test_schematic_finger_count(tmp_path, run_module, name, says):
    gds = draw_case(read_case("interleaved"), tmp_path / "pair.gds")
    schematic = os.path.join(CASES, name + ".spice")
    result = run_module("flipcapture.interleave", gds, "--schematic", schematic)
    assert result.returncode != 0
    assert result.stdout.startswith("interleave: FAIL %s in %s: " % (CELL, gds))
    assert says in result.stdout


def test_schematic_default(tmp_path, run_module):
    # without --fingers or --schematic the count is the ng of cells/rx_dmc_sl_1/rx_dmc_sl_1.spice
    gds = draw_case(read_case("interleaved"), tmp_path / "pair.gds")
    result = run_module("flipcapture.interleave", gds)
    assert result.returncode == 0, result.stdout
    assert "8 fingers each of Q1 (VREF) and Q2 (A)" in result.stdout
