import math

import numpy as np
import pytest

from measure.detector import (
    Detector,
    State,
    drive,
    period_map,
    pole_figures,
    pole_run,
    run,
    settled_level,
    transitions,
)
from measure.waveform import MeasureError

VDD = 1.8
PERIOD = 10e-9
DUTY = 0.5
DELAY = 0.15e-9
GAP = 0.2e-9
XOR_DELAY = 0.3e-9
TAU = 1.5e-9


def make(tau=TAU, c0_share=0.0, share_z=0.33, xor_delay=XOR_DELAY, **changes):
    values = dict(vdd=VDD, tau=tau, c0_share=c0_share, share_z=share_z, xor_delay=xor_delay,
                  nonov_delay=DELAY, nonov_gap=GAP)
    values.update(changes)
    return Detector(**values)


def taps_at(lag, high=PERIOD / 2):
    return [(lag, high)] * 3


def single_segment(lag, tau=TAU):
    """Sampled level with S1's node following the drive at once (c0_share = 0).

    The XOR is high from ph1's rise until the delayed tap rises (a seconds) and low
    from there to ph1's fall (b seconds), every period, so the level V at the end of
    ph1 satisfies V = ((V - vdd) e^(-a/tau) + vdd) e^(-b/tau).
    """
    a = lag + XOR_DELAY - (DELAY + GAP)
    b = DUTY * PERIOD + DELAY - (lag + XOR_DELAY)
    return VDD * math.exp(-b / tau) * (1 - math.exp(-a / tau)) / (1 - math.exp(-(a + b) / tau))


# known answers
def test_constant_drive_gives_its_level():
    # taps 0 and 2 equal ref, tap 1 is its complement, so u = vdd * w1 at every instant
    same = (0.0, DUTY * PERIOD)
    opposite = (DUTY * PERIOD, (1 - DUTY) * PERIOD)
    level = settled_level(make(c0_share=0.15), PERIOD, DUTY, [same, opposite, same])
    assert level == pytest.approx(0.452 * VDD, abs=1e-6)


def test_complement_taps_give_the_supply():
    opposite = (DUTY * PERIOD, (1 - DUTY) * PERIOD)
    assert settled_level(make(c0_share=0.15), PERIOD, DUTY, [opposite] * 3) == pytest.approx(VDD, abs=1e-6)


def test_long_tau_shows_the_half_level():
    # the delayed tap splits ph1 in two equal halves, so the level is vdd x / (1 + x) with x -> 1
    lag = (DUTY * PERIOD + 2 * DELAY + GAP) / 2 - XOR_DELAY
    level = settled_level(make(tau=1e-6), PERIOD, DUTY, taps_at(lag), periods=20000, tolerance=1e-12)
    assert level == pytest.approx(VDD / 2, abs=2e-3)
    assert level == pytest.approx(single_segment(lag, 1e-6), abs=1e-6)
    quick = settled_level(make(), PERIOD, DUTY, taps_at(lag))
    assert quick < VDD / 4


@pytest.mark.parametrize("lag", [2.0e-9, 2.5e-9, 3.0e-9, 4.0e-9])
def test_sampled_level_against_lag_has_the_closed_form(lag):
    level = settled_level(make(), PERIOD, DUTY, taps_at(lag))
    assert level == pytest.approx(single_segment(lag), abs=1e-7)


def test_closed_form_catches_factor_two_in_tau():
    level = settled_level(make(), PERIOD, DUTY, taps_at(2.5e-9))
    assert abs(level - single_segment(2.5e-9, 2 * TAU)) > 1e-3
    assert abs(level - single_segment(2.5e-9, TAU / 2)) > 1e-3


def test_level_rises_with_lag():
    levels = [settled_level(make(c0_share=0.15), PERIOD, DUTY, taps_at(lag)) for lag in (2.4e-9, 2.5e-9, 2.6e-9)]
    assert levels[0] < levels[1] < levels[2]
    assert levels[2] - levels[1] == pytest.approx(single_segment(2.6e-9) - single_segment(2.5e-9), rel=0.5)


def test_xor_delay_moves_the_level_like_a_lag():
    # while the delayed ref still rises before ph1 does
    early = settled_level(make(xor_delay=XOR_DELAY + 0.04e-9), PERIOD, DUTY, taps_at(2.46e-9))
    assert early == pytest.approx(single_segment(2.5e-9), abs=1e-7)


def test_one_period_shares_as_the_equations_say():
    # u = 0 all period (taps equal ref), and a tau long enough that nothing relaxes
    same = [(0.0, DUTY * PERIOD)] * 3
    detector = make(tau=1.0, c0_share=0.2, share_z=0.4)
    ended = period_map(detector, State(v0=0.0, v1=1.0, vctrl=0.5, held=0.5), PERIOD, DUTY, same)
    # ph1: v = 0.2 * 0 + 0.8 * 1; ph2: vctrl = 0.4 * 0.5 + 0.6 * 0.8
    assert ended.held == pytest.approx(0.8, abs=1e-6)
    assert ended.vctrl == pytest.approx(0.68, abs=1e-6)
    assert ended.v1 == pytest.approx(0.68, abs=1e-6)


def test_one_period_charges_through_tau_during_ph1_only():
    # u = vdd all period (taps are ref's complement); C1 starts empty
    opposite = [(DUTY * PERIOD, (1 - DUTY) * PERIOD)] * 3
    ended = period_map(make(share_z=0.5), State(0.0, 0.0, 0.0, 0.0), PERIOD, DUTY, opposite)
    window = DUTY * PERIOD - GAP
    assert ended.held == pytest.approx(VDD * (1 - math.exp(-window / TAU)), abs=1e-9)
    assert ended.vctrl == pytest.approx(0.5 * ended.held, abs=1e-9)


def test_sum_node_follows_through_its_own_time_constant_while_open():
    # u = vdd from the start; with S1 open from t = 0 to ph1's rise, C0 alone charges
    opposite = [(DUTY * PERIOD, (1 - DUTY) * PERIOD)] * 3
    detector = make(tau=2e-9, c0_share=0.25, share_z=0.0)
    ended = period_map(detector, State(0.0, 0.0, 0.0, 0.0), PERIOD, DUTY, opposite)
    v0 = VDD * (1 - math.exp(-(DELAY + GAP) / 0.5e-9))
    start = 0.25 * v0
    expected = VDD + (start - VDD) * math.exp(-(DUTY * PERIOD - GAP) / 2e-9)
    assert ended.held == pytest.approx(expected, abs=1e-9)


# the pole bench's stimulus
def pole_case(detector, lag=PERIOD / 4, step=100e-12):
    samples = pole_run(detector, 0.45, PERIOD, 1e-9, 100e-12, lag, step, 30, 50, 40e-9, 4.5e-9)
    return pole_figures(samples, 30, 5, 15, step)


def test_pole_run_known_answer():
    # with c0_share = 0, V1 = e^(-T_ph1/tau) vctrl + c, so z = share_z + (1 - share_z) e^(-T_ph1/tau)
    figures = pole_case(make(share_z=0.3))
    window = DUTY * PERIOD - GAP
    assert figures["pole_z"] == pytest.approx(0.3 + 0.7 * math.exp(-window / TAU), abs=1e-6)
    assert figures["centre_v"] == pytest.approx(single_segment(PERIOD / 4), abs=1e-6)
    slope = (single_segment(PERIOD / 4 + 100e-12) - single_segment(PERIOD / 4)) / 100e-12
    assert figures["kpd_v_per_s"] == pytest.approx(slope, rel=1e-4)


def test_pole_run_step_sign_follows_the_step():
    later = pole_case(make(), step=100e-12)
    earlier = pole_case(make(), step=-100e-12)
    assert later["kpd_v_per_s"] > 0 and earlier["kpd_v_per_s"] > 0
    assert later["kpd_v_per_s"] != pytest.approx(earlier["kpd_v_per_s"], rel=1e-3)


def test_pole_run_holds_vmid_through_the_preset():
    samples = pole_run(make(), 0.45, PERIOD, 1e-9, 100e-12, PERIOD / 4, 100e-12, 30, 50, 40e-9, 4.5e-9)
    assert np.all(samples[:4] == 0.45)
    assert samples[5] != 0.45


# edges and drive
def test_swapped_tap_edges_invert_the_xor():
    ref = ([0.0, 10e-9], [5e-9, 15e-9])
    tap = ([2.5e-9, 12.5e-9], [7.5e-9, 17.5e-9])
    swapped = ([7.5e-9, 17.5e-9], [2.5e-9, 12.5e-9])
    detector = make(xor_delay=0.0)
    times, levels, _ = drive(detector, ref, [tap] * 3)
    inverted_times, inverted, _ = drive(detector, ref, [swapped] * 3)
    assert np.array_equal(times, inverted_times)
    assert np.allclose(levels + inverted, VDD)


def test_drive_is_delayed_by_the_xor_delay():
    ref = ([0.0, 10e-9], [5e-9, 15e-9])
    tap = ([2.5e-9, 12.5e-9], [7.5e-9, 17.5e-9])
    times, levels, before = drive(make(xor_delay=0.3e-9), ref, [tap] * 3)
    assert times[0] == pytest.approx(0.3e-9)
    assert before == 0.0 and levels[0] == pytest.approx(VDD)
    assert levels[1] == pytest.approx(0.0)


def test_weights_scale_each_xor():
    # a quiet tap equals ref; the busy one is low while ref is high and high until 9 ns after
    ref = ([0.0], [5e-9])
    quiet = ([0.0], [5e-9])
    busy = ([5e-9], [9e-9])
    weights = (0.2, 0.5, 0.3)
    for position in range(3):
        taps = [busy if tap == position else quiet for tap in range(3)]
        times, levels, _ = drive(make(xor_delay=0.0, weights=weights), ref, taps)
        assert np.allclose(times, [0.0, 5e-9, 9e-9])
        assert np.allclose(levels, [weights[position] * VDD, weights[position] * VDD, 0.0])


# garbled input
@pytest.mark.parametrize("changes", [
    {"tau": float("nan")}, {"tau": -1e-9}, {"tau": 0.0}, {"c0_share": 1.0}, {"share_z": -0.1},
    {"weights": (0.3, 0.3, 0.3)}, {"weights": (0.5, 0.5)}, {"weights": (0.5, 0.6, -0.1)},
    {"xor_delay": "0.3n"}, {"vdd": 0.0}, {"nonov_gap": -1e-12}, {"tau": True},
])
def test_garbled_detector_fails(changes):
    with pytest.raises(MeasureError):
        make(**changes)


def test_edges_that_do_not_alternate_fail():
    with pytest.raises(MeasureError):
        transitions("ref", [0.0, 1e-9], [5e-9, 15e-9])
    with pytest.raises(MeasureError):
        transitions("ref", [0.0, 10e-9], [5e-9, 4e-9])
    with pytest.raises(MeasureError):
        transitions("ref", [], [])
    with pytest.raises(MeasureError):
        transitions("ref", [0.0, float("nan")], [5e-9, 15e-9])


def test_wrong_tap_count_fails():
    with pytest.raises(MeasureError):
        period_map(make(), State(0.9, 0.9, 0.9, 0.9), PERIOD, DUTY, taps_at(2.5e-9)[:2])


def test_bad_duty_or_high_time_fails():
    with pytest.raises(MeasureError):
        period_map(make(), State(0.9, 0.9, 0.9, 0.9), PERIOD, 1.2, taps_at(2.5e-9))
    with pytest.raises(MeasureError):
        period_map(make(), State(0.9, 0.9, 0.9, 0.9), PERIOD, DUTY, taps_at(2.5e-9, high=12e-9))


def test_start_inside_ph1_fails():
    ref = ([0.0, 10e-9], [5e-9, 15e-9])
    tap = ([2.5e-9, 12.5e-9], [7.5e-9, 17.5e-9])
    with pytest.raises(MeasureError):
        run(make(), State(0.9, 0.9, 0.9, 0.9), ref, [tap] * 3, 1e-9, 20e-9)


def test_sampling_outside_the_run_fails():
    ref = ([0.0, 10e-9], [5e-9, 15e-9])
    tap = ([2.5e-9, 12.5e-9], [7.5e-9, 17.5e-9])
    with pytest.raises(MeasureError):
        run(make(), State(0.9, 0.9, 0.9, 0.9), ref, [tap] * 3, 0.0, 20e-9, instants=[25e-9])


def test_ref_shorter_than_the_gap_fails():
    ref = ([0.0, 10e-9], [0.1e-9, 10.1e-9])
    tap = ([2.5e-9, 12.5e-9], [7.5e-9, 17.5e-9])
    with pytest.raises(MeasureError):
        run(make(), State(0.9, 0.9, 0.9, 0.9), ref, [tap] * 3, -1e-9, 20e-9)


def test_pole_figures_refuse_short_or_flat_records():
    with pytest.raises(MeasureError):
        pole_figures(np.full(20, 0.45), 30, 5, 15, 100e-12)
    with pytest.raises(MeasureError):
        pole_figures(np.full(50, 0.45), 30, 5, 15, 100e-12)
    with pytest.raises(MeasureError):
        pole_figures(np.linspace(0.4, 0.5, 50), 30, 5, 15, 0.0)
