"""Tests of the shared Liberty table reader."""

import os

import pytest

from flipcapture import libfile
from conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases", "libfile")


def table(name):
    parsed = libfile.parse(os.path.join(CASES, "tables.lib"))
    timing = parsed.get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")[0]
    return timing.get_groups(name)[0]


def test_table_read():
    assert libfile.table_arrays(table("cell_rise")) == ([0.01, 0.1], [0.001, 0.01], [[0.1, 0.2], [0.3, 0.4]])


@pytest.mark.parametrize("name, says", [
    ("cell_fall", "the values are not 2 by 2"),
    ("rise_transition", "cannot read the table"),
])
def test_bad_table_fails(name, says):
    with pytest.raises(libfile.LibertyFileError, match=says):
        libfile.table_arrays(table(name))


def test_missing_file_fails(tmp_path):
    with pytest.raises(libfile.LibertyFileError, match="cannot read"):
        libfile.parse(str(tmp_path / "none.lib"))
