"""Tests of the listed misses that tests/conftest.py reads from signoff/pending."""

import ast
import os

import pytest

from conftest import PENDING, ROOT, listed_misses

CASES = os.path.join(ROOT, "tests", "cases", "pending")


def test_rows_read():
    misses = listed_misses(os.path.join(CASES, "good.txt"))
    assert misses == {
        "tests/test_a.py::test_one": "the cell is not drawn",
        "tests/test_b.py::test_two[x]": "a known miss",
    }


@pytest.mark.parametrize("name", ["no_reason", "no_test"])
def test_garbled_row(name):
    with pytest.raises(ValueError, match="needs a test id and a reason"):
        listed_misses(os.path.join(CASES, name + ".txt"))


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        listed_misses(str(tmp_path / "pending"))


# A row for a test that was renamed or removed would hide nothing and must go.
def test_listed_tests_exist():
    for test in listed_misses(PENDING):
        path, function = test.split("::")[:2]
        function = function.split("[")[0]
        with open(os.path.join(ROOT, path)) as handle:
            tree = ast.parse(handle.read())
        names = {node.name for node in ast.walk(tree) if isinstance(node, ast.FunctionDef)}
        assert function in names, "signoff/pending lists %s, which does not exist" % test
