# ----------------------------------------------------------------------------
# test_measure_curves.py : common checks on swept curves
# ----------------------------------------------------------------------------

import numpy
import pytest

from yertime.measure import MeasureError
from yertime.measure.curves import curves, supply


@pytest.mark.parametrize("value, volts", [("1.8", 1.8), (1.62, 1.62), ("1e-3", 0.001)])
def test_supply(value, volts):
    assert supply(value) == volts


@pytest.mark.parametrize("value, reason", [
    ("1,8",  "not a number"),
    (None,   "not a number"),
    ("nan",  "positive voltage"),
    ("inf",  "positive voltage"),
    ("0",    "positive voltage"),
    ("-1.8", "positive voltage"),
])
def test_bad_supply(value, reason):
    with pytest.raises(MeasureError, match=reason):
        supply(value)


def test_two_points():
    first, second = curves(first=[0.0, 1.0], second=(1.0, 0.0))
    assert first.tolist() == [0.0, 1.0] and second.tolist() == [1.0, 0.0]


@pytest.mark.parametrize("values, reason", [
    ([0.5],                    "first: needs a list of at least two points"),
    ([],                       "first: needs a list of at least two points"),
    (0.5,                      "first: needs a list of at least two points"),
    ([[0.0, 1.0], [1.0, 0.0]], "first: needs a list of at least two points"),
    (["low", "high"],          "first: not an array of numbers"),
    ([0.0, None],              "first: holds NaN"),
    ([0.0, numpy.inf],         "first: holds NaN or infinite values"),
])
def test_bad_curve(values, reason):
    with pytest.raises(MeasureError, match=reason):
        curves(first=values, second=[0.0, 1.0])


def test_lengths_differ():
    with pytest.raises(MeasureError, match="curves differ in length: first 3, second 2"):
        curves(first=[0.0, 0.5, 1.0], second=[1.0, 0.0])
