import math

import numpy as np
import pytest

from measure.mssf import (
    KAISER_WEIGHTS,
    combiner_weights,
    droop_mv_per_us,
    fit_pole,
    pole_mhz,
    sample_at,
    weight_error_pct,
    worst_abs,
)
from measure.waveform import MeasureError

FREF = 100e6


def step_response(z, start, final, periods=15):
    n = np.arange(periods)
    return final + (start - final) * z**n


# pole fit
def test_pole_equal_capacitors_known_answer():
    # C1 = C2 fully settled shares half the error each period
    z, final = fit_pole(step_response(0.5, 0.44, 0.47))
    assert z == pytest.approx(0.5, abs=1e-6)
    assert final == pytest.approx(0.47, abs=1e-6)
    assert pole_mhz(z, FREF) == pytest.approx(11.03, abs=0.01)


def test_pole_catches_factor_of_two():
    slow, _ = fit_pole(step_response(0.75, 0.44, 0.47))
    assert pole_mhz(slow, FREF) == pytest.approx(4.58, abs=0.01)
    assert pole_mhz(0.5, FREF) / pole_mhz(0.75, FREF) == pytest.approx(2.41, abs=0.01)


def test_pole_falling_step_same_z():
    z, final = fit_pole(step_response(0.6, 0.47, 0.44))
    assert z == pytest.approx(0.6, abs=1e-6)
    assert final == pytest.approx(0.44, abs=1e-6)


def test_pole_offset_does_not_move_z():
    z, _ = fit_pole(step_response(0.6, 0.44, 0.47) + 0.3)
    assert z == pytest.approx(0.6, abs=1e-6)


def test_pole_rejects_growing_response():
    with pytest.raises(MeasureError):
        fit_pole(0.44 + 0.001 * 1.3 ** np.arange(15))


def test_pole_rejects_alternating_response():
    with pytest.raises(MeasureError):
        fit_pole(step_response(-0.5, 0.44, 0.47))


def test_pole_rejects_flat_record():
    with pytest.raises(MeasureError):
        fit_pole(np.full(15, 0.45))


def test_pole_rejects_short_record():
    with pytest.raises(MeasureError):
        fit_pole(step_response(0.5, 0.44, 0.47, periods=3))


def test_pole_rejects_garbled_samples():
    samples = step_response(0.5, 0.44, 0.47)
    samples[4] = math.nan
    with pytest.raises(MeasureError):
        fit_pole(samples)
    with pytest.raises(MeasureError):
        fit_pole(["0.44", "x", "0.46", "0.47", "0.47", "0.47"])


def test_pole_rejects_noise():
    rng = np.random.default_rng(3)
    with pytest.raises(MeasureError):
        fit_pole(0.45 + 0.01 * rng.standard_normal(15))


def test_pole_mhz_rejects_unstable():
    with pytest.raises(MeasureError):
        pole_mhz(1.2, FREF)


# sampling
def test_sample_at_interpolates():
    time = np.linspace(0, 10e-9, 11)
    assert sample_at(time, 2 * time / 1e-9, [2.5e-9])[0] == pytest.approx(5.0)


def test_sample_at_rejects_outside():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        sample_at(time, time, [11e-9])


# droop
def ramp(slope_mv_per_us, stop=5e-6, points=501):
    time = np.linspace(0, stop, points)
    return time, 0.45 + slope_mv_per_us * 1e-3 * time / 1e-6


def test_droop_known_slope():
    time, value = ramp(-2.0)
    assert droop_mv_per_us(time, value, 2e-6, 5e-6) == pytest.approx(-2.0, rel=1e-6)


def test_droop_fits_only_the_window():
    time, value = ramp(3.0)
    value[time < 1e-6] = 0.9
    assert droop_mv_per_us(time, value, 2e-6, 5e-6) == pytest.approx(3.0, rel=1e-6)


def test_droop_rejects_window_outside_record():
    time, value = ramp(1.0, stop=4e-6)
    with pytest.raises(MeasureError):
        droop_mv_per_us(time, value, 2e-6, 5e-6)


def test_droop_rejects_sparse_window():
    time, value = ramp(1.0, points=6)
    with pytest.raises(MeasureError):
        droop_mv_per_us(time, value, 2e-6, 5e-6)


def test_droop_rejects_garbled():
    time, value = ramp(1.0)
    value[300] = math.inf
    with pytest.raises(MeasureError):
        droop_mv_per_us(time, value, 2e-6, 5e-6)


def test_worst_droop_either_order():
    assert worst_abs([-0.8, 0.3]) == pytest.approx(0.8)
    assert worst_abs([0.3, -0.8]) == pytest.approx(0.8)
    assert worst_abs([0.2, 1.5]) == pytest.approx(1.5)
    assert worst_abs([1.5, 0.2]) == pytest.approx(1.5)


def test_worst_rejects_empty():
    with pytest.raises(MeasureError):
        worst_abs([])


# combiner weights
def levels_for(weights, vdd=1.8, low=0.01, high_drop=0.02):
    swing = vdd - high_drop - low
    one_high = [low + w * swing for w in weights]
    one_low = [low + (1 - w) * swing for w in weights]
    return low, vdd - high_drop, one_high, one_low


def test_weights_known_answer():
    weights = combiner_weights(*levels_for(KAISER_WEIGHTS))
    assert weights == pytest.approx(KAISER_WEIGHTS, abs=1e-9)
    assert weight_error_pct(weights) == pytest.approx(0.0, abs=1e-6)


def test_weights_average_driver_asymmetry():
    low, high, one_high, one_low = levels_for(KAISER_WEIGHTS)
    one_high = [v + 0.01 for v in one_high]
    one_low = [v + 0.01 for v in one_low]
    assert combiner_weights(low, high, one_high, one_low) == pytest.approx(KAISER_WEIGHTS, abs=1e-9)


def test_weight_error_known_answer():
    assert weight_error_pct([0.274 * 1.03, 0.452, 0.274]) == pytest.approx(3.0, abs=1e-6)
    assert weight_error_pct([0.274, 0.452 / 2, 0.274]) == pytest.approx(50.0, abs=1e-6)


def test_weight_error_worst_either_order():
    assert weight_error_pct([0.274 * 1.02, 0.452, 0.274 * 0.96]) == pytest.approx(4.0, abs=1e-6)
    assert weight_error_pct([0.274 * 0.96, 0.452, 0.274 * 1.02]) == pytest.approx(4.0, abs=1e-6)


def test_weights_swapped_levels_are_caught():
    low, high, one_high, one_low = levels_for(KAISER_WEIGHTS)
    weights = combiner_weights(low, high, one_low, one_high)
    assert weight_error_pct(weights) > 50


def test_weights_reject_no_swing():
    with pytest.raises(MeasureError):
        combiner_weights(0.9, 0.9, [0.5, 0.9, 0.5], [0.5, 0.9, 0.5])


def test_weights_reject_garbled():
    low, high, one_high, one_low = levels_for(KAISER_WEIGHTS)
    with pytest.raises(MeasureError):
        combiner_weights(low, high, one_high[:2], one_low)
    with pytest.raises(MeasureError):
        combiner_weights(low, high, [math.nan] * 3, one_low)
    with pytest.raises(MeasureError):
        weight_error_pct([0.274, 0.452])
