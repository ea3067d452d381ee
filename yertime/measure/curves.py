# ----------------------------------------------------------------------------
# curves.py : common checks on swept curves
# ----------------------------------------------------------------------------

import math

import numpy

from yertime.measure import MeasureError


def supply(vdd):
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise MeasureError(f"supply is not a number: {vdd!r}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"supply must be a positive voltage, got {vdd}")
    return vdd


def curves(**named):
    arrays = {}
    for name, values in named.items():
        try:
            array = numpy.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise MeasureError(f"{name}: not an array of numbers") from None
        if array.ndim != 1 or array.size < 2:
            raise MeasureError(f"{name}: needs a list of at least two points")
        if not numpy.all(numpy.isfinite(array)):
            raise MeasureError(f"{name}: holds NaN or infinite values")
        arrays[name] = array
    lengths = {array.size for array in arrays.values()}
    if len(lengths) != 1:
        raise MeasureError(
            "curves differ in length: "
            + ", ".join(f"{name} {array.size}" for name, array in arrays.items()))
    return list(arrays.values())
