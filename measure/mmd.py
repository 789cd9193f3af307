"""Divider periods in oscillator cycles, and the words they should have loaded."""

import numpy as np

from measure.waveform import MeasureError


def _ordered(name, times):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise MeasureError(f"{name} must be a list of instants")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{name} holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} are not in order")
    return times


def edge_indices(clock_rises, edges):
    """Index of the clock edge that launched each output edge.

    That is the latest clock rise before the output edge. Every output edge
    must trail its clock edge by about the same time; a spread of more than a
    quarter of the clock period means the record is garbled or the edges are
    too close to call.
    """
    clock_rises = _ordered("clock edges", clock_rises)
    edges = _ordered("output edges", edges)
    if clock_rises.size < 2 or edges.size == 0:
        raise MeasureError("too few edges to index")
    indices = np.searchsorted(clock_rises, edges) - 1
    if np.any(indices < 0) or np.any(edges > clock_rises[-1] + np.median(np.diff(clock_rises))):
        raise MeasureError("an output edge lies outside the clock record")
    lags = edges - clock_rises[indices]
    period = float(np.median(np.diff(clock_rises)))
    if np.ptp(lags) > period / 4:
        raise MeasureError(f"clock-to-output delay spreads by {np.ptp(lags) * 1e12:.0f} ps")
    return indices


def periods_in_cycles(clock_rises, rises):
    """Length of each output period, rising edge to rising edge, in clock cycles."""
    indices = edge_indices(clock_rises, rises)
    if indices.size < 2:
        raise MeasureError("a period needs two output edges")
    return np.diff(indices)


def high_cycles(clock_rises, rises, falls):
    """Clock cycles from each output rise to the fall that follows it.

    Only rises with a fall before the next rise count; a rise that is followed
    by another rise before any fall raises.
    """
    rise_index = edge_indices(clock_rises, rises)
    fall_index = edge_indices(clock_rises, falls)
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    counts = []
    for position, start in enumerate(rises):
        following = np.nonzero(falls > start)[0]
        if following.size == 0:
            break
        fall = following[0]
        if position + 1 < rises.size and falls[fall] > rises[position + 1]:
            raise MeasureError("two rising edges without a fall between them")
        counts.append(fall_index[fall] - rise_index[position])
    if not counts:
        raise MeasureError("no complete high phase")
    return np.array(counts)


def intended_words(starts, ref_rises, change_times, words):
    """The word each divider period should use.

    The modulator changes the word on the falling edge of ref, so each word
    is valid around one rising edge. A period belongs to the word that is
    valid at the ref rising edge nearest to its start.
    """
    starts = _ordered("period starts", starts)
    ref_rises = _ordered("ref edges", ref_rises)
    change_times = _ordered("word changes", change_times)
    if len(words) != change_times.size:
        raise MeasureError(f"{len(words)} words for {change_times.size} changes")
    if ref_rises.size < 2:
        raise MeasureError("too few ref edges")
    ref_period = float(np.median(np.diff(ref_rises)))
    intended = []
    for start in starts:
        nearest = ref_rises[np.argmin(np.abs(ref_rises - start))]
        if abs(nearest - start) > ref_period / 2:
            raise MeasureError("a period starts outside the ref record")
        position = np.searchsorted(change_times, nearest, side="right") - 1
        if position < 0:
            raise MeasureError("a period starts before the first word")
        intended.append(words[position])
    return np.array(intended)


def wrong_loads(periods, intended):
    """How many periods differ from the word they should have used."""
    periods = np.asarray(periods)
    intended = np.asarray(intended)
    if periods.size == 0 or periods.shape != intended.shape:
        raise MeasureError(f"{periods.size} periods against {intended.size} words")
    return int(np.count_nonzero(periods != intended))


def offsets(starts, ref_rises):
    """Time from the nearest ref rising edge to each period start."""
    starts = _ordered("period starts", starts)
    ref_rises = _ordered("ref edges", ref_rises)
    if ref_rises.size == 0:
        raise MeasureError("no ref edges")
    nearest = ref_rises[np.argmin(np.abs(ref_rises[None, :] - starts[:, None]), axis=1)]
    return starts - nearest


def retime_margins(clock_rises, load_indices, change_times):
    """Least setup and hold of the retiming edge against the word changes.

    The retiming edge is the clock edge just before each load edge. Setup is
    measured back to the last change before it, hold forward to the next one.
    """
    clock_rises = _ordered("clock edges", clock_rises)
    change_times = _ordered("word changes", change_times)
    load_indices = np.asarray(load_indices)
    if load_indices.size == 0 or np.any(load_indices < 1):
        raise MeasureError("no load edge with a clock edge before it")
    retime = clock_rises[load_indices - 1]
    before = np.searchsorted(change_times, retime, side="right") - 1
    if np.any(before < 0) or np.any(before + 1 >= change_times.size):
        raise MeasureError("a retiming edge lies outside the word changes")
    setup = retime - change_times[before]
    hold = change_times[before + 1] - retime
    return float(setup.min()), float(hold.min())
