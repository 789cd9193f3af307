#!/usr/bin/env python3
"""Overlap of neighbouring cap codes inside each range, over the bands that reach 0.8 to 1.2 GHz."""

import concurrent.futures
import csv
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import ring_deck  # noqa: E402
from measure import ngspice  # noqa: E402
from measure import ring  # noqa: E402
from measure.waveform import MeasureError, print_figure  # noqa: E402

SPAN_HZ = (0.8e9, 1.2e9)

# The probes' estimates are interpolated over five codes and can be off by a
# few percent, so the first run takes every code estimated within 5 % of the
# span. A run's end is clear once its measured band lies 3 % or more outside
# the span, which is more than the largest carry rises, so that no band
# beyond it can come back into the span. Otherwise 16 more codes are swept
# on that side.
MARGIN = 0.05
GUARD = 0.03
EXTEND = 16
ROUNDS = 6


def probe_both(folder, vdd, levels):
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {side: pool.submit(ring_deck.sweep_probe, folder, f"overlap_probe_{side}", levels[f"v{side}"], vdd)
                for side in ("lo", "hi")}
        return {side: job.result() for side, job in jobs.items()}


def sweep_both(folder, vdd, levels, probed, codes, tag):
    """Bands of the given codes, a dict of code lists by range, the two levels in two processes."""
    ranges = sorted(codes)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {side: pool.submit(ring_deck.sweep_level, folder, f"overlap_{side}_{tag}", levels[f"v{side}"],
                                  vdd, ranges, codes, probed[side])
                for side in ("lo", "hi")}
        results = {side: job.result() for side, job in jobs.items()}
    return {key: (results["lo"][key], results["hi"][key]) for key in results["lo"]}


def first_codes(probed):
    """Codes of each range whose estimate at either level lies near the span."""
    codes = {}
    for range_code in range(4):
        ends = [ring.span_codes(ring_deck.estimates(probed[side][range_code]), *SPAN_HZ, MARGIN)
                for side in ("lo", "hi")]
        ends = [pair for pair in ends if pair is not None]
        if ends:
            first = min(pair[0] for pair in ends)
            last = max(pair[1] for pair in ends)
            codes[range_code] = list(range(first, last + 1))
    if not codes:
        raise MeasureError("no range comes near the span")
    return codes


def write_bands(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["range", "cap", "f_lo_hz", "f_hi_hz"])
        for (range_code, cap_code), (f_lo, f_hi) in sorted(table.items()):
            writer.writerow([range_code, cap_code, f"{f_lo:.6e}", f"{f_hi:.6e}"])


def main():
    folder = ngspice.run_folder()
    ngspice.stage(folder)
    vdd = ngspice.corner()["vdd"]

    levels = ring_deck.bias_levels(folder, vdd)
    if not levels["vlo"] < levels["vmid"] < levels["vhi"]:
        raise MeasureError(f"bias window out of order: {levels}")
    probed = probe_both(folder, vdd, levels)

    table = {}
    todo = first_codes(probed)
    for round_number in range(ROUNDS):
        table.update(sweep_both(folder, vdd, levels, probed, todo, round_number))
        todo = {}
        for range_code in sorted({key[0] for key in table}):
            swept = sorted(cap for rng, cap in table if rng == range_code)
            first, last = swept[0], swept[-1]
            needed = ring.span_extensions(table, range_code, first, last, *SPAN_HZ, GUARD)
            more = []
            if "faster" in needed:
                more += range(max(0, first - EXTEND), first)
            if "slower" in needed:
                more += range(last + 1, min(ring.LAST_CAP, last + EXTEND) + 1)
            if more:
                todo[range_code] = more
        if not todo:
            break
    else:
        raise MeasureError(f"the swept codes still end near the span after {ROUNDS} rounds")

    write_bands(folder / "bands.csv", table)
    inside, worst_pair = ring.range_overlap(table, *SPAN_HZ)
    print_figure("range_overlap_pct", 100 * inside)
    print_figure("range_overlap_range", worst_pair[0])
    print_figure("range_overlap_cap", worst_pair[1])
    print_figure("swept_codes", len(table))
    print_figure("vlo_v", levels["vlo"])
    print_figure("vhi_v", levels["vhi"])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        print(f"ring overlap bench failed: {error}", file=sys.stderr)
        sys.exit(1)
