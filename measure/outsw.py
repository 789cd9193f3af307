"""Pulse widths of a switched clock, runts and switch completion."""

from dataclasses import dataclass

import numpy as np

from measure.waveform import MeasureError, crossings


@dataclass(frozen=True)
class Pulse:
    start: float
    width: float
    level: str


def pulses(time, value, vdd, start, stop):
    """Every complete high and low pulse at vdd/2 that begins and ends in [start, stop]."""
    if not vdd > 0 or not stop > start:
        raise MeasureError(f"bad pulse window: vdd {vdd}, {start} to {stop}")
    rises = crossings(time, value, vdd / 2, "rise")
    falls = crossings(time, value, vdd / 2, "fall")
    edges = sorted([(t, "rise") for t in rises] + [(t, "fall") for t in falls])
    edges = [edge for edge in edges if start <= edge[0] <= stop]

    found = []
    for (t0, kind0), (t1, kind1) in zip(edges, edges[1:]):
        if kind0 == kind1:
            raise MeasureError(f"two {kind0} edges in a row at {t0:.4g} s and {t1:.4g} s")
        level = "high" if kind0 == "rise" else "low"
        found.append(Pulse(t0, t1 - t0, level))
    if not found:
        raise MeasureError(f"no complete pulse between {start:.4g} s and {stop:.4g} s")
    return found


def runts(time, value, vdd, start, stop):
    """Start times of excursions past a quarter of the swing that turn back before vdd/2."""
    levels = {"low": 0.25 * vdd, "mid": 0.5 * vdd, "high": 0.75 * vdd}
    events = []
    for name, level in levels.items():
        for edge in ("rise", "fall"):
            events += [(t, name, edge) for t in crossings(time, value, level, edge)]
    events = sorted(event for event in events if start <= event[0] <= stop)

    found = []
    opened = {}
    for t, name, edge in events:
        if name == "mid":
            opened.clear()
        elif (name, edge) in (("low", "rise"), ("high", "fall")):
            opened[name] = t
        elif name in opened:
            found.append(opened.pop(name))
    return found


def shortest(pulse_lists):
    """The narrowest pulse of all lists."""
    every = [pulse for pulse_list in pulse_lists for pulse in pulse_list]
    if not every:
        raise MeasureError("no pulses to compare")
    return min(every, key=lambda pulse: pulse.width)


def switch_done(pulse_list, selected, boundary, to_faster):
    """Start of the first high pulse after selected that belongs to the new clock.

    A high pulse narrower than boundary is taken as the faster clock's.
    """
    for pulse in pulse_list:
        if pulse.level != "high" or pulse.start < selected:
            continue
        if (pulse.width < boundary) == to_faster:
            return pulse.start
    direction = "faster" if to_faster else "slower"
    raise MeasureError(f"no pulse of the {direction} clock after {selected:.4g} s")


def select_time(time, value, vdd, edge, after=0.0):
    """First crossing of vdd/2 by the select line in the given direction."""
    found = crossings(time, value, vdd / 2, edge)
    found = found[found >= after]
    if found.size == 0:
        raise MeasureError(f"the select line has no {edge} edge after {after:.4g} s")
    return float(found[0])


def average_power(time, current, vdd, start, stop):
    """Supply power over [start, stop] from the current into the supply source."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"power window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points in the power window")
    # ngspice reports a supply's current as negative while it delivers power
    charge = -np.trapezoid(current[inside], time[inside])
    return vdd * charge / (time[inside][-1] - time[inside][0])
