#!/usr/bin/env python3
"""Top of the ring's band cover, from its upper ranges."""

import concurrent.futures
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import ring_deck  # noqa: E402
from measure import ngspice  # noqa: E402
from measure import ring  # noqa: E402
from measure.waveform import MeasureError, print_figure  # noqa: E402

SPAN_TOP_HZ = 1.2e9

# The fastest band is range 3 at cap 0, so the cover that holds the span's
# top end and reaches above it is made of the upper ranges' bands, and
# leaving out a lower range can only shorten it. The figure is therefore a
# lower bound of the whole sweep's. Ranges are added from the top down
# until their bands reach below the span's top.


def sweep(folder, vdd, levels, range_code):
    """f_lo and f_hi of every band of one range, the two levels in two processes."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {side: pool.submit(ring_deck.sweep_level, folder, f"cover_{side}_{range_code}",
                                  levels[f"v{side}"], vdd, (range_code,))
                for side in ("lo", "hi")}
        results = {side: job.result() for side, job in jobs.items()}
    return [(results["lo"][key], results["hi"][key]) for key in sorted(results["lo"])]


def main():
    folder = ngspice.run_folder()
    ngspice.stage(folder)
    vdd = ngspice.corner()["vdd"]

    levels = ring_deck.bias_levels(folder, vdd)
    if not levels["vlo"] < levels["vmid"] < levels["vhi"]:
        raise MeasureError(f"bias window out of order: {levels}")

    pairs = []
    for range_code in (3, 2, 1, 0):
        pairs += sweep(folder, vdd, levels, range_code)
        if min(low for low, _ in pairs) <= SPAN_TOP_HZ:
            break

    print_figure("cover_high_ghz", ring.cover_top(pairs, SPAN_TOP_HZ) / 1e9)
    print_figure("cover_lowest_range", range_code)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        print(f"ring cover bench failed: {error}", file=sys.stderr)
        sys.exit(1)
