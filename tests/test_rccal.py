import math

import pytest

from measure.rccal import BITS, TOP, CalFail, logic_level, successive_approximation
from measure.waveform import MeasureError


def threshold_comparator(limit, calls=None):
    """Reads slow (tau too long) above code limit, as the replica does."""
    def slow(code):
        if calls is not None:
            calls.append(code)
        return code > limit
    return slow


# search
def test_finds_the_slowest_fast_code():
    assert successive_approximation(threshold_comparator(37)) == 37


@pytest.mark.parametrize("limit", [0, 1, 20, 31, 32, 40, 62])
def test_every_limit_is_found(limit):
    assert successive_approximation(threshold_comparator(limit)) == limit


def test_factor_of_two_in_the_limit_is_seen():
    assert successive_approximation(threshold_comparator(20)) == 20
    assert successive_approximation(threshold_comparator(40)) == 40


def test_ends_first_then_msb_first():
    calls = []
    successive_approximation(threshold_comparator(37, calls))
    assert calls == [0, TOP, 32, 48, 40, 36, 38, 37]
    assert len(calls) == BITS + 2


# calfail
def test_always_slow_is_calfail():
    with pytest.raises(CalFail):
        successive_approximation(lambda code: True)


def test_always_fast_is_calfail():
    with pytest.raises(CalFail):
        successive_approximation(lambda code: False)


def test_swapped_polarity_is_calfail():
    with pytest.raises(CalFail):
        successive_approximation(lambda code: code < 37)


def test_calfail_is_a_measure_error():
    assert issubclass(CalFail, MeasureError)


# garbled decisions
@pytest.mark.parametrize("answer", [None, 1, "1", 0.5])
def test_a_decision_that_is_not_a_bit_raises(answer):
    with pytest.raises(MeasureError):
        successive_approximation(lambda code: answer)


# output level
def test_logic_levels():
    assert logic_level(1.79, 1.8) is True
    assert logic_level(0.02, 1.8) is False
    assert logic_level(1.70, 1.71) is True


def test_level_between_rails_raises():
    with pytest.raises(MeasureError):
        logic_level(0.9, 1.8)
    with pytest.raises(MeasureError):
        logic_level(0.3, 1.8)


def test_garbled_level_raises():
    for volts in (math.nan, math.inf, None, "1.8"):
        with pytest.raises(MeasureError):
            logic_level(volts, 1.8)
    with pytest.raises(MeasureError):
        logic_level(1.8, 0.0)
