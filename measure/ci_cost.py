#!/usr/bin/env python3
"""CI's CPU in lock-deck units: its own CPU over the lock_int bench's CPU at tt in the same run."""

import argparse
import glob
import math
import pathlib
import re
import sys

LIMIT_UNITS = 20
BENCH_FIGURE = "bench_cpu_minutes"
# where signoff run leaves the lock_int bench's output at tt (build/signoff/NAME/spec/BENCH/CORNER)
BENCH_LOG = "build/signoff/reissuesynth/spec/lock_int/tt/command.log"

TIMES_FIELD = re.compile(r"^(\d+)m(\d+(?:\.\d+)?)s$")


class CostError(Exception):
    pass


def times_seconds(text):
    """User plus system seconds from the two lines of bash's `times` (the shell, then its children)."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) != 2 or any(len(fields) != 2 for fields in lines):
        raise CostError(f"`times` should give two lines of two fields, not {text!r}")
    total = 0.0
    for field in (field for fields in lines for field in fields):
        match = TIMES_FIELD.match(field)
        if not match:
            raise CostError(f"'{field}' is not a time of the form 1m2.345s")
        total += 60 * int(match.group(1)) + float(match.group(2))
    return total


def bench_figure(text, name=BENCH_FIGURE):
    """The one value that a bench printed as `name = number`."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise CostError(f"the bench printed {name} {len(values)} times, once expected")
    try:
        value = float(values[0])
    except ValueError as error:
        raise CostError(f"{name} = {values[0]} is not a number") from error
    if not (math.isfinite(value) and value > 0):
        raise CostError(f"{name} = {values[0]} is not a positive CPU time")
    return value


def lock_units(ci_minutes, bench_minutes):
    if not (math.isfinite(ci_minutes) and ci_minutes > 0 and math.isfinite(bench_minutes) and bench_minutes > 0):
        raise CostError(f"cannot divide {ci_minutes} by {bench_minutes} CPU minutes")
    return ci_minutes / bench_minutes


def find_bench_log(pattern):
    found = sorted(glob.glob(pattern, recursive=True))
    if len(found) != 1:
        raise CostError(f"{len(found)} files match {pattern}, one expected")
    return pathlib.Path(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("times", help="file holding the output of bash's `times` at the end of CI")
    parser.add_argument("--bench-log", default=BENCH_LOG, help="lock_int's printed output at tt (a glob)")
    parser.add_argument("--limit", type=float, default=LIMIT_UNITS)
    arguments = parser.parse_args(argv)
    try:
        try:
            times = pathlib.Path(arguments.times).read_text()
            log = find_bench_log(arguments.bench_log)
            bench_text = log.read_text()
        except OSError as error:
            raise CostError(str(error)) from error
        ci_minutes = times_seconds(times) / 60
        bench_minutes = bench_figure(bench_text)
        units = lock_units(ci_minutes, bench_minutes)
    except CostError as error:
        print(f"ci cost: {error}")
        return 1
    print(f"ci_cpu_minutes = {ci_minutes:.1f}")
    print(f"lock_int_tt_bench_cpu_minutes = {bench_minutes:.2f} ({log})")
    print(f"ci_cost_lock_units = {units:.2f} (limit {arguments.limit:g})")
    if units > arguments.limit:
        print(f"ci cost: {units:.2f} lock-deck units exceed {arguments.limit:g}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
