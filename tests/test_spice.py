"""Tests of the shared subcircuit reader."""

import os

import pytest

from flipcapture import spice
from conftest import ROOT

NESTED = os.path.join(ROOT, "tests", "cases", "spice", "nested.spice")

TEXT = """* a comment
.SUBCKT Cell_A a b
X1 a b n1 VSS sg13_lv_nmos
+ w=1u l=0.13u $ inline comment
R1 n1 b 10 ; another
.ends
.subckt other c
C1 c 0 1f
.ends
"""


def test_reads_one_subcircuit():
    ports, body = spice.subcircuit(TEXT, "cell_a")
    assert ports == ["a", "b"]
    assert body == ["X1 a b n1 VSS sg13_lv_nmos w=1u l=0.13u", "R1 n1 b 10"]


@pytest.mark.parametrize("text, says", [
    (TEXT + ".subckt cell_a x\n.ends\n", "subcircuit cell_a is defined twice"),
    ("+ w=1u\n" + TEXT, "continuation line before any statement"),
    (TEXT.split(".ends")[0], "subcircuit cell_a has no .ends"),
    (".subckt\n", ".subckt line with no name"),
    (TEXT, "no subcircuit cell_b"),
    (open(NESTED).read(), "subcircuit cell_a holds a nested .subckt inner"),
])
def test_bad_text(text, says):
    cell = "cell_b" if says.endswith("cell_b") else "cell_a"
    with pytest.raises(spice.SpiceError, match=says):
        spice.subcircuit(text, cell)
