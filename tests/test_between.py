"""Tests of the between-points comparison: interpolation, the miss rule and the worst pick."""

import pytest

from flipcapture import between

SLEWS = [0.01, 0.03, 0.1]
LOADS = [0.001, 0.004, 0.01]
VALUES = [[0.40, 0.45, 0.51], [0.41, 0.46, 0.52], [0.45, 0.50, 0.56]]


def test_midpoints():
    assert between.midpoints([0.01, 0.03, 0.1]) == pytest.approx([0.02, 0.065])


def test_interpolation_at_points_and_between():
    assert between.interpolate(SLEWS, LOADS, VALUES, 0.03, 0.004) == pytest.approx(0.46)
    assert between.interpolate(SLEWS, LOADS, VALUES, 0.1, 0.01) == pytest.approx(0.56)
    assert between.interpolate(SLEWS, LOADS, VALUES, 0.02, 0.0025) == pytest.approx((0.40 + 0.45 + 0.41 + 0.46) / 4)
    # unequal steps on both axes
    assert between.interpolate(SLEWS, LOADS, VALUES, 0.065, 0.007) == pytest.approx((0.46 + 0.52 + 0.50 + 0.56) / 4)


def test_outside_the_table_fails():
    with pytest.raises(between.BetweenError, match="outside the table"):
        between.interpolate(SLEWS, LOADS, VALUES, 0.2, 0.004)


@pytest.mark.parametrize("table, measured, missed", [
    (1.0 * 1.049, 1.0, False), (1.0 * 1.051, 1.0, True), (0.95 - 0.0025, 1.0, True),
    (0.0305, 0.0320, False), (0.0290, 0.0320, True),
])
def test_five_percent_or_two_picoseconds(table, measured, missed):
    assert between.misses(table, measured) is missed


@pytest.mark.parametrize("order", [0, 1])
def test_worst_by_magnitude(order):
    errors = [(0.03, "a"), (-0.07, "b"), (0.05, "c")]
    if order:
        errors.reverse()
    assert between.worst(errors) == (-0.07, "b")


def test_worst_of_nothing_fails():
    with pytest.raises(between.BetweenError):
        between.worst([])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(between.BetweenError, match="cannot read"):
        between.read_tables(str(tmp_path / "none.lib"))
    assert between.main(["--lib", str(tmp_path / "{library}.lib"), "--corner", "typ",
                         "-o", str(tmp_path / "out.csv")]) == 1
