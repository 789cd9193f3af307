#!/usr/bin/env python3
"""Ring tuning bench: every band at the bias block's own vlo and vhi."""

import concurrent.futures
import csv
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import ring_deck  # noqa: E402
from tuning_port import tuning_port  # noqa: E402
from measure import ngspice  # noqa: E402
from measure import ring  # noqa: E402
from measure.waveform import MeasureError, load_wrdata, print_figure  # noqa: E402

SPAN_HZ = (0.8e9, 1.2e9)
KVCO_AT_HZ = 1.0e9
POWER_AT_HZ = 1.2e9
SEARCH_TARGETS_HZ = (0.8e9, 1.0e9, 1.2e9)
REFERENCE_HZ = 100e6

# K_VCO/f of the band that the band search picks for 1.0 GHz at tt (range 3,
# cap 124 in the ring bench's tt run on the extracted ring). A bench at ss or
# ff cannot see the tt run, so the spread is taken against this.
TT_KVCO_AT_1GHZ = 0.0566


def sweep(folder, vdd, levels):
    """f_lo and f_hi of every band, the two control levels in two processes."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {side: pool.submit(ring_deck.sweep_level, folder, f"sweep_{side}", levels[f"v{side}"], vdd)
                for side in ("lo", "hi")}
        results = {side: job.result() for side, job in jobs.items()}
    return [(r, c, results["lo"][r, c], results["hi"][r, c]) for r in range(4) for c in range(256)]


def power(folder, vdd, range_code, cap_code, vctrl):
    """Supply power of ring and bias over whole cycles, in watts."""
    stem = "power"
    lines = ring_deck.steps([(range_code, cap_code, vctrl, stem)], vdd)
    lines = [line.replace(f"wrdata {stem}.txt v(vco)", f"wrdata {stem}.txt v(vco) i(vsupply)")
             for line in lines]
    ngspice.run(ring_deck.deck_text(lines, vctrl), folder, stem)
    data = load_wrdata(folder / f"{stem}.txt", ["v(vco)", "i(vsupply)"])
    time_axis = data[next(iter(data))]
    current = ring.cycle_average(time_axis, data["i(vsupply)"], vdd / 2, data["v(vco)"],
                                 skip=ring_deck.SETTLE_EDGES)
    return -current * vdd


PLATES = ["bank0", "bank1", "bank2", "bank3"] + [f"bank{bit}{stage}" for bit in (4, 5, 6, 7) for stage in "abc"]
PLATE_STEP_S = 10e-12
PLATE_STOP_S = 60e-9
PLATE_FROM_S = 20e-9


def plate_swing(folder, vdd, levels):
    """Highest and lowest open plate over the fastest band at vhi and the slowest at vlo.

    Every bit is open at cap 0, and the plates settle onto the hold within
    the first 20 ns.
    """
    probes = [f"v(xring.{plate})" for plate in PLATES]
    runs = ((3, levels["vhi"], "plate_fast"), (0, levels["vlo"], "plate_slow"))
    lines = []
    for range_code, vctrl, stem in runs:
        lines += [f"alter {source} dc={level:.6g}" for source, level in ring_deck.code_levels(range_code, 0, vdd).items()]
        lines += [f"alter vctrl dc={vctrl:.6g}",
                  f"tran {PLATE_STEP_S:g} {PLATE_STOP_S:g} 0 {PLATE_STEP_S:g}",
                  f"wrdata {stem}.txt {' '.join(probes)}",
                  "destroy all"]
    ngspice.run(ring_deck.deck_text(lines, runs[0][1]), folder, "plate")

    highs, lows = [], []
    for _, _, stem in runs:
        data = load_wrdata(folder / f"{stem}.txt", probes)
        time = data[next(iter(data))]
        high, low = ring.swing_extremes(time, [data[probe] for probe in probes], PLATE_FROM_S)
        highs.append(high)
        lows.append(low)
    return max(highs), min(lows)


def write_bands(path, bands):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["range", "cap", "f_lo_hz", "f_hi_hz"])
        for range_code, cap_code, f_lo, f_hi in bands:
            writer.writerow([range_code, cap_code, f"{f_lo:.6e}", f"{f_hi:.6e}"])


def main():
    folder = ngspice.run_folder()
    ngspice.stage(folder)
    vdd = ngspice.corner()["vdd"]

    started = time.monotonic()
    levels = ring_deck.bias_levels(folder, vdd)
    if not levels["vlo"] < levels["vmid"] < levels["vhi"]:
        raise MeasureError(f"bias window out of order: {levels}")

    bands = sweep(folder, vdd, levels)
    write_bands(folder / "bands.csv", bands)
    swept = time.monotonic() - started
    pairs = [(f_lo, f_hi) for _, _, f_lo, f_hi in bands]

    low, high = ring.cover(pairs, sum(SPAN_HZ) / 2)
    overlap = ring.least_overlap(pairs, *SPAN_HZ)

    near_1g = bands[ring.nearest_band(pairs, KVCO_AT_HZ)]
    kvco = ring.gain_per_volt(near_1g[2], near_1g[3], levels["vlo"], levels["vhi"])

    in_span = [ring.gain_per_volt(f_lo, f_hi, levels["vlo"], levels["vhi"])
               for f_lo, f_hi in pairs if f_hi >= SPAN_HZ[0] and f_lo <= SPAN_HZ[1]]

    near_top = bands[ring.nearest_band(pairs, POWER_AT_HZ)]
    watts = power(folder, vdd, near_top[0], near_top[1], levels["vmid"])

    # bands the sequencer's search would pick, counted at vmid
    table = {(range_code, cap_code): (f_lo, f_hi) for range_code, cap_code, f_lo, f_hi in bands}
    picks = {}
    for target in SEARCH_TARGETS_HZ:
        range_code, cap_code = ring.band_search(lambda r, c: sum(table[r, c]) / 2, target, REFERENCE_HZ)
        picks[target] = (range_code, cap_code,
                         ring.gain_per_volt(*table[range_code, cap_code], levels["vlo"], levels["vhi"]))
    spread = ring.largest_deviation([gain for _, _, gain in picks.values()], TT_KVCO_AT_1GHZ)
    inside, worst_pair = ring.range_overlap(table, *SPAN_HZ)

    print_figure("cover_low_ghz", low / 1e9)
    print_figure("cover_high_ghz", high / 1e9)
    print_figure("overlap_pct", 100 * overlap)
    print_figure("kvco_pct_per_v", 100 * kvco)
    print_figure("kvco_span_min_pct_per_v", 100 * min(in_span))
    print_figure("kvco_span_max_pct_per_v", 100 * max(in_span))
    print_figure("power_mw", 1e3 * watts)
    print_figure("vmid_v", levels["vmid"])
    print_figure("vlo_v", levels["vlo"])
    print_figure("vhi_v", levels["vhi"])
    print_figure("kvco_band_range", near_1g[0])
    print_figure("kvco_band_cap", near_1g[1])
    print_figure("power_band_range", near_top[0])
    print_figure("power_band_cap", near_top[1])
    print_figure("kvco_spread_pct", 100 * spread)
    for target, (range_code, cap_code, gain) in picks.items():
        tag = f"{target / 1e9:.1f}".replace(".", "g")
        print_figure(f"search_{tag}_range", range_code)
        print_figure(f"search_{tag}_cap", cap_code)
        print_figure(f"search_{tag}_kvco_pct_per_v", 100 * gain)
    print_figure("range_overlap_pct", 100 * inside)
    print_figure("range_overlap_range", worst_pair[0])
    print_figure("range_overlap_cap", worst_pair[1])
    print_figure("sweep_s", swept)

    plate_high, plate_low = plate_swing(folder, vdd, levels)
    print_figure("plate_over_vdd_v", plate_high - vdd)
    print_figure("plate_low_v", plate_low)

    # tuning port at the band near 1 GHz
    port = tuning_port(folder, near_1g[0], near_1g[1], levels["vmid"], vdd)
    print_figure("tune_delay_ns", port["delay_s"] * 1e9)
    print_figure("tune_pole_mhz", port["pole_hz"] / 1e6)
    print_figure("tune_kvco_pct_per_v", 100 * port["kvco_rel_per_v"])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
