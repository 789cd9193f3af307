"""Reading the modulus word and its timing from co-simulation waveforms."""

import numpy as np

from measure.waveform import MeasureError, crossings


def words_at(columns, bits, times, vdd):
    """The word on the bit columns (most significant first) at each of times.

    A bit caught between 20% and 80% of vdd is taken as a sample in the
    middle of a transition, and raises.
    """
    missing = [name for name in bits if name.lower() not in columns]
    if missing or "time" not in columns:
        raise MeasureError(f"the waveform lacks {', '.join(missing or ['time'])}")
    times = np.asarray(times, dtype=float)
    time = columns["time"]
    if times.size == 0:
        raise MeasureError("no sampling times")
    if times.min() < time[0] or times.max() > time[-1]:
        raise MeasureError("a sampling time lies outside the waveform")

    words = np.zeros(times.size, dtype=int)
    for name in bits:
        level = np.interp(times, time, columns[name.lower()])
        if np.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
            raise MeasureError(f"{name} is between levels at a sampling time")
        words = 2 * words + (level >= 0.5 * vdd)
    return words


def bit_changes(columns, bits, vdd):
    """Sorted times at which any of the bit columns crosses vdd/2."""
    missing = [name for name in bits if name.lower() not in columns]
    if missing:
        raise MeasureError(f"the waveform lacks {', '.join(missing)}")
    edges = [crossings(columns["time"], columns[name.lower()], vdd / 2, edge)
             for name in bits for edge in ("rise", "fall")]
    return np.sort(np.concatenate(edges))


def change_delays(ref_falls, changes):
    """Delay of each change after the latest falling edge of ref before it."""
    ref_falls = np.sort(np.asarray(ref_falls, dtype=float))
    changes = np.asarray(changes, dtype=float)
    if ref_falls.size == 0:
        raise MeasureError("ref has no falling edge")
    index = np.searchsorted(ref_falls, changes, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("a bit changed before the first falling edge of ref")
    return changes - ref_falls[index]


def sequence_period(values, longest):
    """Smallest period p <= longest that the whole sequence repeats with.

    The sequence must hold at least two periods of the answer.
    """
    values = np.asarray(values)
    for period in range(1, longest + 1):
        if values.size < 2 * period:
            break
        if np.array_equal(values[period:], values[:-period]):
            return period
    raise MeasureError(f"no period up to {longest} in {values.size} values")
