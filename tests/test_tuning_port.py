import math

import numpy as np
import pytest

from measure.tuning_port import fit_delay_pole, read_edges, relative_curve, step_deviation
from measure.waveform import MeasureError

F0 = 1.0e9
STEP = 40e-9


def ring_edges(gain, delay, tau, stop=100e-9, dt=1e-12):
    """Rising edges of a ring whose frequency follows a delayed first-order step of gain Hz."""
    time = np.arange(0, stop, dt)
    s = np.clip(time - STEP - delay, 0, None)
    frequency = F0 + gain * -np.expm1(-s / tau)
    cycles = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * dt)])
    return np.interp(np.arange(1, math.floor(cycles[-1])), cycles, time)


def fitted(gain, delay, tau):
    up, down = ring_edges(gain, delay, tau), ring_edges(-gain, delay, tau)
    return fit_delay_pole(*step_deviation(up, down, STEP), STEP)


def test_first_order_known_pole():
    result = fitted(2e6, 2e-9, 4.5e-9)
    assert result["pole_hz"] == pytest.approx(1 / (2 * math.pi * 4.5e-9), rel=0.03)
    assert result["delay_s"] == pytest.approx(2e-9, abs=0.1e-9)
    assert result["gain"] == pytest.approx(2e6, rel=0.01)


def test_pole_twice_as_fast_is_told_apart():
    slow, fast = fitted(2e6, 1e-9, 6e-9), fitted(2e6, 1e-9, 3e-9)
    assert fast["pole_hz"] / slow["pole_hz"] == pytest.approx(2, rel=0.05)


def test_swapped_sign_fails():
    up, down = ring_edges(2e6, 2e-9, 4.5e-9), ring_edges(-2e6, 2e-9, 4.5e-9)
    with pytest.raises(MeasureError):
        fit_delay_pole(*step_deviation(down, up, STEP), STEP)


def test_no_step_fails():
    flat = ring_edges(0, 2e-9, 4.5e-9)
    with pytest.raises(MeasureError):
        fit_delay_pole(*step_deviation(flat, flat, STEP), STEP)


def test_unsettled_response_fails():
    up, down = ring_edges(2e6, 1e-9, 400e-9), ring_edges(-2e6, 1e-9, 400e-9)
    with pytest.raises(MeasureError):
        fit_delay_pole(*step_deviation(up, down, STEP), STEP)


def test_garbled_response_fails():
    starts, stops, values = step_deviation(ring_edges(2e6, 2e-9, 4.5e-9), ring_edges(-2e6, 2e-9, 4.5e-9), STEP)
    values = values.copy()
    values[20] = np.nan
    with pytest.raises(MeasureError):
        fit_delay_pole(starts, stops, values, STEP)
    with pytest.raises(MeasureError):
        fit_delay_pole(starts, stops[:-1], values[:-1], STEP)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "tune_up.txt"
    path.write_text("time v(vctrl)\n0 0.45\n1e-9 0.45\n")
    with pytest.raises(MeasureError):
        read_edges(path, 0.9)


def test_reads_edges(tmp_path):
    path = tmp_path / "tune_up.txt"
    time = np.arange(0, 10e-9, 10e-12)
    vco = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time - 0.1)
    path.write_text("time v(vco)\n" + "\n".join(f"{t:.6e} {v:.6f}" for t, v in zip(time, vco)) + "\n")
    edges = read_edges(path, 0.9)
    assert np.diff(edges) == pytest.approx(1e-9, rel=1e-3)


def test_relative_curve_known_answer():
    volts = [0.2, 0.4, 0.6, 0.8, 1.0]
    hertz = [0.98e9, 0.995e9, 1.01e9, 1.02e9, 1.02e9 - 100]
    relative = relative_curve(volts, hertz, 1e9)
    assert relative == pytest.approx([0.98, 0.995, 1.01, 1.02, 1.02], abs=1e-9)


def test_relative_curve_refuses_a_falling_or_garbled_curve():
    volts = [0.2, 0.4, 0.6, 0.8]
    with pytest.raises(MeasureError):
        relative_curve(volts, [1.02e9, 1.01e9, 1.0e9, 0.99e9], 1e9)
    with pytest.raises(MeasureError):
        relative_curve(volts, [0.98e9, 1.0e9, 0.99e9, 1.01e9], 1e9)
    with pytest.raises(MeasureError):
        relative_curve(volts[::-1], [0.98e9, 0.99e9, 1.0e9, 1.01e9], 1e9)
    with pytest.raises(MeasureError):
        relative_curve(volts, [0.98e9, np.nan, 1.0e9, 1.01e9], 1e9)
    with pytest.raises(MeasureError):
        relative_curve(volts, [0.98e9, 0.99e9, 1.0e9], 1e9)
