"""Combiner weights, sampled-filter pole and hold-node droop."""

import math

import numpy as np

from measure.waveform import MeasureError, finite_array

KAISER_WEIGHTS = (0.274, 0.452, 0.274)


def combiner_weights(all_low, all_high, one_high, one_low):
    """Tap weights from settled levels at sum.

    one_high[k] is sum with detector k high and the others low, one_low[k] with
    detector k low and the others high. Each weight is the mean of the two
    shares, so the nfet and pfet driver resistances count equally.
    """
    one_high = finite_array(one_high, 1, "one-high levels")
    one_low = finite_array(one_low, 1, "one-low levels")
    if one_high.size != one_low.size:
        raise MeasureError("one-high and one-low levels differ in count")
    swing = float(all_high) - float(all_low)
    if not math.isfinite(swing) or swing <= 0:
        raise MeasureError(f"sum swings {swing} V from all low to all high")
    share_high = (one_high - all_low) / swing
    share_low = (all_high - one_low) / swing
    return (share_high + share_low) / 2


def weight_error_pct(weights, design=KAISER_WEIGHTS):
    """Largest |w/alpha - 1| over the taps, in percent."""
    weights = finite_array(weights, 1, "weights")
    design = finite_array(design, 1, "design weights")
    if weights.size != design.size:
        raise MeasureError(f"{weights.size} weights for {design.size} design values")
    if np.any(design <= 0):
        raise MeasureError("a design weight is not positive")
    return float(np.max(np.abs(weights / design - 1.0)) * 100.0)


def sample_at(time, value, instants):
    """value interpolated at each instant, which must lie inside the record."""
    time = finite_array(time, 2, "time")
    value = finite_array(value, 2, "value")
    instants = finite_array(instants, 1, "sampling instants")
    if time.size != value.size:
        raise MeasureError("time and value differ in length")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(instants, time, value)


def fit_pole(samples, least=6):
    """Per-period pole z of a first-order step response, and its final value.

    Each sample is regressed on the one before, y[n+1] = z y[n] + c, so neither
    the start nor the final value needs to be known. Returns (z, final).
    """
    samples = finite_array(samples, least, "pole samples")
    before, after = samples[:-1], samples[1:]
    spread = np.ptp(before)
    if spread <= 1e-6 * max(1.0, float(np.max(np.abs(samples)))):
        raise MeasureError("the step response does not move")
    z, c = np.polyfit(before, after, 1)
    if not 0.0 < z < 1.0:
        raise MeasureError(f"pole fit gives z = {z:.4g}, not a settling response")
    residual = after - (z * before + c)
    if np.sqrt(np.mean(residual**2)) > 0.05 * spread:
        raise MeasureError("the samples do not follow one pole")
    return float(z), float(c / (1.0 - z))


def pole_mhz(z, fref):
    """Continuous-time pole equivalent to a per-period pole z, in MHz."""
    if not 0.0 < z < 1.0:
        raise MeasureError(f"z = {z} is not a stable pole")
    return -math.log(z) * fref / (2.0 * math.pi) / 1e6


def droop_mv_per_us(time, value, start, stop, least=20):
    """Slope of a straight-line fit to value over [start, stop], in mV/us."""
    time = finite_array(time, 2, "time")
    value = finite_array(value, 2, "value")
    if time.size != value.size:
        raise MeasureError("time and value differ in length")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasureError("the fit window is not inside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < least:
        raise MeasureError(f"only {np.count_nonzero(inside)} points in the fit window")
    slope, _ = np.polyfit(time[inside] * 1e6, value[inside] * 1e3, 1)
    return float(slope)


def worst_abs(values):
    """The largest magnitude among values."""
    values = finite_array(values, 1, "values")
    return float(np.max(np.abs(values)))
