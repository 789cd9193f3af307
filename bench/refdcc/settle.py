#!/usr/bin/env python3
"""Settled state of refdcc for presetting it in the loop decks."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bench.refdcc import run as bench  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.duty import period_duties, settle_time  # noqa: E402
from measure.waveform import MeasureError, crossings, load_wrdata  # noqa: E402

# A start near the typical level keeps the run short. The integrator then needs about
# 0.3 us at every corner (ss_cold, 0.19 V off the guess, is the slowest).
GUESS_BELOW_VDD = 0.75
PERIODS = 55
AVERAGED = 10
DRIFT_LIMIT = 0.5e-3
NAME = "refdcc_settle"


def _deck(folder, duty, vdd, initial, name):
    deck, boundaries = bench.write_deck(folder, ((duty, PERIODS),), vdd, name, f"{name}_")
    conditions = " ".join(f"v(xdut.{node})={value:.6g}" for node, value in initial.items())
    deck = deck.replace(".end\n", f".ic {conditions}\n.end\n")
    return deck, boundaries


def settled_state(folder, duty, lead=bench.START):
    """Run refdcc with its fan-out at duty (%) until settled; return {node: volts} of its state.

    folder must hold header.spice and cells.spice. The nodes are named inside the
    refdcc instance. vctl carries a ripple of about 50 mV within each period, so each
    value is taken lead seconds before a rising edge of refin, the phase at which a
    deck whose refin first rises at lead starts, and averaged over the last periods.
    """
    folder = pathlib.Path(folder)
    vdd = ngspice.corner()["vdd"]
    guess = {"vctl": vdd - GUESS_BELOW_VDD, "avg": vdd / 2}
    deck, boundaries = _deck(folder, duty, vdd, guess, NAME)
    ngspice.run(deck, folder, NAME)

    wave = load_wrdata(folder / f"{NAME}.txt", bench.VECTORS)
    time = wave["time"]
    if time[-1] < boundaries[-1] * 0.999:
        raise MeasureError(f"the settling run stops at {time[-1]:.4g} s")
    rises = crossings(time, wave["v(refin)"], vdd / 2, "rise") - bench.EDGE / 2
    instants = rises[rises - lead > boundaries[-1] - 2 * AVERAGED * bench.PERIOD] - lead
    if instants.size < 2 * AVERAGED - 1:
        raise MeasureError("too few input periods at the end of the settling run")
    instants = instants[-(2 * AVERAGED - 1):]

    state = {}
    for node in bench.STATE:
        samples = np.interp(instants, time, wave[f"v(xdut.{node})"])
        drift = abs(np.mean(samples[-AVERAGED:]) - np.mean(samples[:AVERAGED]))
        if drift > DRIFT_LIMIT:
            raise MeasureError(f"{node} still moves by {drift * 1e3:.2f} mV per {AVERAGED} periods")
        state[node] = float(np.mean(samples[-AVERAGED:]))
    return state


def preset_settle(folder, duty, state, tolerance=0.002):
    """Time for the output duty to come within tolerance of its final value from state."""
    folder = pathlib.Path(folder)
    vdd = ngspice.corner()["vdd"]
    name = f"{NAME}_preset"
    deck, boundaries = _deck(folder, duty, vdd, state, name)
    ngspice.run(deck, folder, name)
    wave = load_wrdata(folder / f"{name}.txt", bench.VECTORS)
    starts, duties = period_duties(wave["time"], wave["v(ref)"], vdd / 2, 0, boundaries[-1])
    final = float(np.mean(duties[-AVERAGED:]))
    return settle_time(starts, duties, final, tolerance) - boundaries[0], final, duties


def main():
    folder = pathlib.Path(sys.argv[1])
    duty = float(sys.argv[2])
    state = settled_state(folder, duty)
    print(" ".join(f"{node} = {value:.5f}" for node, value in state.items()))
    settled, final, duties = preset_settle(folder, duty, state)
    print(f"from the preset: first period {100 * duties[0]:.3f}%, final {100 * final:.3f}%, "
          f"within 0.2% after {settled * 1e9:.1f} ns")


if __name__ == "__main__":
    ngspice.bench_main("refdcc_settle", main)
