#!/usr/bin/env python3
"""Porting comparison: the loop model at tt with the 45 nm design's line, modulator and bandwidth."""

import argparse
import concurrent.futures
import csv
import math
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bench.model.binary import build_model, need, run_case  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CONFIG = "signoff/reissuesynth.toml"
CORNER = "tt"
MODEL_FIT = ROOT / "build" / "signoff" / "reissuesynth.sim.model" / "spec" / "model" / CORNER / "fit.txt"
OUTPUT = ROOT / "build" / "porting"

JITTER_RATIO = 10.25
# The model bench's sweep from 10 to 12. Below 10 the MASH 1-1-1's words
# (N_int - 3 to N_int + 4) leave the divider's 7 to 15, so every row takes
# these ratios alone.
SWEEP = (10.25, 10.5, 10.71, 11.0, 11.37, 11.5, 11.9, 12.0)
REFIN_DUTIES = (0.45, 0.55)

# The fREF/4 row takes the loop gain of the sweep whose bandwidth at 10.25
# comes nearest fREF/4. The sampled loop's bandwidth does not grow in
# proportion to the gain, and past its peak it falls apart.
TARGET_FRACTION = 0.25
TARGET_TOLERANCE = 0.02
GAINS = tuple(1 + 0.25 * step for step in range(29))
WORKERS = 2

ROWS = (
    ("product", "3 taps, MASH 1-1, chosen bandwidth", {}),
    ("taps11", "11 Kaiser-Bessel taps, units in thirds", {"taps": 11, "spacing": "thirds"}),
    ("taps35", "35 Kaiser-Bessel taps, units in thirds", {"taps": 35, "spacing": "thirds"}),
    ("taps35_cycles", "35 Kaiser-Bessel taps, whole-cycle units", {"taps": 35}),
    ("mash111", "3 taps, MASH 1-1-1", {"modulator": "mash111"}),
    ("original_line", "35 taps in thirds, MASH 1-1-1", {"taps": 35, "spacing": "thirds", "modulator": "mash111"}),
    ("quarter", "3 taps, MASH 1-1, bandwidth fREF/4", None),
)

# Rows that show a line which cannot hold lock. A ratio at which the model
# fails is listed with the row, and the row's figures come from the others.
MAY_LOSE_LOCK = ("taps35_cycles",)

FIELDS = ("row", "description", "taps", "spacing", "modulator", "loop_gain", "bw_mhz", "peaking_db",
          "jitter_ps", "sweep_jitter_ps", "sweep_jitter_ratio", "frac_spur_dbc", "spur_ratio", "xor_margin_ps",
          "margin_ratio", "margin_duty", "model_runs", "failed_ratios", "error")


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def commit():
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    if head.returncode != 0 or dirty.returncode != 0:
        raise MeasureError("cannot read the commit: " + head.stderr + dirty.stderr)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def model_fit():
    """The model bench's tt fit, made first by the model bench if it is not there."""
    if not MODEL_FIT.is_file():
        print(f"# no fit at {MODEL_FIT.relative_to(ROOT)}: running the model bench at {CORNER}", flush=True)
        made = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", CORNER], cwd=ROOT)
        if made.returncode != 0 or not MODEL_FIT.is_file():
            raise MeasureError("the model bench did not leave its fit")
    for line in MODEL_FIT.read_text().splitlines():
        if line.split("=")[0].strip() == "corner":
            if line.split("=", 1)[1].strip() != CORNER:
                raise MeasureError(f"{MODEL_FIT} is not a {CORNER} fit")
            return MODEL_FIT
    raise MeasureError(f"{MODEL_FIT} names no corner")


def fref_hz(fit):
    for line in fit.read_text().splitlines():
        if line.split("=")[0].strip() == "fref_hz":
            return float(line.split("=", 1)[1])
    raise MeasureError(f"{fit} has no fref_hz")


def bandwidth(folder, fit, keys):
    figures = run_case(folder, fit, "bandwidth", ratio=JITTER_RATIO, **keys)[0]
    return need(figures, "bw_mhz", "bandwidth"), need(figures, "peaking_db", "bandwidth")


def gain_sweep(folder, fit):
    """Bandwidth and peaking at 10.25 by loop gain; a loop that does not lock or settle gives its error."""
    rows = []
    for gain in GAINS:
        try:
            bw, peaking = bandwidth(folder, fit, {"loop_gain": f"{gain:g}"})
            rows.append({"loop_gain": gain, "bw_mhz": f"{bw:.3f}", "peaking_db": f"{peaking:.2f}", "error": ""})
        except MeasureError as error:
            rows.append({"loop_gain": gain, "bw_mhz": "", "peaking_db": "", "error": str(error).split(": ")[-1]})
    if rows[0]["error"]:
        raise MeasureError(f"the bandwidth at loop gain 1 did not measure: {rows[0]['error']}")
    return rows


def measure_row(name, description, keys, fit, seed):
    folder = OUTPUT / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.log").unlink(missing_ok=True)

    def jitter(ratio, **settings):
        return run_case(folder, fit, "jitter", seed=seed, ratio=ratio, **keys, **settings)[0]

    bw, peaking = bandwidth(folder, fit, keys)
    runs = 1
    spurs, margins, jitters, noisy_at, failed = [], [], [], None, []
    for ratio in SWEEP:
        try:
            quiet = jitter(ratio, noise="none")
            noisy = jitter(ratio, noise="all")
            skewed = [jitter(ratio, noise="all", duty=duty) for duty in REFIN_DUTIES]
        except MeasureError as error:
            if name not in MAY_LOSE_LOCK:
                raise
            failed.append(f"{ratio} ({str(error).split(': ')[-1]})")
            continue
        finally:
            runs = len([line for line in (folder / "model.log").read_text().splitlines() if line.startswith("$ ")])
        if ratio == JITTER_RATIO:
            noisy_at = noisy
        jitters.append((need(noisy, "jitter_ps", f"{name} {ratio}"), ratio))
        if ratio != int(ratio):
            spurs.append((need(quiet, "frac_spur_dbc", f"{name} {ratio}"), ratio))
        margins.append((need(noisy, "xor_margin_ps", f"{name} {ratio}"), ratio, 0.5))
        for duty, figures in zip(REFIN_DUTIES, skewed):
            margins.append((need(figures, "xor_margin_ps", f"{name} {ratio} duty {duty}"), ratio, duty))
    if noisy_at is None or not spurs:
        raise MeasureError(f"{name} lost lock at {JITTER_RATIO} or at every fraction: {'; '.join(failed)}")
    spur = max(spurs)
    margin = min(margins)
    return {
        "row": name, "description": description, "taps": keys.get("taps", 3),
        "spacing": keys.get("spacing", "cycles"), "modulator": keys.get("modulator", "mash11"),
        "loop_gain": keys.get("loop_gain", 1), "bw_mhz": f"{bw:.3f}", "peaking_db": f"{peaking:.2f}",
        "jitter_ps": f"{need(noisy_at, 'jitter_ps', name):.3f}",
        "sweep_jitter_ps": f"{max(jitters)[0]:.3f}", "sweep_jitter_ratio": max(jitters)[1],
        "frac_spur_dbc": f"{spur[0]:.2f}", "spur_ratio": spur[1],
        "xor_margin_ps": f"{margin[0]:.1f}", "margin_ratio": margin[1], "margin_duty": margin[2],
        "model_runs": runs, "failed_ratios": "; ".join(failed),
    }


def markdown(rows, header):
    lines = [f"# {line}" for line in header] + [""]
    lines.append("| Row | Bandwidth (MHz) | Peaking (dB) | Jitter (ps) | Worst jitter (ps) | Fractional spur (dBc) "
                 "| XOR margin (ps) |")
    lines.append("|---|---|---|---|---|---|---|")
    for row in rows:
        if row.get("error"):
            lines.append(f"| {row['description']} | {row['error']} | | | | | |")
            continue
        lines.append(f"| {row['description']} | {row['bw_mhz']} | {row['peaking_db']} | {row['jitter_ps']} "
                     f"| {row['sweep_jitter_ps']} at {row['sweep_jitter_ratio']} "
                     f"| {row['frac_spur_dbc']} at {row['spur_ratio']} "
                     f"| {row['xor_margin_ps']} at {row['margin_ratio']} |")
    for row in rows:
        if row.get("failed_ratios"):
            lines.append(f"\n{row['description']}: failed at {row['failed_ratios']}, left out of its figures.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--fit", type=pathlib.Path, help="a fit in place of the model bench's (for trials)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="model runs at once")
    arguments = parser.parse_args()

    build_model()
    fit = arguments.fit.resolve() if arguments.fit else model_fit()
    OUTPUT.mkdir(parents=True, exist_ok=True)
    started = children_cpu_s()

    # the bandwidth row's gain first, since its row needs it
    target = TARGET_FRACTION * fref_hz(fit) * 1e-6
    search = OUTPUT / "gain"
    search.mkdir(exist_ok=True)
    (search / "model.log").unlink(missing_ok=True)
    sweep = gain_sweep(search, fit)
    nearest = min((row for row in sweep if not row["error"]),
                  key=lambda row: abs(float(row["bw_mhz"]) / target - 1))
    gain = nearest["loop_gain"]
    reached = abs(float(nearest["bw_mhz"]) / target - 1) <= TARGET_TOLERANCE
    rows = [(name, text, keys if keys is not None else {"loop_gain": f"{gain:g}"}) for name, text, keys in ROWS]

    failed = []

    def measured(name, text, keys):
        try:
            return measure_row(name, text, keys, fit, arguments.seed)
        except MeasureError as error:
            failed.append(f"{name}: {error}")
            return {"row": name, "description": text, "error": str(error)}

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        futures = [pool.submit(measured, name, text, keys) for name, text, keys in rows]
        results = [future.result() for future in futures]

    cpu_minutes = (children_cpu_s() - started) / 60
    runs = sum(row.get("model_runs", 0) for row in results) + len(GAINS)
    shown = fit.relative_to(ROOT) if fit.is_relative_to(ROOT) else fit
    header = [f"porting comparison, loop model with the fit {shown}, commit {commit()}",
              f"jitter at {JITTER_RATIO}, worst jitter, spur and XOR margin over ratios "
              f"{', '.join(str(r) for r in SWEEP)}, margin also at refin duty {REFIN_DUTIES[0]} and "
              f"{REFIN_DUTIES[1]}; jitter and margin with estimated device noise, spur noiseless; seed "
              f"{arguments.seed}",
              f"{runs} model runs, {cpu_minutes:.1f} CPU minutes; fREF/4 row at loop gain {gain:g}, "
              f"{'within' if reached else 'not within'} {TARGET_TOLERANCE:.0%} of {target:g} MHz"]
    with open(OUTPUT / "figures.csv", "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, restval="")
        writer.writeheader()
        writer.writerows(results)
    with open(OUTPUT / "gain.csv", "w", newline="") as handle:
        handle.write(f"# {header[0]}\n# bandwidth case at {JITTER_RATIO} by loop gain\n")
        writer = csv.DictWriter(handle, fieldnames=("loop_gain", "bw_mhz", "peaking_db", "error"))
        writer.writeheader()
        writer.writerows(sweep)
    (OUTPUT / "table.md").write_text(markdown(results, header))
    print((OUTPUT / "table.md").read_text())
    if failed:
        raise MeasureError("rows that did not measure: " + "; ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"porting: {error}", file=sys.stderr)
        sys.exit(1)
