"""Threshold by charge bisection: the smallest charge that fires, to a given resolution."""
from . import MeasureError


def bisect(fires, low, high, resolution):
    """The threshold charge between low (must not fire) and high (must fire), to within resolution.

    fires(q) -> bool simulates one pulse of charge q. Returns the midpoint of the last bracket.
    """
    if not 0 < resolution and low < high:
        raise MeasureError("the bracket must rise and the resolution be positive")
    if fires(low):
        raise MeasureError(f"{low:g} fC already fires: the threshold is below the bracket")
    if not fires(high):
        raise MeasureError(f"{high:g} fC does not fire: the threshold is above the bracket")
    while high - low > resolution:
        middle = (low + high) / 2
        if fires(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2
