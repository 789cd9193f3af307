"""Count windows of the oscillator-cycle counter."""

import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from measure import ngspice  # noqa: E402
from measure.vcocnt import bus_value, cycles_in_window, edge_distance, level_at  # noqa: E402
from measure.waveform import MeasureError, crossings, load_wrdata, print_figure  # noqa: E402

FREQUENCY = 1.25e9
PERIOD = 1 / FREQUENCY
EDGE = 100e-12
BITS = [f"cnt{index}" for index in range(11, -1, -1)]

# clear, window, two reads, clear, window, read (seconds)
CLEAR_1 = (2e-9, 8e-9)
WINDOW_A = (10.95e-9, 110.95e-9)
CLEAR_2 = (155e-9, 160e-9)
WINDOW_B = (165.95e-9, 225.95e-9)
READ_DELAY = 20e-9
STOP = 250e-9


def pulse_pwl(pulses, vdd):
    points = [(0.0, 0.0)]
    for start, stop in pulses:
        points += [(start, 0.0), (start + EDGE, vdd), (stop, vdd), (stop + EDGE, 0.0)]
    return " ".join(f"{instant:.4e} {level:.4g}" for instant, level in points)


def read_bus(columns, at, vdd):
    time_axis = columns["time"]
    return bus_value([level_at(time_axis, columns[f"v({bit})"], at) for bit in BITS], vdd)


def main():
    folder = ngspice.run_folder()
    ngspice.stage(folder)
    vdd = ngspice.corner()["vdd"]

    deck = (pathlib.Path(__file__).parent / "count.sp").read_text().format(
        freq_ghz=FREQUENCY / 1e9,
        vdd=vdd,
        osc_delay="0",
        osc_high=f"{PERIOD / 2 - 50e-12:.4e}",
        osc_period=f"{PERIOD:.4e}",
        clear_pwl=pulse_pwl([CLEAR_1, CLEAR_2], vdd),
        enable_pwl=pulse_pwl([WINDOW_A, WINDOW_B], vdd),
        step=f"{PERIOD / 50:.4e}",
        stop=f"{STOP:.4e}",
        wave="count.txt",
    )
    started = time.time()
    ngspice.run(deck, folder, "count")
    elapsed = time.time() - started

    names = ["v(vco)", "v(cnten)", "v(cntclr)", "i(vdut)"] + [f"v({bit})" for bit in BITS]
    columns = load_wrdata(folder / "count.txt", names)
    time_axis = columns["time"]
    vco_rises = crossings(time_axis, columns["v(vco)"], vdd / 2, "rise")
    opens = crossings(time_axis, columns["v(cnten)"], vdd / 2, "rise")
    closes = crossings(time_axis, columns["v(cnten)"], vdd / 2, "fall")
    if len(opens) != 2 or len(closes) != 2:
        raise MeasureError(f"expected two count windows, found {len(opens)} openings and {len(closes)} closings")

    errors = []
    for start, stop in zip(opens, closes):
        expected = cycles_in_window(vco_rises, start, stop)
        counted = read_bus(columns, stop + READ_DELAY, vdd)
        errors.append(counted - expected)
        print(f"window of {(stop - start) * 1e9:.2f} ns: {counted} counted, {expected} vco edges", file=sys.stderr)

    held = read_bus(columns, CLEAR_2[0] - 2e-9, vdd)
    first = read_bus(columns, closes[0] + READ_DELAY, vdd)
    cleared = read_bus(columns, WINDOW_B[0] - 1e-9, vdd)

    # power: counting, and idle after the count has settled
    current = columns["i(vdut)"]
    counting = (time_axis > opens[0] + 5e-9) & (time_axis < closes[0])
    idle = (time_axis > closes[0] + 10e-9) & (time_axis < CLEAR_2[0] - 1e-9)
    if counting.sum() < 100 or idle.sum() < 100:
        raise MeasureError("too few points to average the supply current")
    counting_mw = -np.trapezoid(current[counting], time_axis[counting]) / np.ptp(time_axis[counting]) * vdd * 1e3
    idle_ua = -np.trapezoid(current[idle], time_axis[idle]) / np.ptp(time_axis[idle]) * 1e6

    print_figure("count_error", max(errors, key=abs))
    print_figure("count_error_abs", max(abs(error) for error in errors))
    print_figure("count_window_a", first)
    print_figure("hold_error", held - first)
    print_figure("clear_residue", cleared)
    print_figure("window_edge_margin_ps", edge_distance(vco_rises, list(opens) + list(closes)) * 1e12)
    print_figure("counting_power_mw", counting_mw)
    print_figure("idle_current_ua", idle_ua)
    print_figure("sim_seconds", elapsed)


if __name__ == "__main__":
    ngspice.bench_main("vcocnt", main)
