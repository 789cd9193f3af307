#!/usr/bin/env python3
"""Reference duty corrector bench (refdcc): output duty for 40 to 60% input duty."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402
from measure.duty import duty_cycle, edge_delays, period_duties, settle_time, transition_times  # noqa: E402
from measure.waveform import MeasureError, crossings, load_wrdata, print_figure  # noqa: E402

PERIOD = 10e-9
EDGE = 100e-12
START = 2e-9
MAX_STEP = 200e-12

# The first segment starts from the operating point, the others are steps from the last. At ss
# the duty comes within the settling tolerance 0.98 us after the start but still reads 0.02 points
# low from 1.05 us, so the first segment's measured window starts at 1.15 us.
SEGMENTS = ((40, 135), (60, 30), (45, 30), (55, 30), (50, 30))
MEASURED = 20
SETTLE_TOLERANCE = 0.005

STATE = ("avg", "vctl", "mir", "half")
VECTORS = ["v(refin)", "v(ref)"] + [f"v(xdut.{node})" for node in STATE] + ["i(vdut)"]


def stimulus(segments, vdd):
    """refin as a PWL source: one (duty %, periods) pair after another."""
    points = [(0.0, 0.0)]
    boundaries = []
    time = START
    for duty, periods in segments:
        boundaries.append(time)
        for _ in range(periods):
            fall = time + duty / 100 * PERIOD
            points += [(time, 0.0), (time + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
            time += PERIOD
    boundaries.append(time)
    text = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
    return f"vrefsrc refsrc 0 pwl({text})\n", boundaries


def control(stop, name):
    vectors = " ".join(VECTORS)
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran 5p {stop:.6g} 0 {MAX_STEP:.3g}",
        f"wrdata {name}.txt {vectors}",
        ".endc",
        "",
    ])


def write_deck(folder, segments, vdd, name, prefix=""):
    """The bench deck and its included files, the latter named with prefix."""
    source, boundaries = stimulus(segments, vdd)
    deck = (ROOT / "bench" / "refdcc" / "refdcc.sp").read_text()
    texts = {
        "params.spice": f".param vdd={vdd}\n",
        "stimulus.spice": source,
        "control.spice": control(boundaries[-1], name),
    }
    for include, text in texts.items():
        if f".include {include}\n" not in deck:
            raise MeasureError(f"the refdcc deck has no '.include {include}' line")
        (folder / f"{prefix}{include}").write_text(text)
        deck = deck.replace(f".include {include}\n", f".include {prefix}{include}\n")
    return deck, boundaries


def mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def main():
    vdd = ngspice.corner()["vdd"]
    folder = ngspice.run_folder()
    ngspice.stage(folder)
    deck, boundaries = write_deck(folder, SEGMENTS, vdd, "refdcc")
    ngspice.run(deck, folder, "refdcc")

    wave = load_wrdata(folder / "refdcc.txt", VECTORS)
    time, ref, refin = wave["time"], wave["v(ref)"], wave["v(refin)"]
    if time[-1] < boundaries[-1] * 0.999:
        raise MeasureError(f"the run stops at {time[-1]:.4g} s")
    level = vdd / 2

    worst_error = 0.0
    worst_settle = 0.0
    spread = 0.0
    delays = []
    for (duty_in, _), begin, end in zip(SEGMENTS, boundaries, boundaries[1:]):
        window = end - MEASURED * PERIOD
        measured_in = duty_cycle(time, refin, level, window, end)
        if abs(measured_in - duty_in / 100) > 0.001:
            raise MeasureError(f"refin's duty is {measured_in:.4f}, not {duty_in}%")
        duty = duty_cycle(time, ref, level, window, end, MEASURED - 2, PERIOD)
        starts, duties = period_duties(time, ref, level, begin, end)
        spread = max(spread, float(np.ptp(duties[starts >= window])))
        settled = settle_time(starts, duties, duty, SETTLE_TOLERANCE) - begin
        state = ", ".join(f"{node} {mean(time, wave[f'v(xdut.{node})'], window, end):.4f} V" for node in STATE)
        found = edge_delays(crossings(time, refin, level, "rise"), crossings(time, ref, level, "rise"),
                            window, end)
        delays += list(found)
        print(f"# input {duty_in}%: output {100 * duty:.3f}%, settled in {settled * 1e6:.3f} us, "
              f"rise delay {np.mean(found) * 1e12:.1f} ps, {state}")
        print_figure(f"duty_pct_in{duty_in}", 100 * duty)
        worst_error = max(worst_error, abs(100 * duty - 50))
        worst_settle = max(worst_settle, settled)

    rise, fall = transition_times(time, ref, vdd, boundaries[-1] - MEASURED * PERIOD, boundaries[-1])
    current = -mean(time, wave["i(vdut)"], boundaries[-1] - MEASURED * PERIOD, boundaries[-1])

    print_figure("duty_error_pct", worst_error)
    print_figure("settle_us", worst_settle * 1e6)
    print_figure("duty_spread_pct", 100 * spread)
    print_figure("rise_delay_ps", float(np.mean(delays)) * 1e12)
    print_figure("rise_delay_spread_ps", float(np.ptp(delays)) * 1e12)
    print_figure("rise_ps", rise * 1e12)
    print_figure("fall_ps", fall * 1e12)
    print_figure("power_mw", current * vdd * 1e3)


if __name__ == "__main__":
    ngspice.bench_main("refdcc", main)
