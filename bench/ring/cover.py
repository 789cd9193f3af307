#!/usr/bin/env python3
"""Top of the ring's band cover, from the bands above the span's top end."""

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
# top end and reaches above it is made of bands that lie above that end,
# and leaving other bands out can only shorten it. The figure is therefore
# a lower bound of the whole sweep's. Each range is swept from cap 0 to a
# few codes past the probes' estimate of the top end, then on to cap 255
# if its bands did not reach it, and the next range follows only if that
# range never reached it.
EXTRA_CODES = 8


def sweep(folder, vdd, levels, range_code, cap_codes):
    """Bands of some codes of one range, the two levels in two processes."""
    tag = f"{range_code}_{cap_codes[0]}"
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {side: pool.submit(ring_deck.sweep_level, folder, f"cover_{side}_{tag}",
                                  levels[f"v{side}"], vdd, (range_code,), cap_codes)
                for side in ("lo", "hi")}
        results = {side: job.result() for side, job in jobs.items()}
    return {key: (results["lo"][key], results["hi"][key]) for key in results["lo"]}


def reaches(bands):
    return min(low for low, _ in bands.values()) <= SPAN_TOP_HZ


def main():
    folder = ngspice.run_folder()
    ngspice.stage(folder)
    vdd = ngspice.corner()["vdd"]

    levels = ring_deck.bias_levels(folder, vdd)
    if not levels["vlo"] < levels["vmid"] < levels["vhi"]:
        raise MeasureError(f"bias window out of order: {levels}")
    probed = ring_deck.sweep_probe(folder, "cover_probe", levels["vlo"], vdd)

    bands = {}
    for range_code in (3, 2, 1, 0):
        guesses = ring_deck.estimates(probed[range_code])
        below = [code for code, guess in enumerate(guesses) if guess < SPAN_TOP_HZ]
        split = min(256, (below[0] if below else 256) + EXTRA_CODES)
        bands.update(sweep(folder, vdd, levels, range_code, list(range(split))))
        if not reaches(bands) and split < 256:
            bands.update(sweep(folder, vdd, levels, range_code, list(range(split, 256))))
        if reaches(bands):
            break

    print_figure("cover_high_ghz", ring.cover_top(list(bands.values()), SPAN_TOP_HZ) / 1e9)
    print_figure("cover_bands", len(bands))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        print(f"ring cover bench failed: {error}", file=sys.stderr)
        sys.exit(1)
