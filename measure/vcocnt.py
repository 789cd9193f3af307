"""Reading the oscillator-cycle counter's bus and the cycles it should have seen."""

import numpy as np

from measure.waveform import MeasureError


def level_at(time, value, at):
    """The value at one instant, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise MeasureError("time and value must be equal arrays of two or more points")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the waveform")
    return float(np.interp(at, time, value))


def bus_value(levels, vdd):
    """The unsigned word on a bus, most significant bit first.

    A bit between 20% and 80% of vdd is undecided and raises.
    """
    if len(levels) == 0:
        raise MeasureError("the bus has no bits")
    word = 0
    for position, level in enumerate(levels):
        if not np.isfinite(level):
            raise MeasureError(f"bit {position} from the top is not a number")
        if level >= 0.8 * vdd:
            bit = 1
        elif level <= 0.2 * vdd:
            bit = 0
        else:
            raise MeasureError(f"bit {position} from the top sits at {level:.3g} V, neither low nor high")
        word = 2 * word + bit
    return word


def cycles_in_window(rises, start, stop):
    """Rising clock edges at or after start and before stop.

    The edges must cover the window on both sides, so a clipped record fails.
    """
    rises = np.asarray(rises, dtype=float)
    if not stop > start:
        raise MeasureError("the window closes before it opens")
    if rises.size < 2 or rises[0] > start or rises[-1] < stop:
        raise MeasureError("the clock record does not cover the window")
    if np.any(np.diff(rises) <= 0):
        raise MeasureError("clock edges are not in order")
    return int(np.count_nonzero((rises >= start) & (rises < stop)))


def edge_distance(rises, instants):
    """Least distance from any of the instants to a rising clock edge."""
    rises = np.asarray(rises, dtype=float)
    if rises.size == 0 or len(instants) == 0:
        raise MeasureError("no edges to compare")
    return float(min(np.min(np.abs(rises - instant)) for instant in instants))
