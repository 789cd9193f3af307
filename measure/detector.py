"""Python twin of the loop model's sampled detector; the C++ model implements exactly these equations."""

import math
from dataclasses import dataclass

import numpy as np

from measure.mssf import KAISER_WEIGHTS, fit_pole
from measure.waveform import MeasureError

TAPS = 3
WEIGHT_SUM_TOLERANCE = 1e-6

# event order at one instant
DRIVE, PH1_RISE, PH1_FALL, PH2_RISE = range(4)


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise MeasureError(f"{name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return float(value)


@dataclass(frozen=True)
class Detector:
    vdd: float
    tau: float
    c0_share: float
    share_z: float
    xor_delay: float
    nonov_delay: float
    nonov_gap: float
    weights: tuple = KAISER_WEIGHTS

    def __post_init__(self):
        for name in ("vdd", "tau", "c0_share", "share_z", "xor_delay", "nonov_delay", "nonov_gap"):
            object.__setattr__(self, name, _number(name, getattr(self, name)))
        if self.vdd <= 0 or self.tau <= 0:
            raise MeasureError(f"vdd {self.vdd} and tau {self.tau} must be positive")
        if not 0 <= self.c0_share < 1 or not 0 <= self.share_z < 1:
            raise MeasureError(f"c0_share {self.c0_share} and share_z {self.share_z} must lie in [0, 1)")
        if self.nonov_delay < 0 or self.nonov_gap < 0:
            raise MeasureError("the non-overlap delay and gap cannot be negative")
        try:
            weights = tuple(_number("weight", weight) for weight in self.weights)
        except TypeError as error:
            raise MeasureError(f"weights {self.weights!r} are not a list") from error
        if len(weights) != TAPS or min(weights) <= 0:
            raise MeasureError(f"weights {weights} are not {TAPS} positive numbers")
        if abs(sum(weights) - 1) > WEIGHT_SUM_TOLERANCE:
            raise MeasureError(f"weights {weights} sum to {sum(weights)}, not 1")
        object.__setattr__(self, "weights", weights)


@dataclass
class State:
    v0: float
    v1: float
    vctrl: float
    held: float


def _edges(name, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numbers") from error
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: not a list of finite instants")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name}: instants are not in order")
    return values


def transitions(name, rises, falls):
    """Instants and levels after them of a clock given by its edges, and its level before the first.

    Rises and falls must alternate.
    """
    rises = _edges(f"{name} rises", rises)
    falls = _edges(f"{name} falls", falls)
    times = np.concatenate((rises, falls))
    levels = np.concatenate((np.ones(rises.size), np.zeros(falls.size)))
    if times.size == 0:
        raise MeasureError(f"{name} has no edges")
    order = np.argsort(times, kind="stable")
    times, levels = times[order], levels[order]
    if np.any(np.diff(times) <= 0) or np.any(levels[1:] == levels[:-1]):
        raise MeasureError(f"{name}: rises and falls do not alternate")
    return times, levels, 1.0 - levels[0]


def _level_at(changes, instants):
    times, levels, initial = changes
    index = np.searchsorted(times, instants, side="right") - 1
    return np.where(index < 0, initial, levels[np.maximum(index, 0)])


def drive(detector, ref, taps):
    """Instants at which u changes, u after each, and u before the first.

    ref and every tap are (rises, falls) pairs.
    """
    if len(taps) != TAPS:
        raise MeasureError(f"{len(taps)} taps, {TAPS} needed")
    signals = [transitions("ref", *ref)] + [transitions(f"tap{k}", *tap) for k, tap in enumerate(taps)]
    times = np.unique(np.concatenate([signal[0] for signal in signals]))

    def level(instants):
        reference = _level_at(signals[0], instants)
        total = np.zeros_like(instants, dtype=float)
        for weight, signal in zip(detector.weights, signals[1:]):
            total += weight * np.logical_xor(reference > 0.5, _level_at(signal, instants) > 0.5)
        return detector.vdd * total

    before = level(np.array([times[0] - 1.0]))[0]
    return times + detector.xor_delay, level(times), before


def phases(detector, ref):
    """Instants of ph1's rises and falls and ph2's rises, one of each for every ref high phase."""
    times, levels, _ = transitions("ref", *ref)
    rises = times[levels > 0.5]
    falls = times[levels < 0.5]
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    if count == 0:
        raise MeasureError("ref has no whole high phase")
    rises, falls = rises[:count], falls[:count]
    highs = falls - rises
    if np.any(highs <= detector.nonov_gap):
        raise MeasureError("ref is high for less than the non-overlap gap")
    lows = rises[1:] - falls[:-1]
    if np.any(lows <= detector.nonov_gap):
        raise MeasureError("ref is low for less than the non-overlap gap")
    shift = detector.nonov_delay
    return rises + shift + detector.nonov_gap, falls + shift, falls + shift + detector.nonov_gap


def _relax(value, target, duration, tau):
    if tau <= 0:
        return target
    return target + (value - target) * math.exp(-duration / tau)


def run(detector, state, ref, taps, start, stop, instants=(), preset_end=None, vmid=None):
    """Advance state from start to stop and return it with vctrl at each of instants.

    The drive is u = vdd * sum_k w_k XOR_k, with XOR_k(t) = ref(t - xor_delay) XOR
    tap_k(t - xor_delay). ph1 is high from each ref rise + nonov_delay + nonov_gap to the
    next ref fall + nonov_delay, and ph2 rises at that fall + nonov_delay + nonov_gap. While
    S1 is open v0 follows u through c0_share * tau. At ph1's rise C0 shares with C1,
    v = c0_share * v0 + (1 - c0_share) * v1, and v follows u through tau until ph1 falls and
    C1 holds it as V1. At ph2's rise vctrl <- share_z * vctrl + (1 - share_z) * V1 and
    v1 <- vctrl. Each segment is an exact exponential. While preset holds (up to
    preset_end) S1 stays open, C1 and C2 sit at vmid and the phases do nothing. ph1 must be
    low at start and at preset_end. Edges are mid-rail crossings in seconds.
    """
    start, stop = _number("start", start), _number("stop", stop)
    if not stop > start:
        raise MeasureError("the run must end after it starts")
    instants = _edges("sampling instants", instants) if len(instants) else np.zeros(0)
    if instants.size and (instants[0] < start or instants[-1] > stop):
        raise MeasureError("a sampling instant lies outside the run")
    state = State(*(_number(name, getattr(state, name)) for name in ("v0", "v1", "vctrl", "held")))

    drive_times, drive_levels, before = drive(detector, ref, taps)
    ph1_rises, ph1_falls, ph2_rises = phases(detector, ref)
    windows = [(start, "the start")]
    if preset_end is not None:
        preset_end = _number("preset end", preset_end)
        vmid = _number("vmid", vmid)
        windows.append((preset_end, "the preset's end"))
    for instant, what in windows:
        if np.any((ph1_rises < instant) & (ph1_falls > instant)):
            raise MeasureError(f"ph1 is high at {what}")

    events = [(time, DRIVE, level) for time, level in zip(drive_times, drive_levels)]
    events += [(time, PH1_RISE, 0.0) for time in ph1_rises]
    events += [(time, PH1_FALL, 0.0) for time in ph1_falls]
    events += [(time, PH2_RISE, 0.0) for time in ph2_rises]
    events = sorted(event for event in events if start < event[0] <= stop)
    if preset_end is not None and start < preset_end <= stop:
        events = [event for event in events if event[1] == DRIVE or event[0] > preset_end]
        events.append((preset_end, PH2_RISE + 1, 0.0))
        events.sort()

    index = np.searchsorted(drive_times, start, side="right") - 1
    level = before if index < 0 else drive_levels[index]
    closed = False
    now = start
    history = [(start, state.vctrl)]
    for time, kind, value in events:
        tau = detector.tau if closed else detector.c0_share * detector.tau
        state.v0 = _relax(state.v0, level, time - now, tau)
        now = time
        if kind == DRIVE:
            level = value
        elif kind == PH1_RISE:
            state.v0 = detector.c0_share * state.v0 + (1 - detector.c0_share) * state.v1
            closed = True
        elif kind == PH1_FALL:
            if not closed:
                raise MeasureError("ph1 fell while it was low")
            state.held = state.v0
            state.v1 = state.v0
            closed = False
        elif kind == PH2_RISE:
            state.vctrl = detector.share_z * state.vctrl + (1 - detector.share_z) * state.held
            state.v1 = state.vctrl
            history.append((time, state.vctrl))
        else:
            state.v1 = state.vctrl = state.held = vmid
            history.append((time, vmid))
    tau = detector.tau if closed else detector.c0_share * detector.tau
    state.v0 = _relax(state.v0, level, stop - now, tau)

    times = np.array([time for time, _ in history])
    values = np.array([value for _, value in history])
    picked = values[np.searchsorted(times, instants, side="right") - 1]
    return state, picked


def periodic_edges(period, phase, high, periods):
    """Rises and falls of a clock of the given period, high for high seconds from phase + n * period."""
    period, phase, high = _number("period", period), _number("phase", phase), _number("high time", high)
    if period <= 0 or not 0 < high < period:
        raise MeasureError(f"a high time of {high} s does not fit a period of {period} s")
    rises = phase + period * np.arange(-periods, periods + 1)
    return rises, rises + high


def period_map(detector, state, period, duty, taps):
    """State one reference period later, starting at a ref rise (t = 0).

    ref is high from 0 to duty * period; taps holds (phase, high time) for each tap, the same
    in every period.
    """
    duty = _number("duty", duty)
    if not 0 < duty < 1:
        raise MeasureError(f"duty {duty} is not a fraction")
    if len(taps) != TAPS:
        raise MeasureError(f"{len(taps)} taps, {TAPS} needed")
    ref = periodic_edges(period, 0.0, duty * period, 3)
    edges = [periodic_edges(period, phase, high, 4) for phase, high in taps]
    ended, _ = run(detector, state, ref, edges, 0.0, period)
    return ended


def settled_level(detector, period, duty, taps, periods=500, tolerance=1e-9):
    """vctrl once the period map has converged, from every node at vdd / 2."""
    middle = detector.vdd / 2
    state = State(middle, middle, middle, middle)
    for _ in range(periods):
        before = state.vctrl
        state = period_map(detector, state, period, duty, taps)
        if abs(state.vctrl - before) < tolerance:
            return state.vctrl
    raise MeasureError(f"vctrl still moves after {periods} periods")


def pole_stimulus(period, start, edge, lag, step, step_period, periods):
    """ref and the three taps as the mssf_pole bench drives them, as mid-rail edges.

    ref rises at start with edge-long ramps and is high for half a period. The taps are
    high for half a period from lag after ref, and lag grows by step from step_period on.
    """
    count = periods + 1
    rises = start + edge / 2 + period * np.arange(count)
    ref = (rises, rises + period / 2)
    shift = np.where(np.arange(count) >= step_period, step, 0.0)
    tap_rises = rises + lag + shift
    tap = (tap_rises, tap_rises + period / 2)
    return ref, [tap] * TAPS


def pole_run(detector, vmid, period, start, edge, lag, step, step_period, periods, preset_end, sample_offset):
    """vctrl at the pole bench's sampling instants, one each period, from a preset to vmid.

    preset_end is where the preset source starts to fall, as in the bench's deck.
    """
    ref, taps = pole_stimulus(period, start, edge, lag, step, step_period, periods)
    instants = start + period * np.arange(periods) + sample_offset
    state = State(vmid, vmid, vmid, vmid)
    _, samples = run(detector, state, ref, taps, 0.0, instants[-1], instants,
                     preset_end=preset_end + edge / 2, vmid=vmid)
    return samples


def pole_figures(samples, step_period, settled, fit, step):
    """Centre, K_PD (V/s) and per-period pole z from the pole bench's samples, as that bench reads them."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < step_period + fit or step_period < settled:
        raise MeasureError(f"{samples.size} samples are too few for the step at period {step_period}")
    step = _number("step", step)
    if step == 0:
        raise MeasureError("the step is zero")
    centre = float(np.mean(samples[step_period - settled:step_period]))
    z, final = fit_pole(samples[step_period:step_period + fit])
    return {"centre_v": centre, "kpd_v_per_s": (final - centre) / step, "pole_z": z}
