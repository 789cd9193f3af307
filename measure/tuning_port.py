"""The ring's frequency response to a small vctrl step, fitted as a delay and one pole."""

import math

import numpy as np

from measure.waveform import MeasureError, crossings, load_wrdata

# fit grids: delay in s, time constant on a log scale
DELAY_STEP = 50e-12
TAU_RANGE = (20e-12, 200e-9)
TAU_POINTS = 121
REFINE = 3
# Cycles before the step anchor the response at zero.
LEAD_CYCLES = 3
# largest rms misfit and largest response before the step, as shares of the gain
MISFIT_LIMIT = 0.08
PRESTEP_LIMIT = 0.05
# response kept from before the step by the two-pole fit
TWO_POLE_LEAD_S = 3e-9


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 * LEAD_CYCLES + 8:
        raise MeasureError(f"{what}: {edges.size} edges are too few for a step response")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what}: edge times must be finite and increasing")
    return edges


def relative_curve(voltages, frequencies, reference_hz, slack=2e-4):
    """Frequencies over reference_hz, held from falling by more than slack between neighbours.

    Past the pair's knee the curve is flat, where a run's own scatter can
    step it down by a few ppm. Such a step is taken as flat, a larger one raises.
    """
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.ndim != 1 or voltages.shape != frequencies.shape or voltages.size < 3:
        raise MeasureError("the curve needs three or more (vctrl, frequency) points")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies)) and math.isfinite(reference_hz)):
        raise MeasureError("the curve holds a value that is not finite")
    if np.any(np.diff(voltages) <= 0):
        raise MeasureError("the curve's control voltages must rise")
    if not (reference_hz > 0 and np.all(frequencies > 0)):
        raise MeasureError("the curve's frequencies must be positive")
    relative = frequencies / reference_hz
    if np.any(np.diff(relative) < -slack):
        raise MeasureError(f"the frequency falls as vctrl rises: {np.round(relative, 5).tolist()}")
    if relative[-1] <= relative[0]:
        raise MeasureError("the frequency does not rise over the curve")
    return np.maximum.accumulate(relative)


def read_edges(path, level, name="v(vco)"):
    """Rising edges of one wrdata column at level."""
    columns = load_wrdata(path, ["time", name])
    return crossings(columns["time"], columns[name], level, "rise")


def cycle_frequencies(edges):
    """Start, end and mean frequency of every whole cycle between rising edges."""
    edges = _edges(edges, "ring")
    return edges[:-1], edges[1:], 1 / np.diff(edges)


def step_deviation(up_edges, down_edges, step_time):
    """Half the difference of the cycle frequencies of an up and a down step, on the up run's cycles.

    Both runs are identical until the step, so the difference removes the
    ring's own drift after its start and the even part of its tuning curve.
    Returns the cycles' starts, ends and the deviation in Hz.
    """
    starts, stops, up = cycle_frequencies(up_edges)
    down_starts, down_stops, down = cycle_frequencies(down_edges)
    if not (starts[0] < step_time < stops[-1] and down_starts[0] < step_time < down_stops[-1]):
        raise MeasureError("the step does not fall inside both runs")
    end = min(stops[-1], down_stops[-1])
    keep = stops <= end
    middle = (starts + stops) / 2
    other = np.interp(middle[keep], (down_starts + down_stops) / 2, down)
    return starts[keep], stops[keep], (up[keep] - other) / 2


def _integral(t, delay, tau):
    """Integral of a unit first-order step that starts after delay, from 0 to t."""
    s = np.clip(t - delay, 0, None)
    return s - tau * -np.expm1(-s / tau)


def _solve(starts, stops, values, delays, taus):
    """Least-squares gain and misfit for every delay and time constant on the grids."""
    width = stops - starts
    d = delays[:, None, None]
    tau = taus[None, :, None]
    shapes = (_integral(stops[None, None, :], d, tau) - _integral(starts[None, None, :], d, tau)) / width
    norm = np.sum(shapes * shapes, axis=2)
    gains = np.sum(shapes * values, axis=2) / np.where(norm > 0, norm, np.inf)
    misfit = np.sum((values - gains[..., None] * shapes) ** 2, axis=2)
    return gains, misfit


def fit_delay_pole(starts, stops, values, step_time):
    """Gain, delay and time constant of A (1 - exp(-(t - step - delay) / tau)) after the step.

    Each value is the response averaged over the interval from its start to
    its stop, and the model is averaged the same way, so a cycle-by-cycle
    frequency needs no correction for the cycle it spans. Raises unless the
    fit explains the response.
    """
    starts = np.asarray(starts, dtype=float) - step_time
    stops = np.asarray(stops, dtype=float) - step_time
    values = np.asarray(values, dtype=float)
    if not (starts.shape == stops.shape == values.shape) or starts.ndim != 1:
        raise MeasureError("starts, stops and values must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(stops)) and np.all(np.isfinite(values))):
        raise MeasureError("the response holds a value that is not finite")
    if np.any(stops <= starts) or np.any(np.diff(starts) <= 0):
        raise MeasureError("the response's intervals must be ordered and of positive width")
    before = np.nonzero(stops <= 0)[0]
    if before.size < LEAD_CYCLES:
        raise MeasureError(f"{before.size} cycles before the step, {LEAD_CYCLES} needed")
    first = before[-LEAD_CYCLES]
    starts, stops, values = starts[first:], stops[first:], values[first:]
    span = stops[-1]
    if np.count_nonzero(starts >= 0) < 8:
        raise MeasureError("fewer than eight cycles after the step")

    delays = np.arange(0, span / 2, DELAY_STEP)
    taus = np.geomspace(*TAU_RANGE, TAU_POINTS)
    for _ in range(REFINE):
        gains, misfit = _solve(starts, stops, values, delays, taus)
        i, j = np.unravel_index(np.argmin(misfit), misfit.shape)
        delay, tau, gain = delays[i], taus[j], gains[i, j]
        delay_step = delays[1] - delays[0] if delays.size > 1 else DELAY_STEP
        ratio = taus[1] / taus[0]
        delays = np.clip(np.linspace(delay - delay_step, delay + delay_step, 41), 0, None)
        delays = np.unique(delays)
        taus = np.geomspace(tau / ratio, tau * ratio, 41)
    gains, misfit = _solve(starts, stops, values, delays, taus)
    i, j = np.unravel_index(np.argmin(misfit), misfit.shape)
    delay, tau, gain = float(delays[i]), float(taus[j]), float(gains[i, j])

    if not gain > 0:
        raise MeasureError(f"the frequency moves against the control step (gain {gain:.4g} Hz)")
    rms = math.sqrt(misfit[i, j] / values.size)
    if rms > MISFIT_LIMIT * gain:
        raise MeasureError(f"a delay and one pole leave {100 * rms / gain:.1f} % of the step unexplained")
    if tau >= TAU_RANGE[1] * 0.99 or tau > span / 2:
        raise MeasureError(f"the response has not settled inside the run (tau {tau * 1e9:.3g} ns)")
    early = np.abs(values[stops <= 0])
    if early.size and early.max() > PRESTEP_LIMIT * gain:
        raise MeasureError("the runs differ before the step")
    return {"gain": gain, "delay_s": delay, "tau_s": tau, "pole_hz": 1 / (2 * math.pi * tau),
            "misfit": rms / gain}


def fit_two_poles(starts, stops, values, step_time, longest_delay=1e-9, longest_fast=4e-9):
    """Delay, two time constants and their shares of A (1 - exp(-(t - step - delay) / tau)) sums.

    Each value is the ring's frequency deviation averaged over one cycle from
    its start to its stop, and the model is averaged the same way. The delay
    is searched up to longest_delay and the fast time constant up to
    longest_fast, the slow one from twice the fast one to half the run, and
    the slow part may carry at most half of the step. Returns
    the delay, the fast and slow time constants, the slow part's share of the
    gain and the rms misfit as a share of the gain. Raises unless both parts
    move the frequency the way of the step.
    """
    starts = np.asarray(starts, dtype=float) - step_time
    stops = np.asarray(stops, dtype=float) - step_time
    values = np.asarray(values, dtype=float)
    keep = stops > -TWO_POLE_LEAD_S
    starts, stops, values = starts[keep], stops[keep], values[keep]
    if np.count_nonzero(starts >= 0) < 8 or not np.all(np.isfinite(values)):
        raise MeasureError("the port's response is too short or not finite for two poles")
    span = stops[-1]
    width = stops - starts

    def shapes(delays, taus):
        d, tau = delays[:, None, None], taus[None, :, None]
        return (_integral(stops, d, tau) - _integral(starts, d, tau)) / width

    delays = np.linspace(0, longest_delay, 41)
    fast_taus = np.geomspace(20e-12, longest_fast, 48)
    slow_taus = np.geomspace(2e-9, span / 2, 40)
    fast, slow = shapes(delays, fast_taus), shapes(delays, slow_taus)
    # normal equations of the two shares at every delay and pair of time constants
    ff = np.sum(fast * fast, axis=2)[:, :, None]
    ss = np.sum(slow * slow, axis=2)[:, None, :]
    fs = np.einsum("dfn,dsn->dfs", fast, slow)
    fv = np.sum(fast * values, axis=2)[:, :, None]
    sv = np.sum(slow * values, axis=2)[:, None, :]
    det = ff * ss - fs * fs
    det = np.where(np.abs(det) > 0, det, np.nan)
    a = (fv * ss - sv * fs) / det
    b = (sv * ff - fv * fs) / det
    misfit = (np.sum(values * values) - 2 * (a * fv + b * sv) + a * a * ff + 2 * a * b * fs + b * b * ss)
    # the slow part is the smaller one, so a port of one slow pole is not split
    misfit = np.where((a > 0) & (b >= 0) & (b <= a) & (slow_taus[None, None, :] > 2 * fast_taus[None, :, None]),
                      misfit, np.inf)
    if not np.any(np.isfinite(misfit)):
        raise MeasureError("no pair of poles moves the frequency the way of the step")
    i, j, k = np.unravel_index(np.nanargmin(misfit), misfit.shape)
    gain = a[i, j, k] + b[i, j, k]
    return {"delay_s": float(delays[i]), "tau_s": float(fast_taus[j]), "slow_tau_s": float(slow_taus[k]),
            "slow_share": float(b[i, j, k] / gain), "gain": float(gain),
            "misfit": float(math.sqrt(max(misfit[i, j, k], 0) / values.size) / gain)}
