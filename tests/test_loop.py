import math

import numpy as np
import pytest

from measure.loop import cycles_between, frequency_error_ppm, phase_error_per_period, spur_dbc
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
