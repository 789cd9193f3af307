import math

import numpy as np
import pytest

from measure import ring
from measure.waveform import MeasureError

GHZ = 1e9


# frequency from edges

def square(frequency, cycles, points_per_cycle=50, offset=0.0, delay=0.0):
    """A clipped sine: steep edges, and its high time shrinks as offset rises."""
    time = np.arange(int(cycles * points_per_cycle)) / (frequency * points_per_cycle)
    shape = np.clip(4 * (np.sin(2 * math.pi * frequency * time) - offset), -1, 1)
    return time + delay, 0.9 + 0.9 * shape


def test_frequency_of_a_sine():
    time = np.linspace(0, 12e-9, 6001)
    value = 0.9 + 0.9 * np.sin(2 * math.pi * 1.0e9 * time)
    assert ring.frequency_from_edges(time, value, 0.9) == pytest.approx(1.0e9, rel=1e-4)


def test_frequency_of_a_square_with_uneven_duty():
    time, value = square(0.83e9, 14, offset=0.4)
    assert ring.frequency_from_edges(time, value, 0.9) == pytest.approx(0.83e9, rel=1e-3)


def test_settling_edges_are_skipped():
    slow_time, slow = square(0.5e9, 2)
    fast_time, fast = square(1.0e9, 12, delay=slow_time[-1] + slow_time[1])
    time = np.concatenate((slow_time, fast_time))
    value = np.concatenate((slow, fast))
    assert ring.frequency_from_edges(time, value, 0.9, skip=3) == pytest.approx(1.0e9, rel=1e-3)


def test_too_few_edges_fail():
    time, value = square(1.0e9, 6)
    with pytest.raises(MeasureError):
        ring.frequency_from_edges(time, value, 0.9)


def test_a_flat_output_fails():
    time = np.linspace(0, 10e-9, 500)
    with pytest.raises(MeasureError):
        ring.frequency_from_edges(time, np.full_like(time, 1.8), 0.9)


def stepped_square(frequencies, cycles=10, points_per_cycle=60):
    """A clipped sine whose frequency steps, with its phase running on, and the step times."""
    durations = [cycles / frequency for frequency in frequencies]
    starts = np.concatenate(([0.0], np.cumsum(durations)[:-1]))
    stop = float(starts[-1] + durations[-1])
    time = np.linspace(0, stop, int(sum(cycles * points_per_cycle for _ in frequencies)) + 1)
    step = np.searchsorted(starts, time, side="right") - 1
    phase_at_start = np.concatenate(([0.0], np.cumsum(np.multiply(frequencies, durations))[:-1]))
    phase = phase_at_start[step] + np.take(frequencies, step) * (time - starts[step])
    value = 0.9 + 0.9 * np.clip(4 * np.sin(2 * math.pi * phase + 0.3), -1, 1)
    return time, value, starts, stop


def test_stepped_frequencies_known_answer():
    frequencies = [1.0e9, 0.8e9, 1.25e9, 0.5e9]
    time, value, starts, stop = stepped_square(frequencies)
    measured = ring.stepped_frequencies(time, value, 0.9, starts, stop, skip=1, least_periods=4)
    assert measured == pytest.approx(frequencies, rel=1e-3)


def test_stepped_frequencies_keep_each_step_apart():
    # a slow step between two fast ones must read slow, and not half way
    time, value, starts, stop = stepped_square([1.0e9, 0.5e9, 1.0e9], cycles=8)
    measured = ring.stepped_frequencies(time, value, 0.9, starts, stop, skip=1, least_periods=4)
    assert measured[1] == pytest.approx(0.5e9, rel=1e-3)
    assert measured[0] == pytest.approx(1.0e9, rel=1e-3)
    assert measured[2] == pytest.approx(1.0e9, rel=1e-3)


def test_stepped_frequencies_skip_per_step():
    slow_time, slow = square(0.5e9, 3)
    fast_time, fast = square(1.0e9, 12, delay=slow_time[-1] + slow_time[1])
    time = np.concatenate((slow_time, fast_time))
    value = np.concatenate((slow, fast))
    starts = [0.0, fast_time[0] + 6e-9]
    stop = fast_time[-1]
    measured = ring.stepped_frequencies(time, value, 0.9, starts, stop, skip=[3, 0], least_periods=4)
    assert measured == pytest.approx([1.0e9, 1.0e9], rel=1e-3)


@pytest.mark.parametrize("starts, stop, skip", [
    ([0.0, 20e-9, 10e-9], 30e-9, 1),
    ([0.0, 10e-9], 10e-9, 1),
    ([], 30e-9, 1),
    ([0.0, float("nan")], 30e-9, 1),
    ([0.0, 10e-9], 30e-9, [1, 1, 1]),
    ([0.0, 10e-9], 60e-9, 1),
])
def test_stepped_frequencies_refuse_garbled_steps(starts, stop, skip):
    time, value = square(1.0e9, 30)
    with pytest.raises(MeasureError):
        ring.stepped_frequencies(time, value, 0.9, starts, stop, skip=skip, least_periods=4)


def test_stepped_frequencies_refuse_a_short_step():
    time, value, starts, stop = stepped_square([1.0e9, 1.0e9], cycles=4)
    with pytest.raises(MeasureError):
        ring.stepped_frequencies(time, value, 0.9, starts, stop, skip=1, least_periods=4)


def test_cycle_average_of_a_known_current():
    time, clock = square(1.0e9, 12, points_per_cycle=200)
    current = np.where(clock > 0.9, -3e-3, -1e-3)
    assert ring.cycle_average(time, current, 0.9, clock) == pytest.approx(-2e-3, rel=2e-2)


# cover and overlap

def test_fifteen_percent_overlap():
    bands = [(1.00 * GHZ, 1.02 * GHZ), (1.017 * GHZ, 1.037 * GHZ)]
    assert ring.least_overlap(bands, 0.8 * GHZ, 1.2 * GHZ) == pytest.approx(0.15, rel=1e-6)


def test_overlap_uses_the_narrower_band():
    bands = [(1.00 * GHZ, 1.04 * GHZ), (1.035 * GHZ, 1.045 * GHZ)]
    assert ring.least_overlap(bands, 0.8 * GHZ, 1.2 * GHZ) == pytest.approx(0.5, rel=1e-6)


def test_a_gap_is_negative():
    bands = [(1.00 * GHZ, 1.02 * GHZ), (1.024 * GHZ, 1.044 * GHZ)]
    assert ring.least_overlap(bands, 0.8 * GHZ, 1.2 * GHZ) == pytest.approx(-0.2, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_least_overlap_in_either_order(order):
    bands = [
        (0.990 * GHZ, 1.010 * GHZ),
        (1.005 * GHZ, 1.025 * GHZ),
        (1.022 * GHZ, 1.042 * GHZ),
        (1.035 * GHZ, 1.055 * GHZ),
    ][::order]
    assert ring.least_overlap(bands, 0.8 * GHZ, 1.2 * GHZ) == pytest.approx(0.15, rel=1e-6)


def test_bands_outside_the_span_are_left_out():
    bands = [(0.50 * GHZ, 0.51 * GHZ), (0.60 * GHZ, 0.61 * GHZ),
             (0.79 * GHZ, 0.81 * GHZ), (0.80 * GHZ, 0.82 * GHZ)]
    assert ring.least_overlap(bands, 0.8 * GHZ, 1.2 * GHZ) == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_cover_stops_at_a_gap(order):
    bands = [(0.70 * GHZ, 0.75 * GHZ), (0.78 * GHZ, 0.90 * GHZ),
             (0.89 * GHZ, 1.10 * GHZ), (1.09 * GHZ, 1.30 * GHZ)][::order]
    low, high = ring.cover(bands, 1.0 * GHZ)
    assert low == pytest.approx(0.78 * GHZ)
    assert high == pytest.approx(1.30 * GHZ)


def test_cover_without_the_point_takes_the_widest():
    bands = [(0.70 * GHZ, 0.75 * GHZ), (1.10 * GHZ, 1.40 * GHZ)]
    assert ring.cover(bands, 1.0 * GHZ) == (1.10 * GHZ, 1.40 * GHZ)


@pytest.mark.parametrize("order", [1, -1])
def test_cover_top_of_the_cover_holding_the_target(order):
    bands = [(1.00 * GHZ, 1.15 * GHZ), (1.14 * GHZ, 1.30 * GHZ),
             (1.35 * GHZ, 1.60 * GHZ)][::order]
    assert ring.cover_top(bands, 1.2 * GHZ) == pytest.approx(1.30 * GHZ)


@pytest.mark.parametrize("order", [1, -1])
def test_cover_top_below_a_gap_at_the_target(order):
    bands = [(0.90 * GHZ, 1.05 * GHZ), (1.00 * GHZ, 1.18 * GHZ),
             (0.95 * GHZ, 1.10 * GHZ), (1.25 * GHZ, 1.60 * GHZ)][::order]
    assert ring.cover_top(bands, 1.2 * GHZ) == pytest.approx(1.18 * GHZ)


def test_cover_top_refuses_bands_all_above_the_target():
    with pytest.raises(MeasureError):
        ring.cover_top([(1.25 * GHZ, 1.60 * GHZ)], 1.2 * GHZ)


def test_cover_top_refuses_a_garbled_band():
    with pytest.raises(MeasureError):
        ring.cover_top([(1.10 * GHZ, float("nan")), (1.0 * GHZ, 1.3 * GHZ)], 1.2 * GHZ)


def test_band_shift_reads_a_slower_ring_with_the_same_gain():
    reference = {(0, 0): (1.00e9, 1.02e9), (0, 1): (0.99e9, 1.01e9), (1, 0): (1.50e9, 1.53e9)}
    other = {key: (0.8 * low, 0.8 * high) for key, (low, high) in reference.items()}
    shift = ring.band_shift(reference, other)
    assert shift[0] == pytest.approx((0.8, 1.0))
    assert shift[1] == pytest.approx((0.8, 1.0))


def test_band_shift_reads_a_halved_gain_and_its_direction():
    reference = {(2, 5): (1.00e9, 1.04e9)}
    narrower = {(2, 5): (1.01e9, 1.03e9)}
    assert ring.band_shift(reference, narrower)[2] == pytest.approx((1.0, 0.5))
    assert ring.band_shift(narrower, reference)[2] == pytest.approx((1.0, 2.0))


@pytest.mark.parametrize("other", [
    {(0, 0): (1.0e9, 1.02e9)},
    {(0, 0): (1.0e9, 1.02e9), (0, 1): (1.01e9, 0.99e9)},
    {(0, 0): (1.0e9, 1.02e9), (0, 2): (0.99e9, 1.01e9)},
])
def test_band_shift_refuses_unlike_or_garbled_tables(other):
    reference = {(0, 0): (1.0e9, 1.02e9), (0, 1): (0.99e9, 1.01e9)}
    with pytest.raises(MeasureError):
        ring.band_shift(reference, other)


@pytest.mark.parametrize("order", [1, -1])
def test_swing_extremes_after_the_start(order):
    time = np.linspace(0, 10e-9, 1001)
    first = 1.0 + 0.8 * np.sin(2 * np.pi * 1e9 * time)
    second = 0.9 + 0.5 * np.sin(2 * np.pi * 1e9 * time)
    first[time < 2e-9] = 3.0
    high, low = ring.swing_extremes(time, [first, second][::order], 2e-9)
    assert high == pytest.approx(1.8, abs=1e-3)
    assert low == pytest.approx(0.2, abs=1e-3)


def test_swing_extremes_refuses_an_empty_window_or_a_short_column():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        ring.swing_extremes(time, [np.zeros(101)], 20e-9)
    with pytest.raises(MeasureError):
        ring.swing_extremes(time, [np.zeros(100)], 1e-9)
    with pytest.raises(MeasureError):
        ring.swing_extremes(time, [], 1e-9)


def test_nearest_band_by_centre():
    bands = [(0.98 * GHZ, 1.00 * GHZ), (1.21 * GHZ, 1.23 * GHZ), (1.185 * GHZ, 1.205 * GHZ)]
    assert ring.nearest_band(bands, 1.2 * GHZ) == 2
    assert ring.nearest_band(bands[::-1], 1.2 * GHZ) == 0


@pytest.mark.parametrize("bad", [
    [(1.0e9, float("nan"))],
    [(1.0e9, "fast")],
    [(1.0e9,)],
    [(-1.0e9, 1.0e9)],
    [(1.02e9, 1.00e9)],
    [],
])
def test_garbled_bands_fail(bad):
    with pytest.raises(MeasureError):
        ring.least_overlap(bad + [(1.0e9, 1.02e9)] * (len(bad) == 0), 0.8e9, 1.2e9)
    with pytest.raises(MeasureError):
        ring.cover(bad, 1.0e9)


# gain

def test_gain_per_volt():
    assert ring.gain_per_volt(0.9937e9, 1.0063e9, 0.36, 0.54) == pytest.approx(0.07, rel=1e-3)


def test_gain_refuses_a_reversed_window():
    with pytest.raises(MeasureError):
        ring.gain_per_volt(0.99e9, 1.01e9, 0.54, 0.36)


# preset search

def load_preset():
    import importlib.util
    import pathlib
    path = pathlib.Path(__file__).resolve().parents[1] / "bench" / "ring" / "preset.py"
    spec = importlib.util.spec_from_file_location("ring_preset", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


preset = load_preset()


def toy_band(range_code, cap_code, vctrl=0.45):
    """A ring that loses 0.4 % a cap code, gains 20 % a range, and tunes 7 %/V."""
    base = 1.0e9 * 1.2 ** range_code / (1 + 0.004 * cap_code)
    return base * (1 + 0.07 * (vctrl - 0.45))


def test_bisect_finds_the_nearest_code():
    target = toy_band(1, 77) * 1.0005
    calls = []

    def frequency_at(code):
        calls.append(code)
        return toy_band(1, code)

    assert preset.bisect_cap(frequency_at, target) == 77
    assert len(calls) <= 10


def test_bisect_refuses_a_target_outside_the_range():
    with pytest.raises(MeasureError):
        preset.bisect_cap(lambda code: toy_band(0, code), 1.5e9)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_range_prefers_the_central_one(order):
    ends = {r: (toy_band(r, 255), toy_band(r, 0)) for r in range(4)}
    ends = dict(list(ends.items())[::order])
    # 0.9 GHz sits 29 % below range 1's top and 41 % above its bottom
    assert preset.pick_range(ends, 0.9e9) == 1
    with pytest.raises(MeasureError):
        preset.pick_range(ends, 2.0e9)


def test_solve_vctrl_interpolates():
    points = [(v, toy_band(2, 40, v)) for v in (0.54, 0.36, 0.45)]
    target = toy_band(2, 40, 0.40)
    vctrl, slope = preset.solve_vctrl(points, target)
    assert vctrl == pytest.approx(0.40, abs=1e-6)
    assert slope / toy_band(2, 40) == pytest.approx(0.07, rel=1e-6)


def test_solve_vctrl_refuses_falling_or_outside():
    with pytest.raises(MeasureError):
        preset.solve_vctrl([(0.36, 1.01e9), (0.54, 1.00e9)], 1.005e9)
    with pytest.raises(MeasureError):
        preset.solve_vctrl([(0.36, 1.00e9), (0.54, 1.01e9)], 1.02e9)


# stepped sweep plan

ring_deck = preset.ring_deck


def test_estimates_interpolate_by_period():
    probed = {code: 1 / (1e-9 + code * 4e-12) for code in (0, 64, 128, 192, 255)}
    guesses = ring_deck.estimates(probed)
    assert len(guesses) == 256
    assert guesses[100] == pytest.approx(1 / (1e-9 + 100 * 4e-12), rel=1e-9)


def test_estimates_refuse_a_ring_that_speeds_up_with_cap():
    probed = {0: 1.0e9, 64: 0.9e9, 128: 0.95e9, 192: 0.7e9, 255: 0.6e9}
    with pytest.raises(MeasureError):
        ring_deck.estimates(probed)


def test_chunks_keep_within_the_spread():
    guesses = [1.0e9 / (1 + 0.009 * code) for code in range(256)]
    runs = ring_deck.chunks(guesses)
    assert [code for run in runs for code in run] == list(range(256))
    for run in runs:
        assert guesses[run[0]] / guesses[run[-1]] <= ring_deck.CHUNK_SPREAD
        assert len(run) <= ring_deck.CHUNK_CODES


# sequencer band search

def toy_table(step=0.004, gain=0.06, window=(0.36, 0.54)):
    """Bands of the toy ring at vlo and vhi, for every range and cap code."""
    table = {}
    for range_code in range(4):
        for cap_code in range(256):
            centre = 0.8e9 * 1.25 ** range_code / (1 + step * cap_code) ** 0.9
            half = centre * gain * (window[1] - window[0]) / 2
            table[range_code, cap_code] = (centre - half, centre + half)
    return table


def centre_of(table):
    return lambda range_code, cap_code: sum(table[range_code, cap_code]) / 2


def test_count_error_is_zero_on_target():
    assert ring.count_error(1.0e9, 1.0e9, 100e6, 64) == 0
    assert ring.count_error(1.0e9 * 1.002, 1.0e9, 100e6, 64) == 1024
    assert ring.count_error(0.999e9, 1.0e9, 100e6, 16) == -4096


@pytest.mark.parametrize("target", [0.8e9, 1.0e9, 1.2e9])
def test_band_search_ends_on_the_nearest_code_of_the_central_range(target):
    table = toy_table()
    at = centre_of(table)
    range_code, cap_code = ring.band_search(at, target)
    expected_range = min(range(4), key=lambda r: abs(at(r, 128) - target))
    assert range_code == expected_range
    nearest = min(range(256), key=lambda c: abs(at(range_code, c) - target))
    assert abs(cap_code - nearest) <= 1
    assert abs(at(range_code, cap_code) / target - 1) < 0.003


def test_band_search_takes_the_earlier_range_on_a_tie():
    at = {(r, 128): 1.0e9 * (1 + 0.05 * abs(r - 1.5)) for r in range(4)}

    def frequency(range_code, cap_code):
        return at[range_code, 128] * (1 - 0.002 * (cap_code - 128))

    # ranges 1 and 2 count the same at cap 128, ranges 0 and 3 are farther
    assert ring.band_search(frequency, 1.025e9)[0] == 1
    assert ring.band_search(frequency, 1.03e9)[0] == 1
    assert ring.band_search(frequency, 1.08e9)[0] == 0


def test_band_search_picks_the_nearer_bracketing_code():
    # codes 100 and 101 bracket the target, 101 is nearer
    def frequency(range_code, cap_code):
        return 1.0e9 - (cap_code - 100) * 4e6 + (3e6 if range_code else 0)

    assert ring.band_search(frequency, 1.0e9 - 2.5e6) == (0, 101)
    assert ring.band_search(frequency, 1.0e9 - 1.5e6) == (0, 100)


@pytest.mark.parametrize("target", [0.2e9, 3.0e9])
def test_band_search_refuses_a_target_outside_the_range(target):
    with pytest.raises(MeasureError):
        ring.band_search(centre_of(toy_table()), target)


def test_band_search_refuses_a_missing_frequency():
    table = toy_table()
    at = centre_of(table)
    with pytest.raises(MeasureError):
        ring.band_search(lambda r, c: float("nan") if c == 128 else at(r, c), 1.0e9)


# overlap inside one range

@pytest.mark.parametrize("order", [1, -1])
def test_range_overlap_finds_a_gap_that_another_range_fills(order):
    table = {}
    for cap_code in range(4):
        low = 1.0e9 * (1 - 0.008 * cap_code)
        table[0, cap_code] = (low - 10e6, low)
        table[1, cap_code] = (low - 14e6, low - 4e6)
    # range 0, cap 1 to 2 leaves a 2 MHz gap, 20 % of the 10 MHz width
    table[0, 2] = (table[0, 1][0] - 12e6, table[0, 1][0] - 2e6)
    table = dict(list(table.items())[::order])
    assert ring.least_overlap(list(table.values()), 0.8e9, 1.2e9) > 0
    share, where = ring.range_overlap(table, 0.8e9, 1.2e9)
    assert share == pytest.approx(-0.2, rel=1e-6)
    assert where == (0, 1)


def test_range_overlap_leaves_out_codes_outside_the_span():
    # codes 0 and 1 leave a gap above 1.2 GHz, and codes 2 and 3 overlap by half
    table = {(0, 0): (1.40e9, 1.41e9), (0, 1): (1.30e9, 1.31e9),
             (0, 2): (1.205e9, 1.215e9), (0, 3): (1.195e9, 1.21e9)}
    share, where = ring.range_overlap(table, 0.8e9, 1.2e9)
    assert share == pytest.approx(0.5, rel=1e-6)
    assert where == (0, 2)


def test_range_overlap_refuses_garbled_or_empty_tables():
    with pytest.raises(MeasureError):
        ring.range_overlap({(0, 0): (1.0e9, float("nan")), (0, 1): (0.99e9, 1.0e9)}, 0.8e9, 1.2e9)
    with pytest.raises(MeasureError):
        ring.range_overlap({(0, 0): (1.0e9, 1.01e9)}, 0.8e9, 1.2e9)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_deviation_in_either_order(order):
    values = [0.060, 0.050, 0.062][::order]
    assert ring.largest_deviation(values, 0.058) == pytest.approx(0.008 / 0.058, rel=1e-9)


def test_largest_deviation_refuses_missing_values():
    with pytest.raises(MeasureError):
        ring.largest_deviation([], 0.058)
    with pytest.raises(MeasureError):
        ring.largest_deviation([0.05, float("nan")], 0.058)
    with pytest.raises(MeasureError):
        ring.largest_deviation([0.05], 0.0)


def test_codes_that_open_an_upper_bit_skip_more_edges():
    skips = ring_deck.step_skips([14, 15, 16, 17, 18, 19, 20, 127, 128])
    assert skips[0] == ring_deck.SWEEP_LEAD_EDGES
    # 14 to 15 closes cap0, 15 to 16 opens cap0 to cap3, 16 to 17 closes cap0,
    # 17 to 18 opens cap0 alone, 18 to 19 closes cap0, 19 to 20 opens cap0 and
    # cap1, 20 to 127 closes bits, 127 to 128 opens cap0 to cap6
    assert skips[1:] == [ring_deck.SWEEP_SKIP, ring_deck.SWEEP_OPEN_SKIP, ring_deck.SWEEP_SKIP,
                         ring_deck.SWEEP_SKIP, ring_deck.SWEEP_SKIP, ring_deck.SWEEP_SKIP,
                         ring_deck.SWEEP_SKIP, ring_deck.SWEEP_OPEN_SKIP]
    assert ring_deck.SWEEP_OPEN_SKIP > ring_deck.SWEEP_SKIP
    # 3 to 4 opens cap0 and cap1, 11 to 12 opens them with cap2 closing,
    # 7 to 8 opens cap0 to cap2
    assert ring_deck.step_skips([3, 4])[1] == ring_deck.SWEEP_SKIP
    assert ring_deck.step_skips([11, 12])[1] == ring_deck.SWEEP_SKIP
    assert ring_deck.step_skips([7, 8])[1] == ring_deck.SWEEP_OPEN_SKIP


# codes near the span

def test_span_codes_take_every_code_near_the_span():
    # 1 % slower a code from 1.5 GHz: 1.2 GHz at code 22.4, 0.8 GHz at code 63.2
    guesses = [1.5e9 / 1.01 ** code for code in range(256)]
    first, last = ring.span_codes(guesses, 0.8e9, 1.2e9, 0.05)
    assert first == 18  # 1.26 GHz and below
    assert last == 68  # 0.762 GHz and above
    assert ring.span_codes(guesses, 0.8e9, 1.2e9, 0.0) == (23, 63)


def test_span_codes_of_a_range_far_from_the_span():
    assert ring.span_codes([3.0e9 / 1.001 ** code for code in range(256)], 0.8e9, 1.2e9, 0.08) is None


def band_run(first, last, top=1.5e9, step=0.01, width=0.012):
    return {(0, code): (top / (1 + step) ** code * (1 - width), top / (1 + step) ** code)
            for code in range(first, last + 1)}


def test_span_extensions_of_clear_ends():
    # code 5 starts at 1.41 GHz and code 120 ends at 0.455 GHz
    table = band_run(5, 120)
    assert ring.span_extensions(table, 0, 5, 120, 0.8e9, 1.2e9, 0.03) == set()


def test_span_extensions_of_ends_inside_or_near_the_span():
    table = band_run(25, 60)
    assert ring.span_extensions(table, 0, 25, 60, 0.8e9, 1.2e9, 0.03) == {"faster", "slower"}
    # code 20 starts at 1.2146 GHz, 1.2 % above the span, inside a 3 % guard
    table = band_run(20, 120)
    assert ring.span_extensions(table, 0, 20, 120, 0.8e9, 1.2e9, 0.03) == {"faster"}
    assert ring.span_extensions(table, 0, 20, 120, 0.8e9, 1.2e9, 0.01) == set()
    # code 70 ends at 0.747 GHz, 6.6 % below the span, and code 66 at 0.778 GHz, just inside a 3 % guard
    assert ring.span_extensions(band_run(5, 70), 0, 5, 70, 0.8e9, 1.2e9, 0.03) == set()
    assert ring.span_extensions(band_run(5, 66), 0, 5, 66, 0.8e9, 1.2e9, 0.03) == {"slower"}


def test_span_extensions_stop_at_the_range_ends():
    table = band_run(0, 255, top=1.1e9, step=0.001)
    assert ring.span_extensions(table, 0, 0, 255, 0.8e9, 1.2e9, 0.03) == set()


def test_span_extensions_refuse_a_missing_or_garbled_end():
    table = band_run(25, 60)
    with pytest.raises(MeasureError):
        ring.span_extensions(table, 0, 24, 60, 0.8e9, 1.2e9, 0.03)
    table[0, 60] = (0.9e9, float("nan"))
    with pytest.raises(MeasureError):
        ring.span_extensions(table, 0, 25, 60, 0.8e9, 1.2e9, 0.03)
