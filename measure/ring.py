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


def merged_covers(bands):
    """Connected covers of bands, merged wherever they touch or overlap, in order."""
    merged = []
    for low, high in sorted(check_bands(bands)):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [tuple(span) for span in merged]


def cover(bands, inside):
    """Lowest and highest frequency of the connected cover that contains inside.

    If no cover contains inside, the widest one is returned.
    """
    merged = merged_covers(bands)
    for low, high in merged:
        if low <= inside <= high:
            return low, high
    low, high = max(merged, key=lambda span: span[1] / span[0])
    return low, high


def cover_top(bands, target):
    """Top of the connected cover that holds target, else the highest top below it.

    Raises MeasureError when every band lies above target.
    """
    merged = merged_covers(bands)
    for low, high in merged:
        if low <= target <= high:
            return high
    tops = [high for _, high in merged if high < target]
    if not tops:
        raise MeasureError(f"every band lies above {target:.6g}")
    return max(tops)


def band_shift(reference, other):
    """Per range, the median ratio of other to reference in band centre and in band width.

    Both are dicts keyed by (range, cap) holding (f_lo, f_hi), with the same keys.
    The width is taken relative to the centre, so with one control window its ratio
    is the ratio of K_VCO/f. Returns {range: (centre_ratio, width_ratio)}.
    """
    if set(reference) != set(other):
        raise MeasureError("the two band tables do not hold the same codes")
    ratios = {}
    for key in sorted(reference):
        (low_a, high_a), (low_b, high_b) = check_bands([reference[key], other[key]])
        centre_a, centre_b = (low_a + high_a) / 2, (low_b + high_b) / 2
        ratios.setdefault(key[0], []).append(
            (centre_b / centre_a, ((high_b - low_b) / centre_b) / ((high_a - low_a) / centre_a)))
    return {range_code: tuple(float(np.median(column)) for column in zip(*pairs))
            for range_code, pairs in ratios.items()}


def swing_extremes(time, columns, start):
    """Highest and lowest value of any of columns after time start.

    Raises MeasureError when no sample lies after start or a column does not
    match the time axis.
    """
    time = np.asarray(time, dtype=float)
    after = time > start
    if not np.any(after):
        raise MeasureError(f"no sample after {start:.4g} s")
    highs, lows = [], []
    for column in columns:
        column = np.asarray(column, dtype=float)
        if column.shape != time.shape:
            raise MeasureError("a column does not match the time axis")
        highs.append(column[after].max())
        lows.append(column[after].min())
    if not highs:
        raise MeasureError("no columns")
    return max(highs), min(lows)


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


# band search of the sequencer

RANGE_PERIODS = 16
CAP_PERIODS = 64
CAP_MIDDLE = 128
LAST_CAP = 255
FRACTION_ONE = 1 << 16


def count_error(frequency, target_hz, reference_hz, periods):
    """The sequencer's count error, in 2^-16 oscillator cycles per reference period.

    The counter is taken to read the whole cycles inside the window, so a
    count is floor(f * periods / f_ref).
    """
    count = math.floor(frequency * periods / reference_hz)
    ratio = round(target_hz / reference_hz * FRACTION_ONE)
    return count * (FRACTION_ONE // periods) - ratio


def band_search(frequency_at, target_hz, reference_hz=100e6):
    """The range and cap code that the sequencer's search ends on.

    frequency_at(range, cap) gives the band's frequency at vmid. The range
    with the least count error at cap 128 wins, the earlier one on a tie.
    The cap code is then found bit by bit (a fast count keeps the bit), and
    the nearer of the two codes that bracket the target is taken, the fast
    one on a tie. A target outside the range raises MeasureError, where the
    sequencer sets calfail.
    """
    def error(range_code, cap_code, periods):
        value = frequency_at(range_code, cap_code)
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"no frequency for range {range_code}, cap {cap_code}: {value!r}")
        return count_error(value, target_hz, reference_hz, periods)

    range_errors = [abs(error(range_code, CAP_MIDDLE, RANGE_PERIODS)) for range_code in range(4)]
    best = min(range(4), key=lambda range_code: (range_errors[range_code], range_code))

    # successive approximation, a larger code is slower
    cap = CAP_MIDDLE
    fast = None
    slow = None
    for step in range(7, -1, -1):
        measured = error(best, cap, CAP_PERIODS)
        if measured > 0:
            fast = (cap, measured)
        else:
            slow = (cap, measured)
        if step:
            cap = (cap if measured > 0 else (fast[0] if fast else 0)) | 1 << (step - 1)
    if measured > 0:
        if cap == LAST_CAP:
            raise MeasureError(f"{target_hz / 1e9:.4f} GHz is below range {best} at its slowest code")
        if slow is None or slow[0] != cap + 1:
            slow = (cap + 1, error(best, cap + 1, CAP_PERIODS))
        fast = (cap, measured)
    elif fast is None:
        measured = error(best, 0, CAP_PERIODS)
        if measured < 0:
            raise MeasureError(f"{target_hz / 1e9:.4f} GHz is above range {best} at cap 0")
        fast = (0, measured)
    return best, (slow[0] if abs(slow[1]) < abs(fast[1]) else fast[0])


def range_overlap(table, span_low, span_high):
    """Least overlap of neighbouring cap codes inside one range, as a share of the narrower width.

    table maps (range, cap) to (f_lo, f_hi). A pair of codes counts when
    either band reaches into [span_low, span_high]. Returns the fraction and
    the (range, cap) of the faster code of the worst pair.
    """
    least, where = math.inf, None
    for (range_code, cap_code), band in sorted(table.items()):
        neighbour = table.get((range_code, cap_code + 1))
        if neighbour is None:
            continue
        (low_a, high_a), (low_b, high_b) = check_bands([band, neighbour])
        if max(high_a, high_b) < span_low or min(low_a, low_b) > span_high:
            continue
        share = (min(high_a, high_b) - max(low_a, low_b)) / min(high_a - low_a, high_b - low_b)
        if share < least:
            least, where = share, (range_code, cap_code)
    if where is None:
        raise MeasureError("no neighbouring codes reach the span")
    return least, where


def largest_deviation(values, reference):
    """Largest relative deviation of values from reference, as a fraction."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"values to compare are missing or not finite: {values!r}")
    if not (math.isfinite(reference) and reference > 0):
        raise MeasureError(f"reference must be positive: {reference!r}")
    return max(abs(value / reference - 1) for value in values)


def span_codes(guesses, span_low, span_high, margin):
    """First and last code whose estimated frequency lies within the span widened by margin.

    guesses holds one estimate for each cap code, falling with the code.
    Returns None when no code comes that close to the span.
    """
    near = [code for code, frequency in enumerate(guesses)
            if span_low / (1 + margin) <= frequency <= span_high * (1 + margin)]
    if not near:
        return None
    return near[0], near[-1]


def span_extensions(table, range_code, first, last, span_low, span_high, guard, last_code=LAST_CAP):
    """Which ends of a swept run of codes still lie too close to the span.

    table maps (range, cap) to (f_lo, f_hi) and holds the codes first to last
    of range_code. An end is clear when it is the range's end code or when
    its band lies outside the span by more than guard (a fraction), so that
    no band beyond it can reach in. Returns a set of "faster" and "slower".
    """
    try:
        fastest = check_bands([table[range_code, first]])[0]
        slowest = check_bands([table[range_code, last]])[0]
    except KeyError as error:
        raise MeasureError(f"range {range_code} has no band for code {error}") from error
    needed = set()
    if first > 0 and fastest[0] <= span_high * (1 + guard):
        needed.add("faster")
    if last < last_code and slowest[1] >= span_low / (1 + guard):
        needed.add("slower")
    return needed
