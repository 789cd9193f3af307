"""Lock figures from the closed-loop run: frequency error, reference spur, phase response, power."""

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


def _check_response(times, lags, close, least=4):
    times = np.asarray(times, dtype=float)
    lags = np.asarray(lags, dtype=float)
    if times.ndim != 1 or times.shape != lags.shape:
        raise MeasureError("times and lags must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(lags))):
        raise MeasureError("the response holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("response times must increase")
    after = times >= close
    if np.count_nonzero(after) < least:
        raise MeasureError(f"{np.count_nonzero(after)} samples after closing, at least {least} needed")
    return times[after], lags[after]


def period_average(times, lags, period):
    """Running mean of the lag over period consecutive samples, stamped at the window's mean time.

    In fractional mode the centre tap carries the modulator's pattern, and a
    mean over its whole period leaves the loop's own response.
    """
    times = np.asarray(times, dtype=float)
    lags = np.asarray(lags, dtype=float)
    if period < 1 or int(period) != period:
        raise MeasureError(f"the averaging period must be a whole number of samples, not {period}")
    if times.shape != lags.shape or times.ndim != 1 or times.size < period:
        raise MeasureError(f"{times.size} samples cannot be averaged over {period}")
    kernel = np.ones(int(period)) / period
    return np.convolve(times, kernel, "valid"), np.convolve(lags, kernel, "valid")


def _step(lags, settled, step):
    if step is None:
        step = lags[0] - settled
    if step == 0 or not math.isfinite(step):
        raise MeasureError("the response has no step from its settled value")
    return step


def overshoot_pct(times, lags, close, settled, step=None):
    """Largest excursion of the lag past its settled value, as a percentage of the step.

    The step is the first sample at or after close less the settled value
    unless it is given, and only excursions on the far side of the settled
    value count.
    """
    times, lags = _check_response(times, lags, close)
    step = _step(lags, settled, step)
    past = (settled - lags) / step
    return float(max(past.max(), 0.0) * 100)


def settle_ns(times, lags, close, settled, band=0.05, step=None):
    """Time from close until the lag stays within band times the step of settled, in ns.

    The step is taken as in overshoot_pct. Raises if the last sample is still
    outside the band.
    """
    times, lags = _check_response(times, lags, close)
    step = _step(lags, settled, step)
    outside = np.nonzero(np.abs(lags - settled) > band * abs(step))[0]
    if outside.size and outside[-1] == lags.size - 1:
        raise MeasureError("the lag has not settled within the band by the last sample")
    if not outside.size:
        return float((times[0] - close) * 1e9)
    return float((times[outside[-1] + 1] - close) * 1e9)


def high_time(rise_edges, fall_edges, start=None):
    """Mean high time of a clock from each rising edge to the next falling edge, after start."""
    rises = _check_edges(rise_edges, 2, "rising")
    falls = _check_edges(fall_edges, 2, "falling")
    if start is not None:
        rises = rises[rises >= start]
    widths = []
    for edge in rises:
        later = falls[falls > edge]
        if later.size:
            widths.append(later[0] - edge)
    if len(widths) < 2:
        raise MeasureError("fewer than two whole high phases")
    return float(np.mean(widths))


def mean_over_periods(time, value, edges, periods):
    """Time average of value over the last whole periods between edges, by the trapezoid rule."""
    edges = _check_edges(edges, periods + 1, "reference")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    start, stop = edges[-periods - 1], edges[-1]
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the periods are not inside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(grid, time, value)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start))


def place_reference(tap_edge, lag, source_delay, period, earliest):
    """Start of the reference source's rising edge that puts tap_edge lag behind the corrected reference.

    source_delay runs from the source's edge to the corrected reference's, and
    the start returned is the first one at or after earliest.
    """
    values = (tap_edge, lag, source_delay, period, earliest)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("the reference placement needs finite times")
    if period <= 0:
        raise MeasureError(f"the reference period must be positive, not {period}")
    if source_delay < 0:
        raise MeasureError(f"the corrected reference cannot lead its source ({source_delay:.4g} s)")
    return earliest + (tap_edge - lag - source_delay - earliest) % period


def agreement_pct(model_lags, model_settled, loop_lags, loop_settled, periods, step=None):
    """Largest difference of two phase-error responses over periods, as a percentage of the step.

    Each response is a lag per reference period from the first period after
    closing, taken against its own settled lag, so a static offset between
    the two does not count. The step is the transistor loop's first phase
    error unless it is given, as it must be where the responses are averaged
    over the modulator's pattern and no longer start at the step.
    """
    responses = []
    for name, lags, settled in (("model", model_lags, model_settled), ("loop", loop_lags, loop_settled)):
        lags = np.asarray(lags, dtype=float)
        if lags.ndim != 1 or lags.size < periods:
            raise MeasureError(f"{name}: {lags.size} periods, {periods} needed")
        if not (np.all(np.isfinite(lags[:periods])) and math.isfinite(settled)):
            raise MeasureError(f"{name}: the response holds a value that is not finite")
        responses.append(lags[:periods] - settled)
    if periods < 2:
        raise MeasureError("the comparison needs two or more periods")
    if step is None:
        step = responses[1][0]
    if step == 0 or not math.isfinite(step):
        raise MeasureError("the loop's response has no step")
    return float(np.max(np.abs(responses[0] - responses[1])) / abs(step) * 100)


# The ringing is fitted over this span from the step, which holds a whole
# ringing period down to 3.3 MHz and stops well before the slow tail of a
# lightly ringing response can set the fit.
RINGING_WINDOW = 300e-9
RINGING_MISFIT = 0.05
RINGING_DECAYS = (0.02, 3.0)


def _damped_fit(elapsed, error, frequency, decay):
    """Least-squares settled value plus a damped cosine and sine at one frequency (Hz) and decay ratio."""
    omega = 2 * math.pi * frequency
    envelope = np.exp(-decay * omega * elapsed)
    basis = np.column_stack([np.ones_like(elapsed), envelope * np.cos(omega * elapsed),
                             envelope * np.sin(omega * elapsed)])
    terms, *_ = np.linalg.lstsq(basis, error, rcond=None)
    return float(np.sqrt(np.mean((basis @ terms - error) ** 2))), terms


def ringing_fit(times, lags, close, settled, window=RINGING_WINDOW):
    """Second-order fit to a step response over window from its first sample.

    The lag less settled, as a share of the first sample's step, is fitted as
    c + exp(-r w t) (a cos w t + b sin w t), with the settled value c free, by
    a grid over w and the decay ratio r = zeta / sqrt(1 - zeta^2) and a local
    search. Returns the damped frequency (Hz), r, the fitted settled value
    (share of the step) and the rms misfit (share of the step). Raises when
    the response does not overshoot, when the best fit lies at the edge of
    the frequencies or decays that the window and the sampling can tell, or
    when it misses by more than RINGING_MISFIT.
    """
    times, lags = _check_response(times, lags, close, least=8)
    if not math.isfinite(settled):
        raise MeasureError("the settled value is not finite")
    step = _step(lags, settled, None)
    if not np.any((settled - lags) / step > 0):
        raise MeasureError("the response never passes its settled value, so it has no ringing")
    inside = times - times[0] <= window
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"{np.count_nonzero(inside)} samples in the fit's window, at least 8 needed")
    elapsed = times[inside] - times[0]
    error = (lags[inside] - settled) / step

    # Half a ringing period must fit in the window, and four samples in a period.
    lowest = 1 / (2 * elapsed[-1])
    highest = 1 / (4 * np.median(np.diff(elapsed)))
    bounds = np.log([[lowest, highest], list(RINGING_DECAYS)])
    grid = [np.linspace(*bounds[0], 60), np.linspace(*bounds[1], 40)]
    misfit = {}

    def score(point):
        if point not in misfit:
            misfit[point] = _damped_fit(elapsed, error, math.exp(point[0]), math.exp(point[1]))[0]
        return misfit[point]

    best = min(((f, d) for f in grid[0] for d in grid[1]), key=score)
    spacing = np.array([grid[0][1] - grid[0][0], grid[1][1] - grid[1][0]])
    while spacing.max() > 1e-4:
        moves = [np.clip(np.array(best) + spacing * (i, j), bounds[:, 0], bounds[:, 1])
                 for i in (-1, 0, 1) for j in (-1, 0, 1)]
        better = min((tuple(move) for move in moves), key=score)
        if better == best:
            spacing /= 2
        best = better

    frequency, decay = math.exp(best[0]), math.exp(best[1])
    rms, terms = _damped_fit(elapsed, error, frequency, decay)
    for value, (low, high), what in ((best[0], bounds[0], "frequency"), (best[1], bounds[1], "decay")):
        if min(value - low, high - value) < 0.02:
            raise MeasureError(f"the second-order fit's {what} sits at the edge of its range, so no ringing is found")
    if rms > RINGING_MISFIT:
        raise MeasureError(f"no second-order response fits: {100 * rms:.1f} % rms of the step")
    return {"frequency": frequency, "decay": decay, "settled": float(terms[0]), "misfit": rms}


def ringing_mhz(times, lags, close, settled, window=RINGING_WINDOW):
    """Damped frequency of the second-order fit to a step response (ringing_fit), in MHz."""
    return float(ringing_fit(times, lags, close, settled, window)["frequency"] / 1e6)


def damping_from_overshoot(overshoot):
    """Damping factor of the second-order loop whose step overshoots by overshoot percent."""
    if not (math.isfinite(overshoot) and 0 < overshoot < 100):
        raise MeasureError(f"an overshoot of {overshoot} % implies no second-order damping")
    decrement = -math.log(overshoot / 100)
    return decrement / math.hypot(math.pi, decrement)


def implied_peaking_db(overshoot):
    """Closed-loop peaking of the second-order loop whose step overshoots by overshoot percent, in dB."""
    zeta = damping_from_overshoot(overshoot)
    if zeta >= 1 / math.sqrt(2):
        return 0.0
    return float(-20 * math.log10(2 * zeta * math.sqrt(1 - zeta * zeta)))


def implied_bandwidth_mhz(overshoot, ringing):
    """-3 dB bandwidth of the second-order loop with this overshoot (%) and ringing frequency (MHz)."""
    zeta = damping_from_overshoot(overshoot)
    if not (math.isfinite(ringing) and ringing > 0):
        raise MeasureError(f"a ringing frequency of {ringing} MHz implies no bandwidth")
    natural = ringing / math.sqrt(1 - zeta * zeta)
    square = zeta * zeta
    return float(natural * math.sqrt(1 - 2 * square + math.sqrt(2 - 4 * square + 4 * square * square)))


def points_apart(model, transistors):
    """|model - transistors|, for two figures in the same unit."""
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise MeasureError("a figure to compare is not finite")
    return float(abs(model - transistors))


def percent_apart(model, transistors):
    """|model - transistors| as a percentage of the transistors' figure."""
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0:
        raise MeasureError(f"cannot compare {model} against {transistors}")
    return float(abs(model - transistors) / transistors * 100)
