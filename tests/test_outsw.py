import numpy as np
import pytest

from bench.outsw.run import PHASES, STOP, measure_case, schedule
from measure.outsw import Pulse, average_power, pulses, runts, select_time, shortest, switch_done
from measure.waveform import MeasureError

VDD = 1.8
RAMP = 40e-12


def clock(edges, stop, low=0.0, high=VDD):
    """Trapezoid wave starting low; each edge is centred on its time in the list."""
    time, value = [0.0], [low]
    level = low
    for t in edges:
        time += [t - RAMP / 2, t + RAMP / 2]
        value += [level, high if level == low else low]
        level = value[-1]
    time.append(stop)
    value.append(level)
    return np.array(time), np.array(value)


def square(period, duty, count, start=1e-9):
    edges = []
    for n in range(count):
        edges += [start + n * period, start + (n + duty) * period]
    return edges


def test_known_duty():
    time, value = clock(square(1e-9, 0.3, 5), 7e-9)
    found = pulses(time, value, VDD, 0, 7e-9)
    highs = [p.width for p in found if p.level == "high"]
    lows = [p.width for p in found if p.level == "low"]
    assert np.allclose(highs, 0.3e-9, atol=1e-13) and len(highs) == 5
    assert np.allclose(lows, 0.7e-9, atol=1e-13) and len(lows) == 4
    assert found[0].level == "high" and found[0].start == pytest.approx(1e-9)


def test_window_drops_partial_pulses():
    time, value = clock(square(1e-9, 0.5, 5), 7e-9)
    found = pulses(time, value, VDD, 1.2e-9, 3.7e-9)
    assert [p.start for p in found] == pytest.approx([1.5e-9, 2e-9, 2.5e-9, 3e-9])


def test_glitch_is_the_shortest():
    edges = square(10e-9, 0.5, 2) + [21e-9, 21.12e-9] + square(0.8e-9, 0.5, 5, start=24e-9)
    time, value = clock(edges, 30e-9)
    narrowest = shortest([pulses(time, value, VDD, 0, 30e-9)])
    assert narrowest.level == "high"
    assert narrowest.width == pytest.approx(0.12e-9, abs=1e-13)
    assert narrowest.start == pytest.approx(21e-9)


def test_short_low_pulse_keeps_its_level():
    time, value = clock([1e-9, 3e-9, 3.1e-9, 5e-9], 6e-9)
    narrowest = shortest([pulses(time, value, VDD, 0, 6e-9)])
    assert narrowest.level == "low"
    assert narrowest.width == pytest.approx(0.1e-9, abs=1e-13)


def test_shortest_in_both_orders():
    wide = [Pulse(1e-9, 400e-12, "high"), Pulse(2e-9, 450e-12, "low")]
    narrow = [Pulse(5e-9, 300e-12, "low"), Pulse(6e-9, 500e-12, "high")]
    assert shortest([wide, narrow]).width == pytest.approx(300e-12)
    assert shortest([narrow, wide]).width == pytest.approx(300e-12)
    assert shortest([[Pulse(0, 2e-9, "high"), Pulse(1, 1e-9, "low")]]).width == pytest.approx(1e-9)
    assert shortest([[Pulse(0, 1e-9, "low"), Pulse(1, 2e-9, "high")]]).width == pytest.approx(1e-9)


def test_runts_found():
    time = np.array([0, 1, 1.1, 1.2, 2, 2.1, 2.2, 3, 3.1, 3.2, 4]) * 1e-9
    value = np.array([0, 0, 0.7, 0, 0, VDD, VDD, VDD, 1.0, VDD, VDD])
    assert runts(time, value, VDD, 0, 4e-9) == pytest.approx([1.064286e-9, 3.05625e-9], abs=1e-14)


def test_clean_clock_has_no_runts():
    time, value = clock(square(1e-9, 0.5, 5), 7e-9)
    assert runts(time, value, VDD, 0, 7e-9) == []


def test_switch_done_both_ways():
    edges = square(10e-9, 0.5, 2) + square(0.8e-9, 0.5, 6, start=21e-9) + square(10e-9, 0.5, 2, start=30e-9)
    time, value = clock(edges, 52e-9)
    found = pulses(time, value, VDD, 0, 52e-9)
    assert switch_done(found, 12e-9, 2.5e-9, to_faster=True) == pytest.approx(21e-9)
    assert switch_done(found, 22e-9, 2.5e-9, to_faster=False) == pytest.approx(30e-9)
    with pytest.raises(MeasureError):
        switch_done(found, 31e-9, 2.5e-9, to_faster=True)


def test_select_time():
    time, value = clock([2e-9, 6e-9], 8e-9)
    assert select_time(time, value, VDD, "rise") == pytest.approx(2e-9)
    assert select_time(time, value, VDD, "fall", after=2e-9) == pytest.approx(6e-9)
    with pytest.raises(MeasureError):
        select_time(time, value, VDD, "rise", after=3e-9)


def test_power_known_answer():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert average_power(time, current, VDD, 0, 4e-9) == pytest.approx(1.8e-3)
    assert average_power(time, current, VDD, 6e-9, 10e-9) == pytest.approx(5.4e-3)
    assert average_power(time, -current, VDD, 0, 4e-9) == pytest.approx(-1.8e-3)
    with pytest.raises(MeasureError):
        average_power(time, current, VDD, 5e-9, 12e-9)


@pytest.mark.parametrize("value", [np.zeros(50), np.full(50, VDD)])
def test_flat_line_fails(value):
    with pytest.raises(MeasureError):
        pulses(np.linspace(0, 5e-9, 50), value, VDD, 0, 5e-9)


def test_garbled_input_fails():
    with pytest.raises(MeasureError):
        pulses(np.linspace(0, 1e-9, 10), np.zeros(9), VDD, 0, 1e-9)
    with pytest.raises(MeasureError):
        pulses([], [], VDD, 0, 1e-9)
    time, value = clock(square(1e-9, 0.5, 3), 5e-9)
    with pytest.raises(MeasureError):
        pulses(time, value, 0, 0, 5e-9)
    with pytest.raises(MeasureError):
        pulses(time, value, VDD, 4e-9, 1e-9)
    with pytest.raises(MeasureError):
        shortest([[], []])


def test_schedule_covers_eight_phases():
    period = 1 / 1.2e9
    cases = schedule(period)
    against_vco = sorted((case["sel_up"] - case["vco_delay"]) % period for case in cases)
    steps = np.diff(against_vco)
    assert np.allclose(steps, period / PHASES, rtol=1e-6)
    delays = sorted(case["vco_delay"] for case in cases)
    assert np.allclose(np.diff(delays), period / PHASES, rtol=1e-6)
    assert all(case["sel_down"] - case["sel_up"] > 30e-9 for case in cases)


def write_run(path, clock_edges, select_edges):
    time = np.linspace(0, STOP, 96001)
    clock_time, clock_value = clock(clock_edges, STOP)
    select_times, select_levels = clock(select_edges, STOP)
    columns = [time, np.interp(time, select_times, select_levels), np.interp(time, clock_time, clock_value),
               np.full(time.size, -1e-3)]
    with open(path, "w") as handle:
        handle.write("time v(selsyn) v(clkout) i(vdut)\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def ref_edges(start, stop):
    edges = []
    for n in range(int(start / 10e-9), int(stop / 10e-9) + 1):
        edges += [n * 10e-9 + 0.05e-9, n * 10e-9 + 5.05e-9]
    return [edge for edge in edges if start <= edge < stop]


def test_measure_case_known_switch(tmp_path):
    fast = square(1e-9, 0.45, 30, start=40e-9)
    edges = ref_edges(0, 30e-9) + fast + ref_edges(80e-9, STOP)
    path = tmp_path / "run.txt"
    write_run(path, edges, [25e-9, 60e-9])
    result = measure_case(path, VDD)
    assert result["done_up"] == pytest.approx(40e-9, abs=2e-12)
    assert result["cycles"] == pytest.approx(2.005, abs=1e-3)
    assert shortest([result["pulses"]]).width == pytest.approx(0.45e-9, abs=2e-12)
    assert result["runts"] == []


def test_measure_case_without_switch_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, ref_edges(0, STOP), [25e-9, 60e-9])
    with pytest.raises(MeasureError):
        measure_case(path, VDD)
    with pytest.raises(MeasureError):
        measure_case(tmp_path / "none.txt", VDD)
