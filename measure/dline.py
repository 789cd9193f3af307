"""Tap delays of the delay line in vco cycles, and the skew between taps."""

import math

import numpy as np

from measure.waveform import MeasureError, crossings


def tap_edges(time, value, level, start):
    """Rising and falling crossings of level after start, as two arrays."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    return rises[rises > start], falls[falls > start]


def cycle_delays(early, late, period):
    """Delay of each edge of late behind the same edge of early, in periods.

    Edges are paired in order, so both lists must hold the same edges.
    """
    early = np.asarray(early, dtype=float)
    late = np.asarray(late, dtype=float)
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError(f"period must be a positive number, not {period!r}")
    if early.ndim != 1 or late.ndim != 1 or early.size == 0 or early.size != late.size:
        raise MeasureError(f"cannot pair {early.size} edges with {late.size}")
    if not (np.all(np.isfinite(early)) and np.all(np.isfinite(late))):
        raise MeasureError("an edge time is not finite")
    return (late - early) / period


def judge_delay(early, late, period, cycles, tolerance=0.5):
    """Check that late follows early by cycles periods on every edge.

    Returns (wrong, skew): wrong is True when an edge is missing or extra,
    or when any delay is tolerance or more away from cycles. skew is the
    worst |delay - cycles * period| in seconds, or None when wrong.
    """
    if len(early) == 0 or len(early) != len(late):
        return True, None
    delays = cycle_delays(early, late, period)
    error = np.abs(delays - cycles)
    if np.any(error >= tolerance):
        return True, None
    return False, float(np.max(error)) * period


def worst(values):
    """Largest of a list of non-negative figures; an empty list fails."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    if not all(value is not None and math.isfinite(value) for value in values):
        raise MeasureError("a value to compare is missing or not finite")
    return max(values)


def clock_to_edge(clock_edges, edges):
    """Delay of each edge after the latest clock edge before it."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if clock_edges.size == 0 or edges.size == 0:
        raise MeasureError("no clock edges or no edges to time")
    if not (np.all(np.isfinite(clock_edges)) and np.all(np.isfinite(edges))):
        raise MeasureError("an edge time is not finite")
    if np.any(np.diff(clock_edges) <= 0):
        raise MeasureError("clock edges are not in order")
    index = np.searchsorted(clock_edges, edges, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("an edge comes before the first clock edge")
    return edges - clock_edges[index]
