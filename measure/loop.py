"""Lock figures from the closed-loop run: frequency error, reference spur, phase error."""

import math

import numpy as np

from measure.waveform import MeasureError


def _check_edges(edges, least, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasureError(f"{what}: {edges.size} edges, at least {least} needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what}: edge times must be finite and increasing")
    return edges


def cycles_between(edges, start, stop):
    """Oscillator cycles elapsed from start to stop, interpolated between edges."""
    edges = _check_edges(edges, 2, "oscillator")
    if start < edges[0] or stop > edges[-1]:
        raise MeasureError("the window is not inside the oscillator's edges")
    index = np.arange(edges.size, dtype=float)
    return float(np.interp(stop, edges, index) - np.interp(start, edges, index))


def frequency_error_ppm(osc_edges, ref_edges, ratio, periods=20):
    """Output frequency against ratio times the reference, over the last whole reference periods.

    Returns the signed error in ppm.
    """
    ref_edges = _check_edges(ref_edges, periods + 1, "reference")
    start, stop = ref_edges[-periods - 1], ref_edges[-1]
    osc_edges = _check_edges(osc_edges, 2, "oscillator")
    if osc_edges[-1] < stop:
        stop_index = np.searchsorted(ref_edges, osc_edges[-1], side="right") - 1
        start_index = stop_index - periods
        if start_index < 0:
            raise MeasureError("the oscillator stops before the last reference periods")
        start, stop = ref_edges[start_index], ref_edges[stop_index]
    cycles = cycles_between(osc_edges, start, stop)
    return (cycles / (ratio * periods) - 1.0) * 1e6


def spur_dbc(osc_edges, offset_hz, start=None):
    """Level of the phase-modulation line at offset_hz from the carrier, in dBc.

    The time-interval error of the oscillator's edges is fitted to a line (removing the
    mean frequency), then its component at offset_hz gives the peak phase deviation
    beta, and a narrow-band line sits at 20 log10(beta/2) below the carrier.
    """
    edges = _check_edges(osc_edges, 8, "oscillator")
    if start is not None:
        edges = edges[edges >= start]
    span = edges[-1] - edges[0]
    if span * offset_hz < 2:
        raise MeasureError("fewer than two periods of the offset frequency in the window")

    whole = math.floor(span * offset_hz) / offset_hz
    edges = edges[edges <= edges[0] + whole]
    index = np.arange(edges.size, dtype=float)
    slope, intercept = np.polyfit(index, edges, 1)
    error = edges - (slope * index + intercept)
    carrier = 1.0 / slope

    phase = np.exp(-2j * np.pi * offset_hz * edges)
    amplitude = 2.0 * abs(np.mean(error * phase))
    beta = 2.0 * np.pi * carrier * amplitude
    if beta <= 0:
        return -300.0
    return 20.0 * math.log10(beta / 2.0)


def phase_error_per_period(ref_edges, tap_edges):
    """Delay from each reference rising edge to the next tap rising edge."""
    ref_edges = _check_edges(ref_edges, 2, "reference")
    tap_edges = _check_edges(tap_edges, 2, "tap")
    result = []
    for edge in ref_edges:
        later = tap_edges[tap_edges >= edge]
        if later.size:
            result.append((edge, later[0] - edge))
    if not result:
        raise MeasureError("no tap edge follows a reference edge")
    return np.array(result)
