import math

import numpy as np
import pytest

from measure.dline import clock_to_edge, cycle_delays, judge_delay, tap_edges, worst
from measure.waveform import MeasureError

PERIOD = 800e-12


def square(time, first_rise, high, low):
    """0/1.8 V square wave that rises at first_rise and repeats every high + low."""
    phase = np.mod(time - first_rise, high + low)
    value = np.where((time >= first_rise) & (phase < high), 1.8, 0.0)
    return value


def test_tap_edges_known_times():
    time = np.arange(0, 40 * PERIOD, PERIOD / 50)
    value = square(time, 3.1 * PERIOD, 5 * PERIOD, 5 * PERIOD)
    rises, falls = tap_edges(time, value, 0.9, 2 * PERIOD)
    assert np.allclose(rises / PERIOD, [3.1, 13.1, 23.1, 33.1], atol=0.03)
    assert np.allclose(falls / PERIOD, [8.1, 18.1, 28.1, 38.1], atol=0.03)
    later_rises, later_falls = tap_edges(time, value, 0.9, 20 * PERIOD)
    assert len(later_rises) == 2 and len(later_falls) == 2


def test_delay_of_m_cycles_and_skew():
    early = np.array([4.0, 14.0]) * PERIOD
    late = early + 10 * PERIOD + np.array([3e-12, -1e-12])
    assert np.allclose(cycle_delays(early, late, PERIOD), [10 + 3e-12 / PERIOD, 10 - 1e-12 / PERIOD])
    wrong, skew = judge_delay(early, late, PERIOD, 10)
    assert not wrong
    assert skew == pytest.approx(3e-12, rel=1e-6)


def test_one_cycle_error_is_wrong():
    early = np.array([4.0, 14.0]) * PERIOD
    assert judge_delay(early, early + 11 * PERIOD, PERIOD, 10) == (True, None)
    assert judge_delay(early, early + 9 * PERIOD, PERIOD, 10) == (True, None)
    late = early + 10 * PERIOD
    late[1] += PERIOD
    assert judge_delay(early, late, PERIOD, 10)[0]


def test_swapped_taps_are_wrong():
    early = np.array([4.0, 14.0]) * PERIOD
    late = early + 10 * PERIOD
    assert not judge_delay(early, late, PERIOD, 10)[0]
    assert judge_delay(late, early, PERIOD, 10)[0]


def test_equal_taps_with_tapen_low():
    early = np.array([15.0, 25.0]) * PERIOD
    wrong, skew = judge_delay(early, early + 2e-12, PERIOD, 0)
    assert not wrong
    assert skew == pytest.approx(2e-12, rel=1e-6)
    assert judge_delay(early, early + PERIOD, PERIOD, 0)[0]


def test_tolerance_for_the_retiming_lag():
    fbdiv = np.array([3.25, 13.25]) * PERIOD
    assert not judge_delay(fbdiv, fbdiv + 1.6 * PERIOD, PERIOD, 1, tolerance=0.75)[0]
    assert judge_delay(fbdiv, fbdiv + 1.8 * PERIOD, PERIOD, 1, tolerance=0.75)[0]
    assert judge_delay(fbdiv, fbdiv + 1.6 * PERIOD, PERIOD, 1)[0]


def test_missing_or_extra_edges_are_wrong():
    early = np.array([4.0, 14.0]) * PERIOD
    assert judge_delay(early, early[:1] + 10 * PERIOD, PERIOD, 10) == (True, None)
    assert judge_delay(early, [], PERIOD, 10) == (True, None)
    assert judge_delay([], [], PERIOD, 10) == (True, None)


@pytest.mark.parametrize("early, late, period", [
    ([1e-9], [math.nan], PERIOD),
    ([1e-9, 2e-9], [1e-8], PERIOD),
    ([], [], PERIOD),
    ([1e-9], [9e-9], 0.0),
    ([1e-9], [9e-9], math.nan),
])
def test_cycle_delays_garbled(early, late, period):
    with pytest.raises(MeasureError):
        cycle_delays(early, late, period)


def test_worst_in_both_orders():
    assert worst([1e-12, 3e-12]) == 3e-12
    assert worst([3e-12, 1e-12]) == 3e-12


@pytest.mark.parametrize("values", [[], [1e-12, None], [math.nan, 1e-12]])
def test_worst_refuses_missing(values):
    with pytest.raises(MeasureError):
        worst(values)


def test_tap_edges_garbled():
    with pytest.raises(MeasureError):
        tap_edges([0.0, 1e-9, 2e-9], [0.0, 1.8], 0.9, 0.0)


def test_clock_to_edge_known_answer():
    clock = np.arange(10) * PERIOD + PERIOD / 2
    edges = np.array([3.5 * PERIOD + 300e-12, 6.5 * PERIOD + 450e-12])
    assert np.allclose(clock_to_edge(clock, edges), [300e-12, 450e-12])
    late = np.array([3.5 * PERIOD + 900e-12])
    assert np.allclose(clock_to_edge(clock, late), [100e-12])


@pytest.mark.parametrize("clock, edges", [
    ([], [1e-9]),
    ([1e-9], []),
    ([2e-9, 1e-9], [3e-9]),
    ([2e-9], [1e-9]),
    ([1e-9, math.nan], [3e-9]),
])
def test_clock_to_edge_garbled(clock, edges):
    with pytest.raises(MeasureError):
        clock_to_edge(clock, edges)
