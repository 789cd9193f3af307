import math

import numpy as np
import pytest

from measure.loop import (agreement_pct, cycles_between, damping_from_overshoot, frequency_error_ppm, high_time,
                          implied_bandwidth_mhz, implied_peaking_db, mean_over_periods, overshoot_pct, percent_apart,
                          period_average, phase_error_per_period, place_reference, points_apart, ringing_fit,
                          ringing_mhz, settle_ns, spur_dbc)
from measure.waveform import MeasureError

FREF = 100e6


def edges_at(frequency, stop, beta=0.0, offset=FREF, start=0.3e-9):
    """Rising edges of a carrier phase-modulated by beta radians peak at offset."""
    times = np.arange(start, stop, 1 / frequency)
    # edge k sits where the phase reaches k cycles; first order is enough for small beta
    return times - beta * np.sin(2 * np.pi * offset * times) / (2 * np.pi * frequency)


def test_frequency_error_known_answer():
    ref = np.arange(0, 600e-9, 1 / FREF)
    osc = edges_at(1e9 * (1 + 50e-6), 600e-9)
    assert frequency_error_ppm(osc, ref, 10) == pytest.approx(50, abs=0.5)
    assert frequency_error_ppm(osc, ref, 10.25) == pytest.approx((1.00005 / 1.025 - 1) * 1e6, abs=0.5)


def test_frequency_error_sign():
    ref = np.arange(0, 600e-9, 1 / FREF)
    slow = edges_at(1e9 * (1 - 200e-6), 600e-9)
    assert frequency_error_ppm(slow, ref, 10) == pytest.approx(-200, abs=0.5)


def test_frequency_error_uses_last_periods():
    ref = np.arange(0, 600e-9, 1 / FREF)
    early = np.arange(0.3e-9, 300e-9, 1 / 1.1e9)
    late = np.arange(early[-1] + 1e-9, 600e-9, 1e-9)
    assert frequency_error_ppm(np.concatenate([early, late]), ref, 10) == pytest.approx(0, abs=1)


def test_frequency_error_needs_periods():
    with pytest.raises(MeasureError):
        frequency_error_ppm(np.arange(0, 50e-9, 1e-9), np.arange(0, 50e-9, 10e-9), 10)
    with pytest.raises(MeasureError):
        frequency_error_ppm([], np.arange(0, 600e-9, 10e-9), 10)


def test_spur_known_answer():
    beta = 0.01
    osc = edges_at(1e9, 400e-9, beta=beta)
    assert spur_dbc(osc, FREF) == pytest.approx(20 * math.log10(beta / 2), abs=0.3)


def test_spur_factor_of_two():
    small = spur_dbc(edges_at(1e9, 400e-9, beta=0.005), FREF)
    large = spur_dbc(edges_at(1e9, 400e-9, beta=0.01), FREF)
    assert large - small == pytest.approx(6.02, abs=0.2)


def test_spur_ignores_other_offsets_and_drift():
    osc = edges_at(1e9 * 1.0001, 400e-9, beta=0.02, offset=37e6)
    assert spur_dbc(osc, FREF) < -70


def test_spur_rejects_short_or_garbled():
    with pytest.raises(MeasureError):
        spur_dbc(np.arange(0, 15e-9, 1e-9), FREF)
    with pytest.raises(MeasureError):
        spur_dbc([3e-9, 2e-9, 1e-9, 4e-9, 5e-9, 6e-9, 7e-9, 8e-9], FREF)


def test_cycles_between():
    edges = np.arange(0, 10e-9, 1e-9)
    assert cycles_between(edges, 1.5e-9, 4.0e-9) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        cycles_between(edges, 0, 20e-9)


def test_phase_error_per_period_sign():
    ref = np.arange(0, 50e-9, 10e-9)
    late = phase_error_per_period(ref, ref + 2.5e-9)
    assert np.allclose(late[:, 1], 2.5e-9)
    early = phase_error_per_period(ref, ref + 7.5e-9)
    assert np.allclose(early[:, 1], 7.5e-9)


def second_order(zeta, natural_hz, step, times):
    """Lag of a second-order loop after a step at t = 0, settling at zero."""
    omega = 2 * np.pi * natural_hz
    damped = omega * np.sqrt(1 - zeta**2)
    phase = np.arccos(zeta)
    return step * np.exp(-zeta * omega * times) * np.sin(damped * times + phase) / np.sqrt(1 - zeta**2)


def test_overshoot_known_answer():
    times = np.arange(0, 1e-6, 0.05e-9)
    for zeta in (0.3, 0.4, 0.6):
        expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))
        lags = 2.5e-9 + second_order(zeta, 5e6, 1e-9, times)
        assert overshoot_pct(times, lags, 0.0, 2.5e-9) == pytest.approx(expected, abs=0.05)


def test_overshoot_factor_of_two_and_sign():
    times = np.arange(0, 1e-6, 0.05e-9)
    response = second_order(0.4, 5e6, 1e-9, times)
    single = overshoot_pct(times, 2.5e-9 + response, 0.0, 2.5e-9)
    # the same excursion on twice the step is half the share
    doubled = response.copy()
    doubled[0] = 2e-9
    assert overshoot_pct(times, 2.5e-9 + doubled, 0.0, 2.5e-9) == pytest.approx(single / 2, rel=1e-3)
    # an early start overshoots upwards by the same share
    assert overshoot_pct(times, 2.5e-9 - response, 0.0, 2.5e-9) == pytest.approx(single, rel=1e-6)
    # a monotonic approach does not overshoot, whatever its side
    decay = 1e-9 * np.exp(-times / 50e-9)
    assert overshoot_pct(times, 2.5e-9 + decay, 0.0, 2.5e-9) == 0.0
    assert overshoot_pct(times, 2.5e-9 - decay, 0.0, 2.5e-9) == 0.0
    # an inverted loop runs away from its settled value, which is no overshoot either
    away = 2.5e-9 + 1e-9 * (1 + times / 1e-6)
    assert overshoot_pct(times, away, 0.0, 2.5e-9) == 0.0


def test_overshoot_counts_only_after_closing():
    times = np.arange(0, 1e-6, 0.05e-9)
    lags = 2.5e-9 + second_order(0.4, 5e6, 1e-9, times - 100e-9)
    lags[times < 100e-9] = 0.0
    expected = 100 * np.exp(-np.pi * 0.4 / np.sqrt(1 - 0.4**2))
    assert overshoot_pct(times, lags, 100e-9, 2.5e-9) == pytest.approx(expected, abs=0.05)


def test_settle_known_answer():
    times = np.arange(0, 1e-6, 0.01e-9)
    decay = 2.5e-9 + 1e-9 * np.exp(-times / 40e-9)
    assert settle_ns(times, decay, 0.0, 2.5e-9, 0.05) == pytest.approx(40 * np.log(20), abs=0.02)
    slower = 2.5e-9 + 1e-9 * np.exp(-times / 80e-9)
    assert settle_ns(times, slower, 0.0, 2.5e-9, 0.05) == pytest.approx(80 * np.log(20), abs=0.02)
    assert settle_ns(times, decay, 0.0, 2.5e-9, 0.10) == pytest.approx(40 * np.log(10), abs=0.02)
    # measured from closing
    assert settle_ns(times + 35e-9, decay, 35e-9, 2.5e-9, 0.05) == pytest.approx(40 * np.log(20), abs=0.02)


def test_given_step():
    times = np.arange(0, 1e-6, 0.05e-9)
    response = second_order(0.4, 5e6, 1e-9, times)
    single = overshoot_pct(times, 2.5e-9 + response, 0.0, 2.5e-9)
    # a response that starts late is judged against the step it is given
    late = times >= 20e-9
    assert overshoot_pct(times[late], 2.5e-9 + response[late], 0.0, 2.5e-9, step=1e-9) == pytest.approx(single)
    assert overshoot_pct(times[late], 2.5e-9 + response[late], 0.0, 2.5e-9, step=2e-9) == pytest.approx(single / 2)
    assert overshoot_pct(times[late], 2.5e-9 - response[late], 0.0, 2.5e-9, step=-1e-9) == pytest.approx(single)
    decay = 2.5e-9 + 1e-9 * np.exp(-times / 40e-9)
    assert settle_ns(times[late], decay[late], 0.0, 2.5e-9, step=1e-9) == pytest.approx(40 * np.log(20), abs=0.1)
    # already inside the band at its first sample
    assert settle_ns(times[times >= 200e-9], decay[times >= 200e-9], 0.0, 2.5e-9, step=1e-9) == pytest.approx(200)
    with pytest.raises(MeasureError):
        overshoot_pct(times, decay, 0.0, 2.5e-9, step=0.0)
    with pytest.raises(MeasureError):
        settle_ns(times, decay, 0.0, 2.5e-9, step=np.nan)


def test_settle_underdamped_and_inverted():
    times = np.arange(0, 2e-6, 0.01e-9)
    response = second_order(0.4, 5e6, 1e-9, times)
    late = settle_ns(times, 2.5e-9 + response, 0.0, 2.5e-9)
    assert late == pytest.approx(settle_ns(times, 2.5e-9 - response, 0.0, 2.5e-9))
    # the envelope exp(-zeta omega t) / sqrt(1 - zeta^2) reaches 5 % a little later than the last exit
    envelope = np.log(20 / np.sqrt(1 - 0.4**2)) / (0.4 * 2 * np.pi * 5e6) * 1e9
    assert envelope - 60 < late <= envelope


def test_response_rejects_garbled_or_short():
    times = np.arange(0, 1e-6, 10e-9)
    lags = 2.5e-9 + 1e-9 * np.exp(-times / 40e-9)
    with pytest.raises(MeasureError):
        overshoot_pct(times[:3], lags[:3], 0.0, 2.5e-9)
    with pytest.raises(MeasureError):
        overshoot_pct(times[::-1], lags, 0.0, 2.5e-9)
    with pytest.raises(MeasureError):
        settle_ns(times, np.where(times > 500e-9, np.nan, lags), 0.0, 2.5e-9)
    with pytest.raises(MeasureError):
        overshoot_pct(times, lags[:-1], 0.0, 2.5e-9)
    with pytest.raises(MeasureError):
        overshoot_pct(times, lags, 2e-6, 2.5e-9)
    with pytest.raises(MeasureError):
        overshoot_pct(times, np.full(times.size, 2.5e-9), 0.0, 2.5e-9)
    # still outside the band at the end
    with pytest.raises(MeasureError):
        settle_ns(times, 2.5e-9 + 1e-9 * np.exp(-times / 400e-9), 0.0, 2.5e-9)


def test_period_average_removes_pattern():
    times = np.arange(0, 600e-9, 10e-9)
    pattern = np.tile([0.3e-9, -0.5e-9, 0.1e-9, 0.1e-9], times.size // 4)
    loop = 1e-9 * np.exp(-times / 200e-9)
    centres, averaged = period_average(times, 2.5e-9 + loop + pattern, 4)
    assert centres == pytest.approx(times[:-3] + 15e-9)
    expected = np.convolve(loop, np.ones(4) / 4, "valid") + 2.5e-9
    assert averaged == pytest.approx(expected, abs=1e-15)
    # a three-sample mean leaves the pattern in
    _, wrong = period_average(times, 2.5e-9 + loop + pattern, 3)
    assert np.max(np.abs(wrong - np.convolve(2.5e-9 + loop, np.ones(3) / 3, "valid"))) > 0.05e-9
    with pytest.raises(MeasureError):
        period_average(times[:3], loop[:3], 4)
    with pytest.raises(MeasureError):
        period_average(times, loop, 2.5)


def test_high_time():
    rises = np.arange(0.2e-9, 200e-9, 10e-9)
    assert high_time(rises, rises + 4.5e-9) == pytest.approx(4.5e-9)
    # a fall before the first rise belongs to no whole high phase
    falls = np.concatenate([[0.1e-9], rises + 5.5e-9])
    assert high_time(rises, falls) == pytest.approx(5.5e-9)
    # swapped edges give the low time
    assert high_time(rises + 4.5e-9, rises + 10e-9) == pytest.approx(5.5e-9)
    assert high_time(rises, rises + 4.5e-9, start=100e-9) == pytest.approx(4.5e-9)
    with pytest.raises(MeasureError):
        high_time(rises[:1], rises[:1] + 4e-9)
    with pytest.raises(MeasureError):
        high_time(rises[::-1], rises + 4e-9)


def test_mean_over_periods():
    edges = np.arange(3e-9, 200e-9, 10e-9)
    # uneven sampling, crowded in the second half of each period
    time = np.sort(np.concatenate([np.arange(0, 200e-9, 1e-9), np.arange(0, 200e-9, 10e-9) + 7.3e-9]))
    value = 2e-3 + 1e-3 * np.sin(2 * np.pi * 100e6 * (time - 3e-9))
    assert mean_over_periods(time, value, edges, 10) == pytest.approx(2e-3, rel=2e-3)
    ramp = time * 1e4
    start, stop = edges[-11], edges[-1]
    assert mean_over_periods(time, ramp, edges, 10) == pytest.approx((start + stop) / 2 * 1e4, rel=1e-9)
    assert mean_over_periods(time, 2 * ramp, edges, 10) == pytest.approx((start + stop) * 1e4, rel=1e-9)
    with pytest.raises(MeasureError):
        mean_over_periods(time, value, edges, 40)
    with pytest.raises(MeasureError):
        mean_over_periods(time, value[:-1], edges, 10)
    with pytest.raises(MeasureError):
        mean_over_periods(time[time < 100e-9], value[time < 100e-9], edges, 10)


def test_place_reference_known_answer():
    # tap at 42.0 ns, 2.5 ns lag plus a 1 ns step, corrector 0.4 ns late
    start = place_reference(42.0e-9, 3.5e-9, 0.4e-9, 10e-9, 0.5e-9)
    assert start == pytest.approx(8.1e-9, abs=1e-15)
    corrected = start + 0.4e-9 + 3 * 10e-9
    assert 42.0e-9 - corrected == pytest.approx(3.5e-9, abs=1e-15)


def test_place_reference_delay_sign_and_wrap():
    early = place_reference(42.0e-9, 2.5e-9, 0.0, 10e-9, 0.5e-9)
    late = place_reference(42.0e-9, 2.5e-9, 0.4e-9, 10e-9, 0.5e-9)
    assert early - late == pytest.approx(0.4e-9, abs=1e-15)
    wrapped = place_reference(40.7e-9, 0.0, 0.4e-9, 10e-9, 0.5e-9)
    assert wrapped == pytest.approx(10.3e-9, abs=1e-15)
    assert place_reference(40.7e-9, 0.0, 0.1e-9, 10e-9, 0.5e-9) == pytest.approx(0.6e-9, abs=1e-15)


def test_place_reference_rejects_bad_input():
    with pytest.raises(MeasureError):
        place_reference(42e-9, 2.5e-9, -0.4e-9, 10e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        place_reference(42e-9, 2.5e-9, 0.4e-9, 0.0, 0.5e-9)
    with pytest.raises(MeasureError):
        place_reference(float("nan"), 2.5e-9, 0.4e-9, 10e-9, 0.5e-9)


def damped(step, periods, pole, settled=2.5e-9):
    return settled + step * pole ** np.arange(periods)


def test_agreement_known_answer():
    loop = damped(1e-9, 40, 0.7)
    model = damped(1e-9, 40, 0.7) + 0.1e-9 * (np.arange(40) == 3)
    assert agreement_pct(model, 2.5e-9, loop, 2.5e-9, 40) == pytest.approx(10.0)


def test_agreement_ignores_static_offset_and_is_not_symmetric_in_step():
    loop = damped(1e-9, 40, 0.7)
    model = damped(1e-9, 40, 0.7, settled=2.6e-9)
    assert agreement_pct(model, 2.6e-9, loop, 2.5e-9, 40) == pytest.approx(0.0, abs=1e-9)
    # a model step twice the loop's differs by the whole step
    assert agreement_pct(damped(2e-9, 40, 0.7), 2.5e-9, loop, 2.5e-9, 40) == pytest.approx(100.0)
    # the step is the loop's, so the same pair the other way round reads half
    assert agreement_pct(loop, 2.5e-9, damped(2e-9, 40, 0.7), 2.5e-9, 40) == pytest.approx(50.0)


def test_agreement_sign_of_response():
    loop = damped(1e-9, 40, 0.7)
    assert agreement_pct(damped(-1e-9, 40, 0.7), 2.5e-9, loop, 2.5e-9, 40) == pytest.approx(200.0)


def test_agreement_needs_inputs():
    loop = damped(1e-9, 40, 0.7)
    with pytest.raises(MeasureError):
        agreement_pct(loop[:10], 2.5e-9, loop, 2.5e-9, 40)
    with pytest.raises(MeasureError):
        agreement_pct(np.where(np.arange(40) == 5, np.nan, loop), 2.5e-9, loop, 2.5e-9, 40)
    with pytest.raises(MeasureError):
        agreement_pct(loop, 2.5e-9, np.full(40, 2.5e-9), 2.5e-9, 40)


def test_agreement_with_a_given_step():
    loop = damped(1e-9, 40, 0.7)
    model = loop + 0.05e-9 * (np.arange(40) == 7)
    # the averaged responses start past the step, so the step is given
    assert agreement_pct(model[4:], 2.5e-9, loop[4:], 2.5e-9, 30, step=1e-9) == pytest.approx(5.0)
    assert agreement_pct(model[4:], 2.5e-9, loop[4:], 2.5e-9, 30, step=0.5e-9) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        agreement_pct(model, 2.5e-9, loop, 2.5e-9, 30, step=0.0)


def damped_step(overshoot, ringing_hz, periods=60, step=1e-9, settled=2.5e-9):
    """Lag per reference period of a second-order loop's phase-error response to a step."""
    decrement = -math.log(overshoot / 100)
    zeta = decrement / math.hypot(math.pi, decrement)
    omega = 2 * math.pi * ringing_hz
    sigma = zeta * omega / math.sqrt(1 - zeta * zeta)
    times = np.arange(periods) / FREF
    error = np.exp(-sigma * times) * (np.cos(omega * times) + sigma / omega * np.sin(omega * times))
    return times, settled + step * error


def test_damped_step_known_overshoot_and_ringing():
    times, lags = damped_step(21.4, 5.2e6)
    assert overshoot_pct(times, lags, 0, 2.5e-9) == pytest.approx(21.4, abs=0.6)
    assert ringing_mhz(times, lags, 0, 2.5e-9) == pytest.approx(5.2, rel=0.002)


@pytest.mark.parametrize("overshoot", [3, 10, 25])
@pytest.mark.parametrize("ringing_hz", [3e6, 4.5e6, 6e6])
def test_ringing_fit_known_answers(overshoot, ringing_hz):
    times, lags = damped_step(overshoot, ringing_hz)
    fit = ringing_fit(times, lags, 0, 2.5e-9)
    assert fit["frequency"] == pytest.approx(ringing_hz, rel=1e-3)
    decrement = -math.log(overshoot / 100)
    assert fit["decay"] == pytest.approx(decrement / math.pi, rel=1e-2)
    assert fit["settled"] == pytest.approx(0, abs=1e-3)


def slow_tail_and_ripple(times, lags, tail, ripple, settled=2.5e-9, step=1e-9):
    """A share tail of the step left on a 400 ns tail, and a 25 MHz ripple of ripple times the step."""
    error = (lags - settled) / step
    error = error * (1 - tail) + tail * np.exp(-times / 400e-9) + ripple * np.sin(2 * math.pi * 25e6 * times + 0.3)
    return settled + step * error


@pytest.mark.parametrize("overshoot", [3, 10, 25])
@pytest.mark.parametrize("tail, ripple", [(0.03, 0.0), (0.0, 0.02), (0.03, 0.02)])
def test_ringing_with_a_slow_tail_and_ripple(overshoot, tail, ripple):
    times, lags = damped_step(overshoot, 4.5e6)
    spoilt = slow_tail_and_ripple(times, lags, tail, ripple)
    assert ringing_mhz(times, spoilt, 0, 2.5e-9) == pytest.approx(4.5, rel=0.04)


def test_ringing_tells_a_factor_of_two():
    for overshoot in (3, 25):
        slow = ringing_mhz(*damped_step(overshoot, 3e6, periods=100), 0, 2.5e-9)
        fast = ringing_mhz(*damped_step(overshoot, 6e6, periods=100), 0, 2.5e-9)
        assert fast / slow == pytest.approx(2, rel=0.01)


def test_ringing_of_a_step_either_way():
    times, lags = damped_step(10, 4.5e6)
    mirrored = 5e-9 - lags
    assert ringing_mhz(times, mirrored, 0, 2.5e-9) == pytest.approx(4.5, rel=1e-3)
    # the settled value on the wrong side leaves a response that never passes it
    with pytest.raises(MeasureError):
        ringing_mhz(times, lags, 0, 2.4e-9 - 0.2e-9)


def test_ringing_needs_an_overshoot():
    times = np.arange(60) / FREF
    with pytest.raises(MeasureError):
        ringing_mhz(times, 2.5e-9 + 1e-9 * np.exp(-times / 30e-9), 0, 2.5e-9)
    # overdamped, crossing its settled value by a hair
    with pytest.raises(MeasureError):
        ringing_mhz(times, 2.5e-9 + 1e-9 * np.exp(-times / 30e-9) - 5e-12, 0, 2.5e-9)
    with pytest.raises(MeasureError):
        ringing_mhz(times, 2.5e-9 + 1e-9 * (2 * np.exp(-times / 30e-9) - np.exp(-times / 60e-9)), 0, 2.5e-9)


def test_ringing_refuses_a_growing_or_shapeless_response():
    times = np.arange(60) / FREF
    growing = 2.5e-9 + 1e-9 * np.exp(times / 200e-9) * np.cos(2 * math.pi * 4e6 * times)
    with pytest.raises(MeasureError):
        ringing_mhz(times, growing, 0, 2.5e-9)
    noise = 2.5e-9 + 1e-9 * np.random.default_rng(1).standard_normal(60)
    noise[0] = 3.5e-9
    with pytest.raises(MeasureError):
        ringing_mhz(times, noise, 0, 2.5e-9)


def test_ringing_needs_samples_in_its_window():
    times, lags = damped_step(10, 4.5e6)
    with pytest.raises(MeasureError):
        ringing_mhz(times, lags, 0, 2.5e-9, window=50e-9)


def test_ringing_garbled_input_fails():
    times, lags = damped_step(21.4, 5.2e6)
    lags[5] = np.nan
    with pytest.raises(MeasureError):
        ringing_mhz(times, lags, 0, 2.5e-9)
    with pytest.raises(MeasureError):
        ringing_mhz(times[:-1], lags, 0, 2.5e-9)
    with pytest.raises(MeasureError):
        ringing_mhz(times, lags, 0, math.nan)


def test_implied_peaking_known_answers():
    # zeta 0.462 for 19.5 %, and 0.34 for 32 %
    assert damping_from_overshoot(19.5) == pytest.approx(0.4614, abs=0.002)
    assert implied_peaking_db(19.5) == pytest.approx(1.73, abs=0.05)
    assert implied_peaking_db(32) == pytest.approx(3.9, abs=0.1)
    assert implied_peaking_db(2) == 0.0
    for bad in (0, 100, -5, math.nan):
        with pytest.raises(MeasureError):
            implied_peaking_db(bad)


def test_implied_bandwidth_known_answer():
    # zeta 1/sqrt(2) (4.32 %) puts the -3 dB point at the natural frequency
    zeta = 1 / math.sqrt(2)
    overshoot = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))
    assert implied_bandwidth_mhz(overshoot, 5.0 * math.sqrt(1 - zeta * zeta)) == pytest.approx(5.0, rel=1e-6)
    with pytest.raises(MeasureError):
        implied_bandwidth_mhz(20, 0)


def test_agreement_figures_both_orders():
    assert points_apart(12.0, 21.4) == pytest.approx(9.4)
    assert points_apart(21.4, 12.0) == pytest.approx(9.4)
    assert percent_apart(5.5, 5.0) == pytest.approx(10.0)
    assert percent_apart(5.0, 5.5) == pytest.approx(100 * 0.5 / 5.5)
    with pytest.raises(MeasureError):
        percent_apart(5.0, 0.0)
    with pytest.raises(MeasureError):
        points_apart(math.nan, 20.0)
