import numpy as np
import pytest

from measure.vcocnt import bus_value, cycles_in_window, edge_distance, level_at
from measure.waveform import MeasureError


def test_bus_value_msb_first():
    levels = [1.8 * bit for bit in [0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 0, 1]]
    assert bus_value(levels, 1.8) == 125
    assert bus_value(levels[::-1], 1.8) == 3040
    assert bus_value([1.8, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0], 1.8) == 2048
    assert bus_value([0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1.7], 1.8) == 1


@pytest.mark.parametrize("levels", [[], [0.9, 0], [np.nan, 0]])
def test_bus_value_refuses_undecided_bits(levels):
    with pytest.raises(MeasureError):
        bus_value(levels, 1.8)


def test_cycles_in_window():
    rises = 0.8e-9 * np.arange(200) + 0.1e-9
    # 100 ns window, placed between edges: exactly 125 edges
    assert cycles_in_window(rises, 10.5e-9, 110.5e-9) == 125
    # an edge at the opening counts, one at the closing does not
    assert cycles_in_window(rises, rises[10], rises[20]) == 10
    assert cycles_in_window(rises, 10.5e-9, 50.5e-9) == 50


def test_cycles_in_window_needs_the_whole_window():
    rises = 0.8e-9 * np.arange(20)
    with pytest.raises(MeasureError):
        cycles_in_window(rises, 1e-9, 30e-9)
    with pytest.raises(MeasureError):
        cycles_in_window(rises, 5e-9, 2e-9)
    with pytest.raises(MeasureError):
        cycles_in_window(rises[::-1], 1e-9, 5e-9)


def test_level_at():
    assert level_at([0, 1e-9, 2e-9], [0, 1.8, 0], 0.5e-9) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        level_at([0, 1e-9], [0, 1.8], 3e-9)


def test_edge_distance():
    rises = np.array([1e-9, 2e-9, 3e-9])
    assert edge_distance(rises, [1.3e-9, 2.9e-9]) == pytest.approx(0.1e-9)
    assert edge_distance(rises, [2.9e-9, 1.3e-9]) == pytest.approx(0.1e-9)
    with pytest.raises(MeasureError):
        edge_distance(rises, [])
