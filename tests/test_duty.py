import numpy as np
import pytest

from measure.duty import duty_cycle, edge_delays, period_duties, settle_time, transition_times
from measure.waveform import MeasureError

PERIOD = 10e-9
EDGE = 100e-12


def clock(duties, vdd=1.8, start=1e-9, points=400):
    """A trapezoidal clock, one duty per period, sampled finely."""
    knots_t, knots_v = [0.0], [0.0]
    for n, duty in enumerate(duties):
        rise = start + n * PERIOD
        fall = rise + duty * PERIOD
        knots_t += [rise, rise + EDGE, fall, fall + EDGE]
        knots_v += [0.0, vdd, vdd, 0.0]
    stop = start + len(duties) * PERIOD + 0.5e-9
    knots_t.append(stop)
    knots_v.append(0.0)
    time = np.union1d(np.linspace(0, stop, points * len(duties)), knots_t)
    return time, np.interp(time, knots_t, knots_v)


def test_known_duty():
    time, value = clock([0.3] * 20)
    assert duty_cycle(time, value, 0.9, 0, time[-1]) == pytest.approx(0.3, abs=1e-4)


def test_duty_is_high_time_not_low_time():
    # a swapped edge would read 0.7
    time, value = clock([0.3] * 20)
    assert duty_cycle(time, value, 0.9, 0, time[-1]) < 0.5
    time, value = clock([0.7] * 20)
    assert duty_cycle(time, value, 0.9, 0, time[-1]) == pytest.approx(0.7, abs=1e-4)


def test_window_of_whole_periods():
    # half a period more in the window must not move the figure
    time, value = clock([0.45] * 10 + [0.55] * 10)
    assert duty_cycle(time, value, 0.9, 100e-9, time[-1]) == pytest.approx(0.55, abs=1e-4)
    assert duty_cycle(time, value, 0.9, 100e-9, 196e-9) == pytest.approx(0.55, abs=1e-4)
    assert duty_cycle(time, value, 0.9, 0, 101e-9) == pytest.approx(0.45, abs=1e-4)


def test_period_duties_in_order():
    time, value = clock([0.4, 0.6, 0.5])
    starts, duties = period_duties(time, value, 0.9)
    assert np.allclose(duties, [0.4, 0.6], atol=1e-4)
    assert np.allclose(starts, [1.05e-9, 11.05e-9], atol=1e-12)


@pytest.mark.parametrize("value", [
    np.zeros(100),
    np.full(100, np.nan),
])
def test_garbled_waveform(value):
    time = np.linspace(0, 50e-9, 100)
    with pytest.raises(MeasureError):
        duty_cycle(time, value, 0.9, 0, 50e-9)


def test_too_short():
    time, value = clock([0.5])
    with pytest.raises(MeasureError):
        duty_cycle(time, value, 0.9, 0, time[-1])
    time, value = clock([0.5] * 3)
    with pytest.raises(MeasureError):
        duty_cycle(time, value, 0.9, 0, time[-1], min_periods=5)


def test_unequal_arrays_and_backward_time():
    time, value = clock([0.5] * 5)
    with pytest.raises(MeasureError):
        duty_cycle(time[:-1], value, 0.9, 0, time[-1])
    with pytest.raises(MeasureError):
        duty_cycle(time[::-1], value, 0.9, 0, time[-1])


def test_lost_or_extra_pulse_is_refused():
    time, value = clock([0.5] * 6)
    assert duty_cycle(time, value, 0.9, 0, time[-1], period=PERIOD) == pytest.approx(0.5, abs=1e-4)
    lost = value.copy()
    lost[(time > 20e-9) & (time < 32e-9)] = 1.8
    with pytest.raises(MeasureError):
        duty_cycle(time, lost, 0.9, 0, time[-1], period=PERIOD)
    extra = value.copy()
    extra[(time > 18e-9) & (time < 19e-9)] = 1.8
    with pytest.raises(MeasureError):
        duty_cycle(time, extra, 0.9, 0, time[-1], period=PERIOD)


def test_settle_time():
    starts = np.arange(8) * PERIOD
    assert settle_time(starts, [0.6, 0.55, 0.503, 0.5, 0.5, 0.5, 0.5, 0.5], 0.5, 0.005) == pytest.approx(2 * PERIOD)
    # a late excursion counts
    assert settle_time(starts, [0.5, 0.5, 0.5, 0.51, 0.5, 0.5, 0.5, 0.5], 0.5, 0.005) == pytest.approx(4 * PERIOD)
    assert settle_time(starts, [0.4, 0.45, 0.497, 0.5, 0.5, 0.5, 0.5, 0.5], 0.5, 0.005) == pytest.approx(2 * PERIOD)
    with pytest.raises(MeasureError):
        settle_time(starts, [0.5] * 7 + [0.6], 0.5, 0.005)
    with pytest.raises(MeasureError):
        settle_time([], [], 0.5, 0.005)


def test_edge_delays():
    assert np.allclose(edge_delays([1.0, 2.0], [1.25, 2.5], 0, 3), [0.25, 0.5])
    with pytest.raises(MeasureError):
        edge_delays([1.0, 2.0], [1.25], 0, 3)
    with pytest.raises(MeasureError):
        edge_delays([1.0], [1.25], 2, 3)


def test_transition_times_pick_the_slowest_edges():
    fast, slow = 100e-12, 200e-12
    for first, second in ((fast, slow), (slow, fast)):
        # rises take first then second, falls the other way round
        knots_t = [0, 1e-9, 1e-9 + first, 6e-9, 6e-9 + second, 11e-9, 11e-9 + second, 16e-9,
                   16e-9 + first, 20e-9]
        knots_v = [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0]
        time = np.linspace(0, 20e-9, 20001)
        value = np.interp(time, knots_t, knots_v)
        rise, fall = transition_times(time, value, 1.8, 0, 20e-9)
        assert rise == pytest.approx(0.6 * slow, rel=1e-3)
        assert fall == pytest.approx(0.6 * slow, rel=1e-3)


def test_transition_times_keep_rise_and_fall_apart():
    knots_t = [0, 1e-9, 1.3e-9, 6e-9, 6.1e-9, 11e-9, 11.3e-9, 16e-9, 16.1e-9, 20e-9]
    knots_v = [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0]
    time = np.linspace(0, 20e-9, 20001)
    rise, fall = transition_times(time, np.interp(time, knots_t, knots_v), 1.8, 0, 20e-9)
    assert rise == pytest.approx(180e-12, rel=1e-3)
    assert fall == pytest.approx(60e-12, rel=1e-3)
