"""Preset band code and control voltage for a target frequency."""

import itertools
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import ring_deck  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

LAST_CAP = 255


def pick_range(ends, target_hz):
    """The range whose cap span holds target_hz most centrally, on a log scale.

    ends maps range to (f at the last cap code, f at cap 0).
    """
    best, best_margin = None, -math.inf
    for range_code, (slowest, fastest) in ends.items():
        if not 0 < slowest < fastest:
            raise MeasureError(f"range {range_code} does not slow down with cap: {slowest}, {fastest}")
        margin = min(math.log(target_hz / slowest), math.log(fastest / target_hz))
        if margin > best_margin:
            best, best_margin = range_code, margin
    if best is None or best_margin < 0:
        raise MeasureError(f"no range reaches {target_hz / 1e9:.4f} GHz")
    return best


def bisect_cap(frequency_at, target_hz, known=None):
    """The cap code whose frequency lies nearest target_hz.

    Frequency falls as the code rises. known may hold measured codes, and
    must include 0 and the last code when given.
    """
    seen = dict(known or {})

    def measure(code):
        if code not in seen:
            seen[code] = frequency_at(code)
        return seen[code]

    low, high = 0, LAST_CAP
    if not measure(high) <= target_hz <= measure(low):
        raise MeasureError(f"{target_hz / 1e9:.4f} GHz is outside cap codes 0 to {LAST_CAP}")
    while high - low > 1:
        middle = (low + high) // 2
        if measure(middle) >= target_hz:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda code: abs(seen[code] - target_hz))


def solve_vctrl(points, target_hz):
    """vctrl for target_hz by linear interpolation between measured points.

    points is a list of (vctrl, frequency) across the window. Returns the
    voltage and the local slope in Hz/V.
    """
    points = sorted(points)
    if len(points) < 2:
        raise MeasureError("two or more points are needed")
    for (v_a, f_a), (v_b, f_b) in zip(points, points[1:]):
        if not (v_b > v_a and f_b > f_a):
            raise MeasureError(f"frequency does not rise with vctrl: {points}")
    if not points[0][1] <= target_hz <= points[-1][1]:
        raise MeasureError(f"{target_hz / 1e9:.4f} GHz is outside this band's window")
    for (v_a, f_a), (v_b, f_b) in zip(points, points[1:]):
        if f_a <= target_hz <= f_b:
            slope = (f_b - f_a) / (v_b - v_a)
            return v_a + (target_hz - f_a) / slope, slope
    raise MeasureError("no segment holds the target")


def find_preset(folder, target_hz):
    """Band code and vctrl for target_hz, with header.spice and cells.spice staged in folder."""
    folder = pathlib.Path(folder)
    vdd = ngspice.corner()["vdd"]
    levels = ring_deck.bias_levels(folder, vdd)
    numbers = itertools.count()

    def frequencies(bands):
        name = f"preset_{next(numbers)}"
        runs = [(r, c, v, f"{name}_{index}") for index, (r, c, v) in enumerate(bands)]
        return ring_deck.run_bands(folder, name, runs, vdd)

    # range from its fastest and slowest code
    corners = [(r, c, levels["vmid"]) for r in range(4) for c in (0, LAST_CAP)]
    measured = frequencies(corners)
    ends = {r: (measured[2 * r + 1], measured[2 * r]) for r in range(4)}
    range_code = pick_range(ends, target_hz)

    # cap code at the window centre
    known = {0: ends[range_code][1], LAST_CAP: ends[range_code][0]}
    cap_code = bisect_cap(lambda code: frequencies([(range_code, code, levels["vmid"])])[0],
                          target_hz, known)

    # vctrl inside the band
    voltages = (levels["vlo"], levels["vmid"], levels["vhi"])
    window = frequencies([(range_code, cap_code, v) for v in voltages])
    vctrl, slope = solve_vctrl(list(zip(voltages, window)), target_hz)
    checked = frequencies([(range_code, cap_code, vctrl)])[0]

    return {
        "range": range_code,
        "cap": cap_code,
        "vctrl": float(vctrl),
        "kvco_hz_per_v": float(slope),
        "f_at_vctrl_hz": float(checked),
        "window": [(float(v), float(f)) for v, f in zip(voltages, window)],
        "levels": {name: float(value) for name, value in levels.items()},
    }
