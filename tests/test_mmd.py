import numpy as np
import pytest

from measure.mmd import (
    edge_indices,
    high_cycles,
    intended_words,
    offsets,
    periods_in_cycles,
    retime_margins,
    wrong_loads,
)
from measure.waveform import MeasureError

T_VCO = 1 / 1.025e9
SEQUENCE = [9, 11, 9, 12]


def divider_edges(words, half, lag=0.3e-9, first=5):
    """Clock rises and the output edges of an ideal divider loading words in turn."""
    total = first + sum(words) + 3
    clock = 1e-9 + T_VCO * np.arange(total)
    starts = first + np.concatenate([[0], np.cumsum(words)])
    rises = clock[starts] + lag
    falls = clock[starts[:-1] + half] + lag
    return clock, rises, falls


def test_periods_count_cycles():
    clock, rises, _ = divider_edges(SEQUENCE * 3, 5)
    assert periods_in_cycles(clock, rises).tolist() == SEQUENCE * 3


def test_periods_do_not_depend_on_lag():
    for lag in (0.05e-9, 0.7e-9):
        clock, rises, _ = divider_edges([7, 15, 10], 4, lag=lag)
        assert periods_in_cycles(clock, rises).tolist() == [7, 15, 10]


def test_high_cycles():
    clock, rises, falls = divider_edges(SEQUENCE, 5)
    assert high_cycles(clock, rises, falls).tolist() == [5, 5, 5, 5]
    clock, rises, falls = divider_edges([8, 8], 4)
    assert high_cycles(clock, rises, falls).tolist() == [4, 4]


def test_high_cycles_needs_a_fall_between_rises():
    clock, rises, falls = divider_edges(SEQUENCE, 5)
    with pytest.raises(MeasureError):
        high_cycles(clock, rises, falls[1:])


def test_garbled_lag_fails():
    clock, rises, _ = divider_edges(SEQUENCE, 5)
    rises = rises.copy()
    rises[2] += 0.4 * T_VCO
    with pytest.raises(MeasureError):
        edge_indices(clock, rises)


@pytest.mark.parametrize("clock, edges", [([], [1e-9]), ([0, 1e-9], []), ([1e-9, 0], [0.5e-9]),
                                          ([0, 1e-9, np.nan], [0.5e-9]), ([1e-9, 2e-9], [0.5e-9])])
def test_missing_or_garbled_edges_fail(clock, edges):
    with pytest.raises(MeasureError):
        edge_indices(clock, edges)


def ref_and_words(count, sequence, change_delay=50e-12):
    ref = 10e-9 * np.arange(count) + 2e-9
    changes = ref + 5e-9 + change_delay
    words = [sequence[index % len(sequence)] for index in range(count)]
    return ref, changes, words


def test_intended_word_is_the_one_valid_at_the_nearest_ref_rise():
    ref, changes, words = ref_and_words(6, [9, 11, 9, 12])
    # words[k] is valid from changes[k] to changes[k+1], around ref[k+1]
    starts = ref[1:5] + np.array([0.1e-9, -1.5e-9, 3.9e-9, 0.0])
    assert intended_words(starts, ref, changes, words).tolist() == [9, 11, 9, 12]


def test_swapped_order_is_caught():
    ref, changes, words = ref_and_words(14, SEQUENCE)
    starts = ref[1:13] + 1e-9
    intended = intended_words(starts, ref, changes, words)
    assert wrong_loads(np.array(SEQUENCE * 3), intended) == 0
    assert wrong_loads(np.array([9, 12, 9, 11] * 3), intended) == 6
    assert wrong_loads(np.array([11, 9, 12, 9] * 3), intended) == 12


def test_wrong_loads_needs_equal_lengths():
    with pytest.raises(MeasureError):
        wrong_loads([9, 11], [9, 11, 9])
    with pytest.raises(MeasureError):
        wrong_loads([], [])


def test_intended_word_fails_outside_records():
    ref, changes, words = ref_and_words(4, SEQUENCE)
    with pytest.raises(MeasureError):
        intended_words([ref[0] - 0.5e-9], ref, changes, words)
    with pytest.raises(MeasureError):
        intended_words([ref[-1] + 6e-9], ref, changes, words)
    with pytest.raises(MeasureError):
        intended_words([ref[1]], ref, changes, words[:-1])


def test_offsets_sign():
    ref = np.array([10e-9, 20e-9, 30e-9])
    assert np.allclose(offsets([11.5e-9, 18.5e-9], ref), [1.5e-9, -1.5e-9])


def test_retime_margins():
    clock = 1e-9 * np.arange(40)
    changes = np.array([3.5e-9, 13.5e-9, 23.5e-9, 33.5e-9])
    # retiming edges at 10 ns and 21 ns
    setup, hold = retime_margins(clock, np.array([11, 22]), changes)
    assert setup == pytest.approx(6.5e-9)
    assert hold == pytest.approx(2.5e-9)
    setup, hold = retime_margins(clock, np.array([22, 11]), changes)
    assert setup == pytest.approx(6.5e-9)
    assert hold == pytest.approx(2.5e-9)
    with pytest.raises(MeasureError):
        retime_margins(clock, np.array([2]), changes)
