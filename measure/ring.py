"""Ring oscillator figures: frequency from edges, band cover and overlap."""

import math

import numpy as np

from measure.waveform import MeasureError, crossings


def frequency_from_edges(time, value, level, skip=2, least_periods=8):
    """Mean frequency over the rising edges of value at level.

    The first skip edges are dropped while the ring and its bias settle.
    """
    edges = crossings(time, value, level, "rise")[skip:]
    if edges.size < least_periods + 1:
        raise MeasureError(
            f"{edges.size} rising edges after the first {skip}, "
            f"{least_periods + 1} needed")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError("rising edges are not in time order")
    return (edges.size - 1) / (edges[-1] - edges[0])


def stepped_frequencies(time, value, level, starts, stop, skip=1, least_periods=4):
    """Mean frequency in each step of a stepped sweep, from the rising edges of value.

    starts holds the time at which each step was applied, in order, and stop
    the end of the last step. The first skip edges of every step are dropped,
    and skip may also hold one count for each step.
    """
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0:
        raise MeasureError("no steps")
    try:
        skips = np.broadcast_to(np.asarray(skip, dtype=int), starts.shape)
    except ValueError as error:
        raise MeasureError(f"{np.size(skip)} skip counts for {starts.size} steps") from error
    bounds = np.append(starts, float(stop))
    if not np.all(np.isfinite(bounds)) or np.any(np.diff(bounds) <= 0):
        raise MeasureError("step times must rise strictly")
    if np.asarray(time, dtype=float)[-1] < stop:
        raise MeasureError(f"the waveform ends before the last step ({stop:.4g} s)")
    edges = crossings(time, value, level, "rise")
    frequencies = []
    for index, (start, end) in enumerate(zip(bounds, bounds[1:])):
        inside = edges[(edges > start) & (edges <= end)][skips[index]:]
        if inside.size < least_periods + 1:
            raise MeasureError(
                f"step {index} ({start:.4g} to {end:.4g} s) has {inside.size} rising edges "
                f"after the first {skips[index]}, {least_periods + 1} needed")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return frequencies


def cycle_average(time, value, level, signal, skip=2):
    """Mean of value over the whole cycles of signal after the first skip edges."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = crossings(time, signal, level, "rise")[skip:]
    if edges.size < 2:
        raise MeasureError("fewer than two rising edges to average between")
    start, stop = edges[0], edges[-1]
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (stop - start)


def check_bands(bands):
    """Return bands as a list of (f_lo, f_hi) floats, refusing garbled ones.

    Every band must have finite positive edges and a frequency that rises
    from vlo to vhi.
    """
    checked = []
    for index, band in enumerate(bands):
        try:
            low, high = (float(band[0]), float(band[1]))
        except (TypeError, ValueError, IndexError) as error:
            raise MeasureError(f"band {index} is not a pair of numbers: {band!r}") from error
        if not (math.isfinite(low) and math.isfinite(high)) or low <= 0:
            raise MeasureError(f"band {index} has a bad edge: {band!r}")
        if high <= low:
            raise MeasureError(f"band {index} does not rise with vctrl: {band!r}")
        checked.append((low, high))
    if not checked:
        raise MeasureError("no bands")
    return checked


def cover(bands, inside):
    """Lowest and highest frequency of the connected cover that contains inside.

    Bands are merged wherever they touch or overlap. If no cover contains
    inside, the widest one is returned.
    """
    merged = []
    for low, high in sorted(check_bands(bands)):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= inside <= high:
            return low, high
    low, high = max(merged, key=lambda span: span[1] / span[0])
    return low, high


def least_overlap(bands, span_low, span_high):
    """Least overlap of neighbouring bands, as a share of the narrower width.

    Bands are put in order of their centre frequency, and only those that
    reach into [span_low, span_high] are compared. A gap gives a negative
    share. Returns a fraction, so 0.15 is 15 %.
    """
    chosen = [band for band in check_bands(bands) if band[1] >= span_low and band[0] <= span_high]
    if len(chosen) < 2:
        raise MeasureError(f"{len(chosen)} band(s) reach the span, two or more needed")
    chosen.sort(key=lambda band: band[0] + band[1])
    least = math.inf
    for (low_a, high_a), (low_b, high_b) in zip(chosen, chosen[1:]):
        narrower = min(high_a - low_a, high_b - low_b)
        least = min(least, (min(high_a, high_b) - max(low_a, low_b)) / narrower)
    return least


def nearest_band(bands, target):
    """Index of the band whose centre lies nearest target."""
    checked = check_bands(bands)
    return min(range(len(checked)), key=lambda index: abs(sum(checked[index]) / 2 - target))


def gain_per_volt(f_lo, f_hi, v_lo, v_hi):
    """K_VCO/f in 1/V between two control voltages, about the band centre."""
    if not v_hi > v_lo:
        raise MeasureError(f"control window is empty or reversed: {v_lo} to {v_hi}")
    low, high = check_bands([(f_lo, f_hi)])[0]
    return (high - low) / (v_hi - v_lo) / ((high + low) / 2)
