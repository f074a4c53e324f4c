"""Tests of the Liberty expression reader and the arcs that it derives."""

import pytest

from flipcapture import logic


@pytest.mark.parametrize("text, assignment, expected", [
    ("A&!SLEEP", {"A": 1, "SLEEP": 0}, True),
    ("A&!SLEEP", {"A": 1, "SLEEP": 1}, False),
    ("!(A)", {"A": 0}, True),
    ("A B' + C", {"A": 1, "B": 0, "C": 0}, True),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, False),
    ("(A | B) & C", {"A": 1, "B": 0, "C": 1}, True),
    ("A ^ B", {"A": 1, "B": 1}, False),
    ("1", {}, True),
])
def test_evaluate(text, assignment, expected):
    assert logic.evaluate(text, assignment) is expected


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A # B", "A )"])
def test_garbled_expression_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse(text)


def test_missing_value_fails():
    with pytest.raises(logic.LogicError, match="no value for B"):
        logic.evaluate("A&B", {"A": 1})


def test_arcs_and_senses():
    assert logic.arcs("!A", ["A"]) == [("A", "negative_unate", [{}])]
    assert logic.arcs("A^B", ["A", "B"])[0] == ("A", "non_unate", [{"B": 0}, {"B": 1}])
    assert logic.arcs("A|B", ["A", "B", "C"]) == [
        ("A", "positive_unate", [{"B": 0, "C": 0}, {"B": 0, "C": 1}]),
        ("B", "positive_unate", [{"A": 0, "C": 0}, {"A": 0, "C": 1}]),
    ]


def test_states_and_matching():
    assert [logic.state_name(state) for state in logic.assignments(["A", "SLEEP"])] == [
        "!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"]
    assert logic.state_name({}) == ""
    assert logic.matching("SLEEP&!A", ["A", "SLEEP"]) == [{"A": 0, "SLEEP": 1}]
    with pytest.raises(logic.LogicError, match="names B"):
        logic.matching("A&B", ["A"])
