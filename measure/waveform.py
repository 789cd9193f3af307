"""Reading ngspice wrdata files and finding threshold crossings."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform is missing, garbled or too short to measure."""


def load_wrdata(path, names):
    """Read a file written by 'wrdata' with wr_singlescale and wr_vecnames set.

    Returns a dict of numpy arrays keyed by the vector names in the header,
    and checks that every name asked for is present.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    if not header or not rows:
        raise MeasureError(f"{path} is empty")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has {data.shape[-1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")

    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    time = columns[header[0].lower()]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def merge_repeated_times(columns):
    """The columns without the rows that repeat the next row's time.

    After a breakpoint ngspice restarts with steps far below the precision
    that wrdata prints, so a file can hold several rows at one printed time.
    The last row of each such run is kept. Time that runs backwards raises.
    """
    if "time" not in columns:
        raise MeasureError("the waveform has no time column")
    time = np.asarray(columns["time"], dtype=float)
    if time.size < 2:
        raise MeasureError("the waveform has fewer than two rows")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError("time runs backwards")
    keep = np.append(step > 0, True)
    return {name: np.asarray(values)[keep] for name, values in columns.items()}


def crossings(time, value, level, edge):
    """Times at which value crosses level, interpolated linearly.

    edge is 'rise' or 'fall'.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")

    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def print_figure(name, number):
    """Print one figure for signoff, refusing a value that is not a number."""
    if number is None or not math.isfinite(number):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {number:.6g}")


def finite_array(values, least, what):
    """values as a one-dimensional float array of at least least finite numbers."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what}: not numbers") from error
    if values.ndim != 1 or values.size < least:
        raise MeasureError(f"{what}: {values.size} values, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: a value is not finite")
    return values
