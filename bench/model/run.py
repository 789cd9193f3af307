#!/usr/bin/env python3
"""Loop model bench: fit the model at this corner from its block runs, then run every model row."""

import csv
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bench.model.binary import build_model, need, run_case  # noqa: E402
from bench.model.fit import fit_model, write_fit  # noqa: E402
from bench.model.noise import estimate_noise  # noqa: E402
from measure import ngspice, noise  # noqa: E402
from measure.waveform import MeasureError, print_figure  # noqa: E402

ROW_RATIOS = (8.0, 10.25, 12.0)
JITTER_RATIO = 10.25
SOURCES = ("none", "ring", "detector", "hold", "edges")

# Fraction sweep at ratios 8 to 12: the binary fractions, fractions close to
# an integer and to a half, where the unit changes, and 8.5, 9.5 and 11.5.
SWEEP = (8.0, 8.03, 8.25, 8.5, 8.51, 8.77, 9.0, 9.13, 9.49, 9.5, 9.53, 9.97, 10.25, 10.5, 10.71,
         11.0, 11.37, 11.5, 11.9, 12.0)
REFIN_DUTIES = (0.45, 0.55)
STOP_LEVELS = ("high", "low")

# ring sources through the loop, by their spectra and the loop's step response at 10.25
JITTER_LOW_HZ = 10e3
JITTER_HIGH_HZ = 50e6
LOGGED_SOURCES = 5


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def step_trace(ratio):
    return f"step_{ratio}.csv" if ratio == JITTER_RATIO else None


def read_step(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        return [float(row["step_response"]) for row in rows]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"cannot read the step response {path}: {error}") from error


def ring_sources_in_loop(folder, details, fref_hz):
    """Each ring source's jitter through the closed loop at 10.25, from its S_y and |1 - H|^2.

    H is the model's own response to a reference phase step at 10.25, the run behind the
    bandwidth rows. Writes ring_loop.csv (|1 - H|^2) and ring_jitter.csv (each source).
    """
    step = read_step(folder / step_trace(JITTER_RATIO))
    frequency = details["ring"]["frequency_hz"]

    def error(offset):
        return noise.error_transfer(step, fref_hz, offset)

    grid = np.geomspace(JITTER_LOW_HZ, JITTER_HIGH_HZ, 200)
    with open(folder / "ring_loop.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "error_transfer"])
        for offset, value in zip(grid, error(grid)):
            writer.writerow([f"{offset:.6e}", f"{value:.6e}"])

    jitters = []
    for device, kind, stage, spectrum in details["sources"]:
        jitters.append((device, kind, stage, noise.loop_jitter_s(frequency, spectrum, JITTER_LOW_HZ,
                                                                 JITTER_HIGH_HZ, error)))
    shared = sorted((row for row in jitters if row[1] == "shared"), key=lambda row: -row[3])
    if not shared:
        raise MeasureError("the noise estimate lists no shared source")
    with open(folder / "ring_jitter.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "kind", "stage", "jitter_ps"])
        for device, kind, stage, value in sorted(jitters, key=lambda row: -row[3]):
            writer.writerow([device, kind, stage, f"{value * 1e12:.4f}"])

    total = details["ring"]["local"] + details["ring"]["shared"]
    carrier = details["ring"]["f_hz"]
    stages = noise.loop_jitter_s(frequency, details["ring"]["local"] / (2 * np.pi * carrier) ** 2,
                                 JITTER_LOW_HZ, JITTER_HIGH_HZ, error)
    whole = noise.loop_jitter_s(frequency, total / (2 * np.pi * carrier) ** 2, JITTER_LOW_HZ,
                                JITTER_HIGH_HZ, error)
    log = [f"ring through the loop at {JITTER_RATIO} ({JITTER_LOW_HZ / 1e3:g} kHz to "
           f"{JITTER_HIGH_HZ / 1e6:g} MHz, S_y held at its 10 MHz level above it): whole ring "
           f"{whole * 1e12:.2f} ps, the stages' own {stages * 1e12:.2f} ps",
           f"largest shared sources through the loop of {len(shared)}:"]
    log += [f"  {device} {value * 1e12:.3f} ps" for device, _, _, value in shared[:LOGGED_SOURCES]]
    return {"shared_max_s": shared[0][3], "shared_max_device": shared[0][0], "log": log}


def main():
    folder = ngspice.run_folder()
    ngspice.stage(folder)
    build_model()

    keys, comments, report = fit_model(folder)
    print("# fit CPU seconds: " + ", ".join(f"{name} {value:.1f}" for name, value in report["cpu_seconds"].items()))
    _, noise_details = estimate_noise(folder, trim_code=keys["trim_code"])
    blocks = folder / "blocks.fit"
    write_fit(blocks, keys, comments, title=f"loop model fit at {keys['corner']} from this run's block simulations")
    fit = folder / "fit.txt"
    fit.write_text(blocks.read_text() + (folder / "noise.fit").read_text())
    fit_cpu = cpu_minutes()

    def model(case, trace=None, **settings):
        return run_case(folder, fit, case, trace=trace, **settings)[0]

    # bandwidth and peaking
    responses = {ratio: model("bandwidth", trace=step_trace(ratio), ratio=ratio) for ratio in ROW_RATIOS}
    bandwidths = [need(figures, "bw_mhz", f"bandwidth {ratio}") for ratio, figures in responses.items()]
    peakings = [need(figures, "peaking_db", f"bandwidth {ratio}") for ratio, figures in responses.items()]

    # cold start
    starts = {ratio: model("coldstart", ratio=ratio) for ratio in ROW_RATIOS}
    for ratio, figures in starts.items():
        if need(figures, "calfail", f"coldstart {ratio}") or "lock_us" not in figures:
            raise MeasureError(f"the cold start at {ratio} did not lock")
    lock_us = max(figures["lock_us"] for figures in starts.values())

    # jitter at 10.25 with every source, and by source
    total = model("jitter", trace="psd_all.csv", ratio=JITTER_RATIO, noise="all")
    by_source = {source: model("jitter", trace=f"psd_{source}.csv", ratio=JITTER_RATIO,
                                   noise=source) for source in SOURCES}

    # fraction sweep: jitter and spur at 50 % duty, XOR margin at 45 and 55 %
    sweep_jitter, sweep_spur, margins = [], [], []
    with open(folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ratio", "refin_duty", "jitter_ps", "frac_spur_dbc", "xor_margin_ps"])
        for ratio in SWEEP:
            noisy = model("jitter", ratio=ratio, noise="all")
            quiet = model("jitter", ratio=ratio, noise="none")
            sweep_jitter.append(need(noisy, "jitter_ps", f"jitter {ratio}"))
            spur = need(quiet, "frac_spur_dbc", f"jitter {ratio}")
            if ratio != int(ratio):
                sweep_spur.append(spur)
            writer.writerow([ratio, 0.5, noisy["jitter_ps"], spur, noisy["xor_margin_ps"]])
            margins.append(need(noisy, "xor_margin_ps", f"jitter {ratio}"))
            for duty in REFIN_DUTIES:
                skewed = model("jitter", ratio=ratio, noise="all", duty=duty)
                margins.append(need(skewed, "xor_margin_ps", f"jitter {ratio} duty {duty}"))
                writer.writerow([ratio, duty, skewed["jitter_ps"], "", skewed["xor_margin_ps"]])

    # loss of reference and holdover, with the reference stopped either way
    lor = [need(model("lor", ratio=JITTER_RATIO, level=level), "lor_periods", "lor")
           for level in STOP_LEVELS]
    holdover = [need(model("holdover", ratio=JITTER_RATIO, level=level), "holdover_pct",
                     "holdover") for level in STOP_LEVELS]

    sources = ring_sources_in_loop(folder, noise_details, keys["fref_hz"])

    print("# every figure below is from the loop model fitted at this corner; jitter is an estimate"
          " from simulated device noise")
    for line in sources["log"]:
        print(f"# {line}")
    print_figure("bw_low_mhz", min(bandwidths))
    print_figure("bw_high_mhz", max(bandwidths))
    print_figure("peaking_db", max(peakings))
    print_figure("lock_us", lock_us)
    print_figure("jitter_ps", need(total, "jitter_ps", "jitter 10.25"))
    for source, figures in by_source.items():
        print_figure(f"jitter_{source}_ps", need(figures, "jitter_ps", f"jitter {source}"))
    print_figure("jitter_sweep_ps", max(sweep_jitter))
    print_figure("frac_spur_dbc", max(sweep_spur))
    print_figure("xor_margin_ps", min(margins))
    print_figure("ring_pn_dbc", noise_details["l1m_at_1ghz_dbc"])
    print_figure("shared_jitter_max_ps", sources["shared_max_s"] * 1e12)
    print_figure("lor_periods", max(lor))
    print_figure("holdover_pct", max(holdover))
    print_figure("trim_code", keys["trim_code"])
    print_figure("fit_cpu_minutes", fit_cpu)
    print_figure("bench_cpu_minutes", cpu_minutes())


if __name__ == "__main__":
    ngspice.bench_main("model", main)
