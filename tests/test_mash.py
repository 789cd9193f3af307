import numpy as np
import pytest

from measure.mash import bit_changes, change_delays, sequence_period, words_at
from measure.waveform import MeasureError

VDD = 1.8
BITS = ["v(mod3)", "v(mod2)", "v(mod1)", "v(mod0)"]


def waveform(words, period=10e-9, change=5e-9, edge=50e-12):
    """Bits of words that change at change + k * period, with linear edges."""
    time = [0.0]
    levels = [[(words[0] >> (3 - b)) & 1] for b in range(4)]
    for k in range(1, len(words)):
        start = change + (k - 1) * period
        for at, word in ((start, words[k - 1]), (start + edge, words[k])):
            time.append(at)
            for b in range(4):
                levels[b].append((word >> (3 - b)) & 1)
    time.append(change + len(words) * period)
    for b in range(4):
        levels[b].append(levels[b][-1])
    columns = {"time": np.array(time)}
    for b, name in enumerate(BITS):
        columns[name] = VDD * np.array(levels[b], dtype=float)
    return columns


def test_words_known_answer():
    words = [10, 9, 11, 9, 12, 9, 11]
    columns = waveform(words)
    samples = 10e-9 * np.arange(len(words))
    assert words_at(columns, BITS, samples, VDD).tolist() == words


def test_words_bit_order_matters():
    columns = waveform([11, 12, 1])
    samples = [0.0, 10e-9, 20e-9]
    assert words_at(columns, BITS[::-1], samples, VDD).tolist() == [13, 3, 8]


def test_words_mid_edge_fails():
    columns = waveform([0, 15])
    with pytest.raises(MeasureError):
        words_at(columns, BITS, [5e-9 + 25e-12], VDD)


def test_words_missing_or_outside():
    columns = waveform([1, 2])
    with pytest.raises(MeasureError):
        words_at({k: v for k, v in columns.items() if k != "v(mod1)"}, BITS, [1e-9], VDD)
    with pytest.raises(MeasureError):
        words_at(columns, BITS, [1e-6], VDD)
    with pytest.raises(MeasureError):
        words_at(columns, BITS, [], VDD)


def test_change_delays_known_answer():
    columns = waveform([10, 9, 11, 9])
    changes = bit_changes(columns, BITS, VDD)
    falls = 5e-9 - 80e-12 + 10e-9 * np.arange(4)
    delays = change_delays(falls, changes)
    # 1010 to 1001 moves two bits, 1001 to 1011 and back one each
    assert delays.size == 4
    assert np.allclose(delays, 80e-12 + 25e-12, atol=1e-15)


def test_change_delays_rising_edges_read_long():
    # ref rising at the changes, so the latest fall is half a period earlier
    falls = 10e-9 * np.arange(4)
    delays = change_delays(falls, [5e-9 + 25e-12, 15e-9 + 25e-12])
    assert np.allclose(delays, 5e-9 + 25e-12)


def test_change_before_first_fall_fails():
    with pytest.raises(MeasureError):
        change_delays([10e-9], [5e-9, 15e-9])
    with pytest.raises(MeasureError):
        change_delays([], [5e-9])


def test_sequence_period():
    assert sequence_period([9, 11, 9, 12] * 3, 16) == 4
    assert sequence_period([0, 0, 1, 0, 0, 1, 0, 0] * 2, 16) == 8
    assert sequence_period([7, 10] * 4, 16) == 2
    assert sequence_period([10] * 3, 16) == 1


def test_sequence_period_not_found():
    with pytest.raises(MeasureError):
        sequence_period([9, 11, 9, 12, 9, 11, 9, 11], 16)
    with pytest.raises(MeasureError):
        sequence_period([9, 11, 9, 12, 9, 11], 16)
    with pytest.raises(MeasureError):
        sequence_period([0, 0, 1, 0, 0, 1, 0, 0] * 2, 4)
