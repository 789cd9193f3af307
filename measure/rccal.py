"""Successive approximation of the tau trim on the rccal comparator."""

import math

from measure.waveform import MeasureError

BITS = 6
TOP = (1 << BITS) - 1


class CalFail(MeasureError):
    """The comparator gives the same answer at both ends of the code."""


def logic_level(volts, vdd):
    """A latched output read as a bit; a level between the rails is undecided and raises."""
    if not (isinstance(volts, (int, float)) and math.isfinite(volts)):
        raise MeasureError(f"output level {volts!r} is not a number")
    if not vdd > 0:
        raise MeasureError(f"supply {vdd!r} is not positive")
    if volts > 0.9 * vdd:
        return True
    if volts < 0.1 * vdd:
        return False
    raise MeasureError(f"output at {volts:.3f} V of {vdd:.3f} V is neither low nor high")


def successive_approximation(slow, bits=BITS):
    """Trim code from slow(code), True when tau is too long at code.

    Code 0 is the fastest and the top code the slowest. Both ends are tried first:
    code 0 must read fast and the top code slow, or CalFail is raised. Then each bit
    from the MSB is set on trial and kept when the comparator reads fast, so the
    result is the slowest code that still reads fast.
    """
    top = (1 << bits) - 1
    fast_end = _bit(slow(0), 0)
    slow_end = _bit(slow(top), top)
    if fast_end == slow_end:
        raise CalFail(f"the comparator reads {'slow' if fast_end else 'fast'} at codes 0 and {top}")
    if fast_end:
        raise CalFail(f"the comparator reads slow at code 0 and fast at code {top}")

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if not _bit(slow(trial), trial):
            code = trial
    return code


def _bit(answer, code):
    if not isinstance(answer, bool):
        raise MeasureError(f"decision at code {code} is {answer!r}, not a bit")
    return answer
