"""Combiner weights under mismatch (bench combiner)."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from bench.rccal.search import TYPICAL_CODE, trim_sources
from measure import mssf, ngspice
from measure.waveform import print_figure

HOLD = 30e-9
EDGE = 100e-12

# ref, tap0, tap1, tap2 in each state
STATES = [
    ("all_low", (0, 0, 0, 0)),
    ("all_high", (0, 1, 1, 1)),
    ("high0", (0, 1, 0, 0)),
    ("high1", (0, 0, 1, 0)),
    ("high2", (0, 0, 0, 1)),
    ("low0", (1, 1, 0, 0)),
    ("low1", (1, 0, 1, 0)),
    ("low2", (1, 0, 0, 1)),
]


def pwl(levels, vdd):
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        start = index * HOLD
        points.append((start, levels[index - 1] * vdd))
        points.append((start + EDGE, levels[index] * vdd))
    return " ".join(f"{time:.4g} {value:.4g}" for time, value in points)


def main():
    folder = ngspice.run_folder()
    ngspice.stage(folder)
    vdd = ngspice.corner()["vdd"]

    columns = list(zip(*(levels for _, levels in STATES)))
    measures = "\n".join(
        f"meas tran {name} find v(sum) at={(index + 1) * HOLD - 1e-9:.4g}"
        for index, (name, _) in enumerate(STATES)
    )
    template = (pathlib.Path(__file__).parent / "combiner.sp").read_text()
    deck = template.format(
        ref_pwl=pwl(columns[0], vdd),
        tap0_pwl=pwl(columns[1], vdd),
        tap1_pwl=pwl(columns[2], vdd),
        tap2_pwl=pwl(columns[3], vdd),
        stop=f"{len(STATES) * HOLD:.4g}",
        measures=measures,
        trim_sources=trim_sources(TYPICAL_CODE),
        vdd="{vdd}",
    )
    log = ngspice.run(deck, folder, "combiner")

    level = {name: ngspice.measured(log, name) for name, _ in STATES}
    weights = mssf.combiner_weights(
        level["all_low"],
        level["all_high"],
        [level[f"high{k}"] for k in range(3)],
        [level[f"low{k}"] for k in range(3)],
    )
    for k, weight in enumerate(weights):
        print_figure(f"weight{k}", weight)
    print_figure("weight_error_pct", mssf.weight_error_pct(weights))


if __name__ == "__main__":
    ngspice.bench_main("combiner", main)
