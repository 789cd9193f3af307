"""Delay line testbench: tap delays and skew at 1.25 and 0.8 GHz, power at 1.2 GHz."""

import concurrent.futures
import math
import pathlib
import string
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from measure import ngspice
from measure.dline import clock_to_edge, judge_delay, tap_edges, worst
from measure.waveform import MeasureError, load_wrdata, print_figure

HERE = pathlib.Path(__file__).parent
DECK = string.Template((HERE / "dline.sp").read_text())
HOLD_DECK = string.Template((HERE / "hold.sp").read_text())

# The chain starts from whatever the operating point left in it. fbdiv stays
# low for the first cycles, and each tap is only read once that low level
# has reached it, so the start-up state never shows in a delay.
FLUSH_CYCLES = 3
DIVIDE = 10
TAP_PULSES = 2
POWER_PULSES = 7
EDGE = 100e-12
WORKERS = 2

# Hold: the largest lag of every second flop's clock that still passes a
# one-cycle pulse unchanged, found by bisection on a 5 ps grid.
HOLD_FREQUENCY = 1.25e9
HOLD_FLUSH_CYCLES = 8
HOLD_GRID = 5e-12
HOLD_LIMIT = 300e-12


def fbdiv_pwl(period, vdd, pulses):
    """High for 5 cycles, low for 5, with each edge centred a quarter period after a vco rise."""
    points = [(0.0, 0.0)]
    for pulse in range(pulses):
        rise = (FLUSH_CYCLES + DIVIDE * pulse + 0.25) * period - EDGE / 2
        fall = rise + DIVIDE / 2 * period
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def settings():
    runs = [{"frequency": 1.25e9, "unit": unit, "tapen": 1} for unit in range(5)]
    runs.append({"frequency": 1.25e9, "unit": 2, "tapen": 0})
    runs += [{"frequency": 0.8e9, "unit": unit, "tapen": 1} for unit in (0, 4)]
    # the last fbdiv fall must get through 2M + 1 flops
    for run in runs:
        cycles = FLUSH_CYCLES + DIVIDE * TAP_PULSES - DIVIDE / 2 + 2 * (8 + run["unit"]) + 4
        run.update(pulses=TAP_PULSES, stop_cycles=math.ceil(cycles), power_from_cycles=FLUSH_CYCLES)
    # Power is averaged over four whole fbdiv periods once all three taps toggle.
    runs.append({"frequency": 1.2e9, "unit": 2, "tapen": 1, "pulses": POWER_PULSES,
                 "stop_cycles": FLUSH_CYCLES + 64, "power_from_cycles": FLUSH_CYCLES + 24, "power": True})
    for run in runs:
        run["name"] = "dline_{:.0f}mhz_unit{}_tapen{}".format(run["frequency"] / 1e6, run["unit"], run["tapen"])
    return runs


def deck_text(run, vdd):
    period = 1 / run["frequency"]
    levels = {f"unit{bit}": vdd * ((run["unit"] >> bit) & 1) for bit in range(3)}
    return DECK.substitute(
        period=f"{period:.6e}",
        step=f"{period / 50:.4e}",
        stop=f"{run['stop_cycles'] * period:.6e}",
        power_from=f"{run['power_from_cycles'] * period:.6e}",
        fbdiv_pwl=fbdiv_pwl(period, vdd, run["pulses"]),
        tapen=f"{vdd * run['tapen']:g}",
        name=run["name"],
        **{key: f"{value:g}" for key, value in levels.items()},
    )


def simulate(run, folder, vdd):
    log = ngspice.run(deck_text(run, vdd), folder, run["name"])
    return run, log


def hold_edges(lag, folder, vdd):
    period = 1 / HOLD_FREQUENCY
    rise = (HOLD_FLUSH_CYCLES + 0.25) * period - EDGE / 2
    points = [(0.0, 0.0), (rise, 0.0), (rise + EDGE, vdd), (rise + period, vdd), (rise + period + EDGE, 0.0)]
    name = f"dline_hold_{lag * 1e12:.0f}ps"
    text = HOLD_DECK.substitute(
        period=f"{period:.6e}",
        lag=f"{lag:.4e}",
        step=f"{period / 50:.4e}",
        stop=f"{(HOLD_FLUSH_CYCLES + 10) * period:.6e}",
        data_pwl=" ".join(f"{t:.6e} {v:g}" for t, v in points),
        name=name,
    )
    ngspice.run(text, folder, name)
    columns = load_wrdata(folder / f"{name}.txt", ["time", "v(d6)"])
    return tap_edges(columns["time"], columns["v(d6)"], vdd / 2, HOLD_FLUSH_CYCLES * period)


def hold_skew(folder, vdd):
    """Largest late-clock lag that the chain tolerates, HOLD_LIMIT if it tolerates all."""
    period = 1 / HOLD_FREQUENCY
    reference = hold_edges(0.0, folder, vdd)
    if any(len(edges) != 1 for edges in reference):
        raise MeasureError("the hold chain does not pass its pulse with equal clocks")

    def passes(steps):
        edges = hold_edges(steps * HOLD_GRID, folder, vdd)
        return not any(judge_delay(reference[d], edges[d], period, 0)[0] for d in (0, 1))

    low, high = 0, round(HOLD_LIMIT / HOLD_GRID)
    if passes(high):
        return HOLD_LIMIT
    while high - low > 1:
        middle = (low + high) // 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low * HOLD_GRID


def judge(run, folder, vdd):
    """Wrong delays, per-pair skews and vco-to-tap delays of one tap run."""
    period = 1 / run["frequency"]
    cycles = 8 + run["unit"]
    columns = load_wrdata(folder / f"{run['name']}.txt", ["time", "v(vco)", "v(fbdiv)", "v(tap0)", "v(tap1)", "v(tap2)"])
    t = columns["time"]
    fbdiv = tap_edges(t, columns["v(fbdiv)"], vdd / 2, 0.0)
    if any(len(edges) != run["pulses"] for edges in fbdiv):
        raise MeasureError(f"{run['name']}: fbdiv has {len(fbdiv[0])} rises and {len(fbdiv[1])} falls")

    # tap k is fbdiv 1 + k*M cycles late, or 1 + M cycles for all three while tapen is low
    lags = [1 + k * cycles if run["tapen"] else 1 + cycles for k in range(3)]
    taps = [tap_edges(t, columns[f"v(tap{k})"], vdd / 2, (lags[k] + 2) * period) for k in range(3)]

    # tap0 behind fbdiv
    wrong = 0
    for direction in (0, 1):
        failed, _ = judge_delay(fbdiv[direction], taps[0][direction], period, lags[0], tolerance=0.75)
        wrong += failed

    # tap to tap, M cycles apart, or together while the outer taps are off
    skews = []
    spacing = cycles if run["tapen"] else 0
    for early, late in ((0, 1), (1, 2)):
        for direction in (0, 1):
            failed, skew = judge_delay(taps[early][direction], taps[late][direction], period, spacing)
            wrong += failed
            if skew is not None:
                skews.append(skew)

    # from the vco pin's falling edge, which the flops capture on
    vco_falls = tap_edges(t, columns["v(vco)"], vdd / 2, 0.0)[1]
    delays = [clock_to_edge(vco_falls, edges) for tap in taps for edges in tap if len(edges)]
    return wrong, skews, np.concatenate(delays)


def main():
    started = time.monotonic()
    folder = ngspice.run_folder()
    ngspice.stage(folder)
    vdd = ngspice.corner()["vdd"]

    runs = settings()
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        hold = pool.submit(hold_skew, folder, vdd)
        results = list(pool.map(lambda run: simulate(run, folder, vdd), runs))
        hold_s = hold.result()

    wrong_delays = 0
    skews = []
    vco_to_tap = []
    power_mw = None
    for run, log in results:
        if run.get("power"):
            power_mw = -ngspice.measured(log, "isupply") * vdd * 1e3
            if not power_mw > 0:
                raise MeasureError(f"{run['name']}: supply power {power_mw} mW is not positive")
            continue
        wrong, run_skews, delays = judge(run, folder, vdd)
        wrong_delays += wrong
        skews += run_skews
        if run["frequency"] == 1.25e9:
            vco_to_tap.append(delays)
        shown = ", ".join(f"{skew * 1e12:.2f}" for skew in run_skews)
        print(f"{run['name']}: {wrong} wrong, skews {shown} ps", file=sys.stderr)

    print_figure("wrong_delays", wrong_delays)
    print_figure("tap_skew_ps", worst(skews) * 1e12)
    print_figure("power_mw", power_mw)
    print_figure("hold_skew_ps", hold_s * 1e12)
    print_figure("vco_to_tap_ps", float(np.mean(np.concatenate(vco_to_tap))) * 1e12)
    print(f"dline bench: {len(runs)} runs in {time.monotonic() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
