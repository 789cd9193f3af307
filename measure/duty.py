"""Duty cycle of a written clock waveform, per period and over a window."""

import numpy as np

from measure.waveform import MeasureError, crossings


def _edges(time, value, level):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return crossings(time, value, level, "rise"), crossings(time, value, level, "fall")


def period_duties(time, value, level, start=None, stop=None, period=None):
    """Start times and duty cycles of every whole period (rise to rise) in [start, stop].

    Each period must hold exactly one falling edge and, where period is given, last
    within 10% of it, so that a lost or extra pulse is refused.
    """
    rises, falls = _edges(time, value, level)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasureError(f"fewer than two rising edges between {start:.4g} s and {stop:.4g} s")

    duties = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period from {begin:.4g} s")
        if period is not None and abs(end - begin - period) > 0.1 * period:
            raise MeasureError(f"the period from {begin:.4g} s lasts {end - begin:.4g} s, not {period:.4g} s")
        duties.append((inside[0] - begin) / (end - begin))
    return rises[:-1], np.array(duties)


def duty_cycle(time, value, level, start, stop, min_periods=2, period=None):
    """Duty cycle over the whole periods in [start, stop]: high time over elapsed time."""
    starts, duties = period_duties(time, value, level, start, stop, period)
    if duties.size < min_periods:
        raise MeasureError(f"{duties.size} whole periods in the window, {min_periods} needed")
    rises, _ = _edges(time, value, level)
    rises = rises[(rises >= start) & (rises <= stop)]
    periods = np.diff(rises)
    return float(np.sum(duties * periods) / np.sum(periods))


def settle_time(starts, duties, final, tolerance):
    """Time of the first period after which every period's duty is within tolerance of final.

    Raises if the last period is still outside.
    """
    starts = np.asarray(starts, dtype=float)
    duties = np.asarray(duties, dtype=float)
    if starts.shape != duties.shape or starts.size == 0:
        raise MeasureError("starts and duties must be equal, non-empty arrays")
    outside = np.nonzero(np.abs(duties - final) > tolerance)[0]
    if outside.size == 0:
        return float(starts[0])
    if outside[-1] == duties.size - 1:
        raise MeasureError("the duty cycle has not settled by the last period")
    return float(starts[outside[-1] + 1])


def edge_delays(inputs, outputs, start, stop):
    """Delay from each input edge in [start, stop] to the first output edge after it."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    inputs = inputs[(inputs >= start) & (inputs <= stop)]
    if inputs.size == 0:
        raise MeasureError(f"no input edge between {start:.4g} s and {stop:.4g} s")
    index = np.searchsorted(outputs, inputs, side="right")
    if np.any(index >= outputs.size):
        raise MeasureError("an input edge has no output edge after it")
    return outputs[index] - inputs


def transition_times(time, value, vdd, start, stop):
    """Longest 20 to 80% rise and 80 to 20% fall time among the edges in [start, stop]."""
    if not vdd > 0:
        raise MeasureError(f"bad supply {vdd}")
    low, high = 0.2 * vdd, 0.8 * vdd
    found = []
    for first, second, edge in ((low, high, "rise"), (high, low, "fall")):
        delays = edge_delays(crossings(time, value, first, edge), crossings(time, value, second, edge),
                             start, stop)
        found.append(float(np.max(delays)))
    return tuple(found)
