#!/usr/bin/env python3
"""Band centre and K_VCO/f of one ring run against another, per range, from two bands.csv."""

import argparse
import csv
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import ring  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def read_table(path):
    with open(path, newline="") as handle:
        return {(int(row["range"]), int(row["cap"])): (float(row["f_lo_hz"]), float(row["f_hi_hz"]))
                for row in csv.DictReader(handle)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", type=pathlib.Path, help="bands.csv of the reference run")
    parser.add_argument("other", type=pathlib.Path, help="bands.csv of the run compared with it")
    arguments = parser.parse_args()
    try:
        shift = ring.band_shift(read_table(arguments.reference), read_table(arguments.other))
    except (OSError, KeyError, ValueError, MeasureError) as error:
        sys.exit(f"cannot compare the runs: {error}")
    print("range  centre_change_pct  kvco_change_pct")
    for range_code, (centre, width) in sorted(shift.items()):
        print(f"{range_code}  {100 * (centre - 1):+.1f}  {100 * (width - 1):+.1f}")


if __name__ == "__main__":
    main()
