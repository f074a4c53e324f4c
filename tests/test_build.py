"""Tests of what the build does with a missing kit, macro or schematic, or an empty PCell."""

import os
import subprocess

import pytest

from conftest import ROOT

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")


def make(*args, directory=ROOT, **env):
    return subprocess.run(
        ["make", "--no-print-directory", "-C", str(directory), *args],
        env=dict(os.environ, **env), capture_output=True, text=True, timeout=120,
    )


def test_missing_kit(tmp_path):
    result = make("kit", PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "the kit ihp-sg13g2 is missing from PDK_ROOT" in result.stdout


def test_unset_kit():
    result = make("kit", PDK_ROOT="")
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stdout


def test_missing_macro():
    result = make("build/gds/nocell_1.gds")
    assert result.returncode != 0
    assert "nocell_1: no readable layout macro cells/nocell_1/nocell_1.rb" in result.stdout
    assert not os.path.exists(os.path.join(ROOT, "build", "gds", "nocell_1.gds"))


# A cell with a built layout and no schematic, in a copy of the Makefile with dummy sources
def test_missing_schematic(tmp_path):
    for name in ("cells/x_1/x_1.rb", "layout/template.rb", "signoff/flipcapture.toml", "build/gds/x_1.gds"):
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    os.utime(tmp_path / "build/gds/x_1.gds", (2e9, 2e9))
    (tmp_path / "Makefile").write_text(open(os.path.join(ROOT, "Makefile")).read())

    result = make("build/extracted/x_1.spice", directory=tmp_path)
    assert result.returncode != 0
    assert "x_1: no readable schematic cells/x_1/x_1.spice" in result.stdout


def test_empty_pcell(tmp_path):
    macro = os.path.join(ROOT, "tests", "cases", "build", "empty_pcell.rb")
    output = tmp_path / "empty_pcell.gds"
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(KIT, "libs.tech", "klayout"))
    result = subprocess.run(
        ["klayout", "-zz", "-r", macro, "-rd", "out=%s" % output],
        env=env, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode != 0
    assert "error: empty_pcell (%s): PCell ntap1" % macro in result.stderr
    assert "has an empty bounding box" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("name, says", [
    ("out_of_band", "N1: Activ from y = 1300 to 2300 nm does not fit the nmos band 600 to 2210"),
    ("off_track_pin", "pin A on track 6, which is no pin track"),
    ("odd_finger", "P1: finger width 455 nm is not on the 10 nm grid"),
    ("pin_off_crossing", "pin A from x = 490 to 950 nm covers no Metal2 track"),
])
def test_macro_stops(tmp_path, name, says):
    macro = os.path.join(ROOT, "tests", "cases", "build", name + ".rb")
    output = tmp_path / (name + ".gds")
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(KIT, "libs.tech", "klayout"), PDK="ihp-sg13g2")
    result = subprocess.run(
        ["klayout", "-zz", "-r", macro, "-rd", "out=%s" % output],
        env=env, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode != 0
    assert "error: %s (%s): %s" % (name, macro, says) in result.stderr
    assert not output.exists()
