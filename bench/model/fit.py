"""Loop model parameters at the run's corner, fitted from block runs through the staged netlist."""

import collections
import concurrent.futures
import math
import pathlib
import re
import resource
import string
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench" / "ring"))

import ring_deck  # noqa: E402
from tuning_port import tuning_port  # noqa: E402
from bench.mmd import retime  # noqa: E402
from bench.mssf import droop as droop_bench  # noqa: E402
from bench.mssf import pole as pole_bench  # noqa: E402
from bench.rccal.search import find_trim, trim_sources  # noqa: E402
from bench.refdcc import run as refdcc_bench  # noqa: E402
from bench.refdcc import settle as refdcc_settle  # noqa: E402
from measure import detector, ngspice  # noqa: E402
from measure.dline import clock_to_edge, tap_edges  # noqa: E402
from measure.duty import edge_delays, period_duties  # noqa: E402
from measure.mmd import edge_indices  # noqa: E402
from measure.mssf import KAISER_WEIGHTS  # noqa: E402
from measure.tuning_port import fit_two_poles  # noqa: E402
from measure.waveform import MeasureError, crossings, load_wrdata  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
FREF = 100e6
RANGES = 4
CODES = 256
TRIM_CODES = 64
GAIN_CAPS = (0, 128, 255)
WORKERS = 2

# fit file keys in the interface's order, and the length of each list
LISTS = {**{f"band_hz.{r}": CODES for r in range(RANGES)}, "tune_curve_v": 12, "tune_curve_rel": 12,
         "weights": 3, "trim_law": TRIM_CODES,
         "refdcc_duty_in": 5, "refdcc_duty_out": 5}
INTEGERS = ("mmd_load_edge", "trim_code")
ORDER = (["corner", "vdd", "temp_c", "fref_hz", "vmid", "vlo", "vhi"]
         + [f"band_hz.{r}" for r in range(RANGES)]
         + [f"kvco_rel.{r}" for r in range(RANGES)] + [f"kvco_curv.{r}" for r in range(RANGES)]
         + ["tune_delay_s", "tune_pole_hz", "tune_slow_pole_hz", "tune_slow_share", "tune_curve_v", "tune_curve_rel",
            "mmd_delay_s", "mmd_load_edge", "dline_setup_s", "dline_rise_s", "dline_fall_s",
            "xor_delay_s", "weights", "drive_v", "tau_s", "c0_share", "share_z", "nonov_delay_s", "nonov_gap_s",
            "kpd_v_per_s", "centre_v", "pole_z", "trim_code", "trim_law", "rccal_threshold",
            "refdcc_delay_s", "refdcc_duty_in", "refdcc_duty_out", "droop_v_per_s"])

# misfit (share of the step) that two poles on their grids may leave above one
PORT_GRID_MISFIT = 0.005

# fit_model times the divider and the delay line at the middle of the output range
BLOCK_FREQUENCY = 1.0e9


# fit file

def _format(name, value):
    if name == "corner":
        if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z0-9_]+", value):
            raise MeasureError(f"corner {value!r} is not a word")
        return value
    if name in INTEGERS:
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise MeasureError(f"{name} = {value!r} is not an integer")
        return str(int(value))
    values = list(value) if name in LISTS else [value]
    if name in LISTS and len(values) != LISTS[name]:
        raise MeasureError(f"{name} holds {len(values)} values, not {LISTS[name]}")
    words = []
    for number in values:
        if isinstance(number, bool) or not isinstance(number, (int, float, np.integer, np.floating)):
            raise MeasureError(f"{name} holds {number!r}, not a number")
        if not math.isfinite(number):
            raise MeasureError(f"{name} holds a value that is not finite")
        words.append(f"{float(number):.10g}")
    return " ".join(words)


def write_fit(path, keys, comments, title=None):
    """Write keys in the fit file's format, each under its comment line.

    comments names the run behind every key. A comment for a key that keys
    leaves out is written on its own, to say why the key is missing.
    """
    unknown = sorted(set(keys) - set(ORDER))
    if unknown:
        raise MeasureError(f"not a fit key: {', '.join(unknown)}")
    strays = sorted(set(comments) - set(ORDER))
    if strays:
        raise MeasureError(f"comment for no fit key: {', '.join(strays)}")
    lines = [f"# {title}"] if title else []
    for name in ORDER:
        if name not in keys and name not in comments:
            continue
        text = comments.get(name)
        if not isinstance(text, str) or not text.strip() or "\n" in text:
            raise MeasureError(f"{name} needs a one-line comment naming its run")
        lines.append(f"# {text.strip()}")
        if name in keys:
            lines.append(f"{name} = {_format(name, keys[name])}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# ring

def gain_terms(points, vmid):
    """k1 (1/V) and k2 (1/V^2) of f(v) = f(vmid) (1 + k1 (v - vmid) + k2 (v - vmid)^2) through three points.

    points holds (vctrl, frequency) pairs, one of them at vmid.
    """
    try:
        points = sorted((float(v), float(f)) for v, f in points)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"gain points {points!r} are not (vctrl, frequency) pairs") from error
    if len(points) != 3 or not all(math.isfinite(v) and math.isfinite(f) and f > 0 for v, f in points):
        raise MeasureError(f"three finite points with positive frequency are needed, not {points}")
    (v_lo, f_lo), (v_mid, f_mid), (v_hi, f_hi) = points
    if abs(v_mid - vmid) > 1e-6:
        raise MeasureError(f"the middle point lies at {v_mid} V, not at vmid {vmid} V")
    if not f_lo < f_mid < f_hi:
        raise MeasureError(f"frequency does not rise with vctrl: {points}")
    low, high = v_lo - vmid, v_hi - vmid
    slope_low, slope_high = (f_lo / f_mid - 1) / low, (f_hi / f_mid - 1) / high
    k2 = (slope_high - slope_low) / (high - low)
    return slope_high - k2 * high, k2


def band_table(probed, preset_range, preset_cap, measured_hz):
    """Every code's frequency from the probe codes, with the preset band's own measurement.

    probed maps range to {cap: frequency} as ring_deck.sweep_probe gives it.
    """
    if set(probed) != set(range(RANGES)):
        raise MeasureError(f"probes cover ranges {sorted(probed)}, not 0 to {RANGES - 1}")
    if not (preset_range in range(RANGES) and preset_cap in range(CODES)):
        raise MeasureError(f"no band range {preset_range!r}, cap {preset_cap!r}")
    if not (isinstance(measured_hz, (int, float)) and math.isfinite(measured_hz) and measured_hz > 0):
        raise MeasureError(f"the preset band's frequency {measured_hz!r} is not a frequency")
    tables = {r: [float(value) for value in ring_deck.estimates(probed[r])] for r in range(RANGES)}
    estimate = tables[preset_range][preset_cap]
    if abs(measured_hz / estimate - 1) > 0.1:
        raise MeasureError(f"the preset band runs at {measured_hz / 1e9:.4f} GHz against "
                           f"{estimate / 1e9:.4f} GHz from the probes")
    tables[preset_range][preset_cap] = float(measured_hz)
    return tables


# trim law

def trim_law(resistance, trim_code, untrimmed):
    """tau at every code over tau at trim_code, with tau in proportion to R_eq.

    resistance holds the combiner's resistance at each code and untrimmed the rest of R_eq
    (S1), which no code changes.
    """
    try:
        resistance = np.asarray(resistance, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError("the resistances are not numbers") from error
    if resistance.shape != (TRIM_CODES,) or not np.all(np.isfinite(resistance)):
        raise MeasureError(f"{resistance.size} resistances, {TRIM_CODES} finite values needed")
    if isinstance(trim_code, bool) or trim_code not in range(TRIM_CODES):
        raise MeasureError(f"trim code {trim_code!r} is not a code")
    if not (isinstance(untrimmed, (int, float)) and math.isfinite(untrimmed) and untrimmed >= 0):
        raise MeasureError(f"the untrimmed resistance {untrimmed!r} is not a resistance")
    if resistance[0] <= 0:
        raise MeasureError("the combiner's resistance is not positive at code 0")
    law = (resistance + untrimmed) / (resistance[trim_code] + untrimmed)
    if np.any(np.diff(law) <= 0):
        raise MeasureError("tau does not grow with the trim code")
    return law


def rccal_threshold(law, trim_code):
    """The law's level between the found code, which reads fast, and the next, which reads slow."""
    law = np.asarray(law, dtype=float)
    if law.shape != (TRIM_CODES,) or not np.all(np.isfinite(law)):
        raise MeasureError(f"the law holds {law.size} values, {TRIM_CODES} needed")
    if isinstance(trim_code, bool) or trim_code not in range(TRIM_CODES - 1):
        raise MeasureError(f"trim code {trim_code!r} has no slower neighbour")
    if abs(law[trim_code] - 1) > 1e-9 or not law[trim_code + 1] > 1:
        raise MeasureError("the law is not 1 at the found code and longer at the next")
    return float((law[trim_code] + law[trim_code + 1]) / 2)


# netlist values: combiner and S1 resistance, MIM capacitors

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _value(word):
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", word.lower())
    if not match:
        raise MeasureError(f"cannot read the capacitance {word!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit_lines(netlist_text, name):
    """The element lines of one subcircuit as lower-case words, comments removed; a continuation line raises."""
    lines, inside = [], False
    for raw in netlist_text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == name
            continue
        if words[0] == ".ends":
            if inside:
                return lines
            continue
        if inside:
            if words[0] == "+":
                raise MeasureError(f"{name}: continuation lines are not read")
            lines.append(words)
    raise MeasureError(f"the netlist holds no whole subcircuit {name}")


def node_capacitors(netlist_text, cell, node):
    """MIM sizes (w, l) and plain capacitances from node to ground in one cell."""
    mims, plain = [], []
    for words in subcircuit_lines(netlist_text, cell):
        if words[0].startswith("x") and MIM_MODEL in words and words[1] == node:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            if set(sizes) - {"w", "l"} or not {"w", "l"} <= set(sizes):
                raise MeasureError(f"{cell}: {words[0]} has sizes {sizes}, only w and l are read")
            mims.append((float(sizes["w"]), float(sizes["l"])))
        elif words[0].startswith("c") and node in words[1:3]:
            plain.append(_value(words[3]))
    return mims, plain


def switch_devices(netlist_text, cell, ends):
    """The transistors of a cell whose drain and source are the two nodes in ends, as
    top-level lines between nodes one and two with each gate on and each bulk at its rail.
    """
    lines = []
    for words in subcircuit_lines(netlist_text, cell):
        if not words[0].startswith("x") or len(words) < 6 or {words[1], words[3]} != set(ends):
            continue
        model = words[5]
        if "nfet" in model:
            gate = "vddd"
        elif "pfet" in model:
            gate = "0"
        else:
            continue
        rails = {"vss": "0", "vddd": "vddd"}
        if words[4] not in rails:
            raise MeasureError(f"{cell}: {words[0]} has its bulk on {words[4]}")
        drain = "one" if words[1] == ends[0] else "two"
        source = "two" if drain == "one" else "one"
        lines.append(" ".join([f"{words[0]}copy", drain, gate, source, rails[words[4]]] + words[5:]))
    if not lines:
        raise MeasureError(f"{cell} holds no transistor between {ends[0]} and {ends[1]}")
    return lines


SWITCH_VOLTS = 0.01


def values_deck(mims, switch, vmid, vdd):
    lines, steps = list(switch), []
    lines.append(f"vone one 0 {vmid + SWITCH_VOLTS:.6g}")
    lines.append(f"vtwo two 0 {vmid - SWITCH_VOLTS:.6g}")
    for index, (width, length) in enumerate(mims):
        lines.append(f"xmim{index} mim{index} 0 {MIM_MODEL} w={width:g} l={length:g}")
        lines.append(f"vmim{index} mim{index} 0 {vdd:g}")
    for code in range(TRIM_CODES):
        for bit in range(6):
            steps.append(f"alter vtrim{bit} dc={vdd * (code >> bit & 1):g}")
        steps += ["op", "print i(vsumhigh) i(vsumlow)"]
    steps.append("print i(vone)")
    steps.append("print " + " ".join(f"@c.xmim{index}.c1[capacitance]" for index in range(len(mims))))
    text = (HERE / "fit_values.sp").read_text()
    return (text.replace("@VMID@", f"{vmid:.6g}").replace("@COPIES@", "\n".join(lines))
            .replace("@STEPS@", "\n".join(steps)))


def netlist_values(folder, vmid, vdd):
    """Combiner resistance at every trim code, S1's resistance, and C0 and C1 with their wire estimates.

    The combiner's resistance is the mean of the pull-up and pull-down resistance from the
    XOR drivers through the legs and the trim bank to sum, with sum held at vmid. S1 is
    the mssf's devices between sum and v1, copied with their gates on, across vmid.
    """
    netlist = (pathlib.Path(folder) / "cells.spice").read_text()
    nets = {"c0": [("xorcomb", "sum"), ("mssf", "sum")], "c1": [("mssf", "v1")]}
    mims, plain = {}, {}
    for name, places in nets.items():
        found = [node_capacitors(netlist, cell, node) for cell, node in places]
        mims[name] = [size for sizes, _ in found for size in sizes]
        plain[name] = sum(value for _, values in found for value in values)
        if not mims[name]:
            raise MeasureError(f"no MIM capacitor found for {name}")
    ordered = mims["c0"] + mims["c1"]
    switch = switch_devices(netlist, "mssf", ("v1", "sum"))
    log = ngspice.run(values_deck(ordered, switch, vmid, vdd), folder, "fit_values")

    number = r"([-+0-9.eE]+)"
    high = [float(v) for v in re.findall(rf"^i\(vsumhigh\)\s*=\s*{number}", log, re.MULTILINE)]
    low = [float(v) for v in re.findall(rf"^i\(vsumlow\)\s*=\s*{number}", log, re.MULTILINE)]
    caps = [float(v) for v in re.findall(rf"^@c\.xmim\d+\.c1\[capacitance\]\s*=\s*{number}", log,
                                          re.MULTILINE)]
    across = [float(v) for v in re.findall(rf"^i\(vone\)\s*=\s*{number}", log, re.MULTILINE)]
    if len(high) != TRIM_CODES or len(low) != TRIM_CODES or len(caps) != len(ordered) or len(across) != 1:
        raise MeasureError(f"fit_values printed {len(high)}, {len(low)} currents and {len(caps)} "
                           f"capacitances, {TRIM_CODES}, {TRIM_CODES} and {len(ordered)} expected")
    up = (vdd - vmid) / np.array(high)
    down = vmid / -np.array(low)
    if np.any(up <= 0) or np.any(down <= 0) or across[0] >= 0:
        raise MeasureError("a combiner or switch current flows the wrong way")
    c0 = sum(caps[:len(mims["c0"])]) + plain["c0"]
    c1 = sum(caps[len(mims["c0"]):]) + plain["c1"]
    return {"resistance": (up + down) / 2, "switch": 2 * SWITCH_VOLTS / -across[0], "c0": c0, "c1": c1}


# detector

# The pole bench's stimulus: periods run, the period of the tap step, the preset's end,
# and the period and size of a second, large step that follows the small one.
Stimulus = collections.namedtuple("Stimulus", "periods step_period preset_end large_period large_step")

# A lock run's 1 ns phase step drives the detector far past the 100 ps step that
# the centre, K_PD and pole come from, so each fit follows them with a step to
# 1 ns past quadrature and reads the first LARGE_PERIODS periods after it.
LARGE_STEP = 0.9e-9
LARGE_PERIODS = 4
LARGE_RUN = 15
BENCH_STIMULUS = Stimulus(pole_bench.PERIODS + LARGE_RUN, pole_bench.STEP_PERIOD, pole_bench.PRESET_END,
                          pole_bench.PERIODS, LARGE_STEP)
# Shorter, for the lock benches' fit: the five settled periods still start eight periods
# after the preset, and the fit's fifteen follow the step.
SHORT_STIMULUS = Stimulus(30 + LARGE_RUN, 15, 20e-9, 30, LARGE_STEP)


def tap_shift(stimulus, n):
    """Lag past quadrature of the taps in period n."""
    shift = pole_bench.STEP if n >= stimulus.step_period else 0.0
    if stimulus.large_period is not None and n >= stimulus.large_period:
        shift += stimulus.large_step
    return shift


def tap_pwl(vdd, stimulus):
    """The pole bench's tap source for the given stimulus."""
    period, edge = pole_bench.PERIOD, pole_bench.EDGE
    points = [(0.0, 0.0)]
    for n in range(stimulus.periods + 1):
        shift = tap_shift(stimulus, n)
        rise = pole_bench.START + n * period + period / 4 + shift
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return " ".join(f"{time:.6g} {value:.4g}" for time, value in points)


PHASE_VECTORS = ["v(vctrl)", "v(vmid)", "v(ref)", "v(ph1)", "v(ph2)"]


def pole_deck(code, vdd, stimulus):
    """The mssf_pole bench's deck with ph1 and ph2 written too."""
    taps = tap_pwl(vdd, stimulus)
    # up to the large step the model bench's run is the mssf_pole bench's
    bench_part = stimulus._replace(periods=pole_bench.PERIODS, large_period=None)
    if stimulus == BENCH_STIMULUS and tap_pwl(vdd, bench_part) != pole_bench.tap_pwl(vdd):
        raise MeasureError("the pole bench's tap source differs from the one fitted here")
    stop = pole_bench.START + stimulus.periods * pole_bench.PERIOD
    deck = (pathlib.Path(pole_bench.__file__).parent / "pole.sp").read_text().format(
        vdd="{vdd}",
        start=f"{pole_bench.START:.6g}",
        edge=f"{pole_bench.EDGE:.6g}",
        half=f"{pole_bench.PERIOD / 2 - pole_bench.EDGE:.6g}",
        period=f"{pole_bench.PERIOD:.6g}",
        tap_pwl=taps,
        preset_end=f"{stimulus.preset_end:.6g}",
        preset_fall=f"{stimulus.preset_end + pole_bench.EDGE:.6g}",
        trim_sources=trim_sources(code),
        stop=f"{stop:.6g}",
    )
    written = "wrdata pole.txt v(vctrl) v(vmid)"
    if written not in deck:
        raise MeasureError(f"the pole deck has no '{written}' line")
    return deck.replace(written, "wrdata fit_pole.txt " + " ".join(PHASE_VECTORS))


def nonov_timing(time, ref, ph1, ph2, vdd, start, stop):
    """ref fall to ph1 fall (the model's delay), the gap that puts ph1's rise right, and both non-overlaps."""
    level = vdd / 2
    edges = {(name, edge): crossings(time, wave, level, edge)
             for name, wave in (("ref", ref), ("ph1", ph1), ("ph2", ph2)) for edge in ("rise", "fall")}
    delay = edge_delays(edges["ref", "fall"], edges["ph1", "fall"], start, stop)
    rise = edge_delays(edges["ref", "rise"], edges["ph1", "rise"], start, stop)
    before = edge_delays(edges["ph1", "fall"], edges["ph2", "rise"], start, stop)
    after = edge_delays(edges["ph2", "fall"], edges["ph1", "rise"], start, stop)
    for name, values in (("ph1 fall", delay), ("ph1 rise", rise), ("ph2 rise", before), ("ph1 after ph2", after)):
        if np.ptp(values) > 5e-12 or not 0 < values.mean() < pole_bench.PERIOD / 4:
            raise MeasureError(f"{name} follows its edge by {values * 1e12} ps")
    return {"delay": float(delay.mean()), "gap": float(rise.mean() - delay.mean()),
            "ph1_to_ph2": float(before.mean()), "ph2_to_ph1": float(after.mean())}


def detector_run(folder, code, vdd, stimulus):
    """Centre, K_PD and pole of the detector at code, as the pole bench reads them, and nonov's timing."""
    ngspice.run(pole_deck(code, vdd, stimulus), folder, "fit_pole")
    wave = load_wrdata(pathlib.Path(folder) / "fit_pole.txt", PHASE_VECTORS)
    stop = pole_bench.START + stimulus.periods * pole_bench.PERIOD
    if wave["time"][-1] < stop * 0.999:
        raise MeasureError(f"the pole run stops at {wave['time'][-1]:.4g} s")
    instants = pole_bench.START + np.arange(stimulus.periods) * pole_bench.PERIOD + pole_bench.SAMPLE_OFFSET
    samples = np.interp(instants, wave["time"], wave["v(vctrl)"])
    before = samples[stimulus.step_period - pole_bench.SETTLED:stimulus.step_period]
    if np.ptp(before) > 2e-3:
        raise MeasureError(f"vctrl still moves by {np.ptp(before) * 1e3:.2f} mV before the step")
    figures = detector.pole_figures(samples, stimulus.step_period, pole_bench.SETTLED, pole_bench.FIT,
                                    pole_bench.STEP)
    if stimulus.large_period is not None:
        figures["large"] = large_response(samples, stimulus)
    settled = stimulus.preset_end + pole_bench.PERIOD
    timing = nonov_timing(wave["time"], wave["v(ref)"], wave["v(ph1)"], wave["v(ph2)"], vdd, settled, stop)
    vmid = float(np.mean(np.interp(instants[stimulus.step_period - pole_bench.SETTLED:stimulus.step_period],
                                   wave["time"], wave["v(vmid)"])))
    return {**figures, "vmid": vmid, "nonov": timing}


def large_response(samples, stimulus):
    """vctrl over the periods after the large step, less its level before it (V)."""
    # vctrl is read late in ph1, before the share that passes the step on
    start = stimulus.large_period
    if samples.size < start + 1 + LARGE_PERIODS:
        raise MeasureError(f"{samples.size} samples end before the large step's response")
    return samples[start + 1:start + 1 + LARGE_PERIODS] - samples[start]


def twin_samples(twin, vmid, stimulus):
    """vctrl of the twin at the pole bench's sampling instants, with the large step if there is one."""
    period, start, edge = pole_bench.PERIOD, pole_bench.START, pole_bench.EDGE
    ref, taps = detector.pole_stimulus(period, start, edge, period / 4, pole_bench.STEP, stimulus.step_period,
                                       stimulus.periods)
    rises, falls = taps[0]
    if stimulus.large_period is not None:
        shift = np.where(np.arange(rises.size) >= stimulus.large_period, stimulus.large_step, 0.0)
        rises, falls = rises + shift, falls + shift
    instants = start + period * np.arange(stimulus.periods) + pole_bench.SAMPLE_OFFSET
    state = detector.State(vmid, vmid, vmid, vmid)
    _, samples = detector.run(twin, state, ref, [(rises, falls)] * detector.TAPS, 0.0, instants[-1], instants,
                              preset_end=stimulus.preset_end + edge / 2, vmid=vmid)
    return samples


def twin_figures(twin, vmid, stimulus):
    samples = twin_samples(twin, vmid, stimulus)
    figures = detector.pole_figures(samples, stimulus.step_period, pole_bench.SETTLED, pole_bench.FIT,
                                    pole_bench.STEP)
    if stimulus.large_period is not None:
        figures["large"] = large_response(samples, stimulus)
    return figures


TARGETS = ("centre_v", "kpd_v_per_s", "pole_z")
FIT_TOLERANCE = 0.01
# the drive's swing is searched from this share of vdd up to vdd
LOWEST_SWING = 0.3
SWING_TOLERANCE = 1e-3


def _fit_small_step(goal, swing, vmid, c0_share, nonov, stimulus, weights, start=None):
    """tau, xor_delay and share_z that give the small step's figures at one drive swing.

    A coarse grid over tau and the delay starts a Newton search on all three,
    unless start gives the point to search from. Returns the point and its
    residue, as shares of the figures.
    """
    def make(tau, delay, share):
        return detector.Detector(vdd=swing, tau=tau, c0_share=c0_share, share_z=share, xor_delay=delay,
                                 nonov_delay=nonov["delay"], nonov_gap=nonov["gap"], weights=weights)

    def error(point):
        tau, delay, share = point
        if tau <= 0 or not 0 < share < 1:
            return np.full(3, np.inf)
        try:
            figures = twin_figures(make(tau, delay, share), vmid, stimulus)
        except MeasureError:
            return np.full(3, np.inf)
        return np.array([figures[name] for name in TARGETS]) / goal - 1

    if start is None:
        best, best_norm = None, np.inf
        for tau in np.geomspace(0.3e-9, 8e-9, 25):
            for delay in np.linspace(-0.5e-9, 3.5e-9, 41):
                residue = error((tau, delay, 0.33))[:2]
                norm = float(np.hypot(*residue))
                if norm < best_norm:
                    best, best_norm = np.array([tau, delay, 0.33]), norm
        if best is None:
            raise MeasureError("no point of the grid gives a settled twin")
    else:
        best = np.array(start, dtype=float)

    scale = np.array([1e-9, 1e-9, 0.1])
    point, residue = best, error(best)
    for _ in range(60):
        if np.max(np.abs(residue)) < 1e-6:
            break
        jacobian = np.empty((3, 3))
        for column in range(3):
            nudge = np.zeros(3)
            nudge[column] = 1e-4 * scale[column]
            jacobian[:, column] = (error(point + nudge) - residue) / nudge[column]
        try:
            move = np.linalg.solve(jacobian, -residue)
        except np.linalg.LinAlgError as failure:
            raise MeasureError("the detector fit's Jacobian is singular") from failure
        length = 1.0
        while length > 1e-4:
            trial = point + length * move
            trial_residue = error(trial)
            if np.max(np.abs(trial_residue)) < np.max(np.abs(residue)):
                point, residue = trial, trial_residue
                break
            length /= 2
        else:
            break
    return point, residue, make


def fit_detector(measured, vdd, vmid, c0_share, nonov, stimulus, weights=KAISER_WEIGHTS):
    """tau, xor_delay, share_z and the drive's swing for which the twin, driven as the pole
    bench drives the block, gives the measured centre, K_PD and pole.

    Without a large step the swing is vdd. With one, the swing is searched
    (golden section) for the least squared misfit to the large step's first
    periods, the other three being fitted to the small step at every swing,
    because the small step alone cannot tell the swing from the delay.
    Returns the detector and the twin's figures; a fit worse than 1 % on any
    small-step figure raises.
    """
    goal = np.array([measured[name] for name in TARGETS], dtype=float)
    if not np.all(np.isfinite(goal)) or goal[1] <= 0 or not 0 < goal[2] < 1:
        raise MeasureError(f"the detector figures {measured} cannot be fitted")

    def settle(swing, start=None):
        point, residue, make = _fit_small_step(goal, swing, vmid, c0_share, nonov, stimulus, weights, start)
        if not np.max(np.abs(residue)) <= FIT_TOLERANCE:
            return point, residue, None
        return point, residue, make(*point)

    point, residue, twin = settle(vdd)
    if stimulus.large_period is not None:
        large = np.asarray(measured.get("large", ()), dtype=float)
        if large.shape != (LARGE_PERIODS,) or not np.all(np.isfinite(large)):
            raise MeasureError("the pole run gives no response to its large step")
        tried = {}

        def misfit(swing):
            if swing not in tried:
                found = settle(swing, point if twin is not None else None)
                if found[2] is None:
                    found = settle(swing)
                error = np.inf if found[2] is None else float(
                    np.sum((twin_figures(found[2], vmid, stimulus)["large"] - large) ** 2))
                tried[swing] = (error, found)
            return tried[swing][0]

        ratio = (math.sqrt(5) - 1) / 2
        low, high = LOWEST_SWING * vdd, vdd
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        while high - low > SWING_TOLERANCE * vdd:
            if misfit(left) <= misfit(right):
                high, right = right, left
                left = high - ratio * (high - low)
            else:
                low, left = left, right
                right = low + ratio * (high - low)
        for swing in (vdd, low, high):
            misfit(swing)
        swing = min(tried, key=lambda value: tried[value][0])
        if not np.isfinite(tried[swing][0]):
            raise MeasureError("no drive swing lets the twin follow the large step")
        if swing < (LOWEST_SWING + 2 * SWING_TOLERANCE) * vdd:
            raise MeasureError(f"the large step wants a drive swing below {LOWEST_SWING} of vdd")
        point, residue, twin = tried[swing][1]
    if twin is None or not np.max(np.abs(residue)) <= FIT_TOLERANCE:
        raise MeasureError(f"the detector twin misses the pole run by {residue * 100} %")
    return twin, twin_figures(twin, vmid, stimulus)


# divider

MMD_WORDS = tuple(range(7, 16))
MMD_FIRST_CHANGE = 4e-9
MMD_PERIODS = 60
MMD_CYCLES = 4
MMD_SEED = 1
MMD_EDGES = [edge for edge in range(-13, 14)]


def mmd_words(count):
    """A fixed random word for every oscillator period, never the same twice in a row, so that
    neighbouring edges always read different words."""
    generator = np.random.default_rng(MMD_SEED)
    words = [int(generator.choice(MMD_WORDS))]
    while len(words) < count:
        words.append(int(generator.choice([word for word in MMD_WORDS if word != words[-1]])))
    return words


def load_edge(launches, vco, changes, words, first_word, candidates=MMD_EDGES):
    """The oscillator edge on which the divider samples the word that sets a cycle, as the model counts it.

    A candidate k <= 0 samples k edges from the edge that launches the cycle it sets (0 is
    that edge, -1 the one before). A candidate k >= 1 samples on the k-th edge after the
    previous cycle's launch. launches holds the index in vco of the edge that launched each
    fbdiv rise, changes the instants at which the word changed to the next of words. Exactly
    one candidate must predict every whole cycle after the first change.
    """
    launches = np.asarray(launches)
    if launches.size < MMD_CYCLES + 1 or len(changes) != len(words):
        raise MeasureError(f"{launches.size - 1} cycles, {MMD_CYCLES} needed to place the sampling edge")
    lengths = np.diff(launches)
    fitting = []
    for candidate in candidates:
        if candidate <= 0:
            samples, set_lengths = launches[:-1] + candidate, lengths
        else:
            # an edge past the end of a cycle explains none of the cycles after it
            if np.any((candidate >= lengths[:-1]) & (vco[launches[:-2]] > changes[0])):
                continue
            samples, set_lengths = launches[:-2] + candidate, lengths[1:]
        usable = (samples >= 0) & (samples < len(vco))
        usable &= vco[np.clip(samples, 0, len(vco) - 1)] > changes[0]
        if np.count_nonzero(usable) < MMD_CYCLES - 1:
            continue
        instants = vco[samples[usable]]
        index = np.searchsorted(changes, instants, side="right") - 1
        read = np.array([first_word if position < 0 else words[position] for position in index])
        if np.array_equal(read, set_lengths[usable]):
            fitting.append(candidate)
    if len(fitting) != 1:
        raise MeasureError(f"edges {fitting} of the cycle explain the divider's lengths {lengths.tolist()}")
    return fitting[0]


def mmd_run(folder, vdd, frequency):
    """Clock-to-fbdiv delay, and the edge on which the divider takes its word.

    One divider gets a new word in the middle of every oscillator period. The cycle lengths
    then show which edge, counted from the edge that launches the cycle's fbdiv rise, sampled
    the word that set it.
    """
    period = 1 / frequency
    changes = [MMD_FIRST_CHANGE + (index + 0.5) * period for index in range(MMD_PERIODS)]
    words = mmd_words(MMD_PERIODS)
    stop = changes[-1] + 2 * period
    copy = retime.copy_text(0, 0.0, changes, words, vdd, retime.HALF)
    vectors = ["v(vco_0)", "v(fbdiv_0)"]
    ngspice.run(retime.deck_text([copy], vdd, frequency, stop, vectors, "fit_mmd.txt"), folder, "fit_mmd")
    wave = load_wrdata(pathlib.Path(folder) / "fit_mmd.txt", vectors)
    if wave["time"][-1] < stop * 0.999:
        raise MeasureError(f"the divider run stops at {wave['time'][-1]:.4g} s")
    return mmd_figures(wave["time"], wave["v(vco_0)"], wave["v(fbdiv_0)"], vdd, period, changes, words,
                       retime.START_WORD)


def mmd_figures(time, vco, fbdiv, vdd, period, changes, words, first_word):
    """Clock-to-fbdiv delay and the sampling edge from the divider run's waveforms."""
    vco = crossings(time, vco, vdd / 2, "rise")
    rises = crossings(time, fbdiv, vdd / 2, "rise")
    vco, rises = vco[vco > 2 * period], rises[rises > 3 * period]
    launches = edge_indices(vco, rises)
    lags = rises - vco[launches]
    if np.ptp(lags) > 20e-12:
        raise MeasureError(f"clock to fbdiv spreads by {np.ptp(lags) * 1e12:.1f} ps")
    edge = load_edge(launches, vco, changes, words, first_word)
    return {"delay": float(np.mean(lags)), "load_edge": edge, "cycles": int(launches.size - 1)}


# delay line

DLINE = string.Template((ROOT / "bench" / "dline" / "dline.sp").read_text())
DLINE_FLUSH = 3
DLINE_PULSE = 3
DLINE_UNIT = 0
DLINE_EDGE = 100e-12
# fbdiv's source edge against the vco source's falling edge. The flops' clock lags the vco pin
# by about 230 ps at tt, so fbdiv is still taken on a falling edge that it follows.
DLINE_OFFSETS = np.arange(-640e-12, -119e-12, 40e-12)


def dline_pwl(period, vdd):
    """fbdiv pulses, each rising the next offset before the vco source's falling edge."""
    points = [(0.0, 0.0)]
    for pulse, offset in enumerate(DLINE_OFFSETS):
        cycle = DLINE_FLUSH + pulse * DLINE_PULSE
        rise = (cycle + 0.5) * period - offset
        fall = (cycle + 2.25) * period - DLINE_EDGE / 2
        points += [(rise, 0.0), (rise + DLINE_EDGE, vdd), (fall, vdd), (fall + DLINE_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def setup_boundary(margins, taken):
    """Least margin that is always taken on the first edge, between the largest missed and the least taken."""
    margins = np.asarray(margins, dtype=float)
    taken = np.asarray(taken, dtype=bool)
    if margins.shape != taken.shape or margins.size == 0 or not np.all(np.isfinite(margins)):
        raise MeasureError("margins and decisions do not pair up")
    if taken.all() or not taken.any():
        raise MeasureError("the sweep does not straddle the setup time")
    missed_most, taken_least = margins[~taken].max(), margins[taken].min()
    if missed_most >= taken_least:
        raise MeasureError(f"a margin of {taken_least * 1e12:.1f} ps is taken but {missed_most * 1e12:.1f} ps is not")
    return float((missed_most + taken_least) / 2), float(taken_least - missed_most)


def dline_run(folder, vdd, frequency):
    """Setup of tap0 against fbdiv, and clock-to-tap delays, counted from the vco pin's rising edge.

    The line clocks on the vco pin's falling edge, so each figure counts half an
    oscillator period of this run from the rising edge before it.
    """
    period = 1 / frequency
    cycles = DLINE_FLUSH + DLINE_OFFSETS.size * DLINE_PULSE + 3
    name = "fit_dline"
    deck = DLINE.substitute(
        period=f"{period:.6e}",
        step=f"{period / 50:.4e}",
        stop=f"{cycles * period:.6e}",
        power_from=f"{DLINE_FLUSH * period:.6e}",
        fbdiv_pwl=dline_pwl(period, vdd),
        tapen=f"{vdd:g}",
        name=name,
        **{f"unit{bit}": f"{vdd * (DLINE_UNIT >> bit & 1):g}" for bit in range(3)},
    )
    ngspice.run(deck, folder, name)
    names = ["v(vco)", "v(fbdiv)", "v(tap0)", "v(tap1)", "v(tap2)"]
    wave = load_wrdata(pathlib.Path(folder) / f"{name}.txt", names)
    if wave["time"][-1] < cycles * period * 0.999:
        raise MeasureError(f"the delay-line run stops at {wave['time'][-1]:.4g} s")
    return dline_figures(wave, vdd, period, DLINE_OFFSETS.size, (DLINE_FLUSH + 2) * period)


def dline_figures(wave, vdd, period, pulses, start):
    """Setup and clock-to-tap delays from the delay-line run's waveforms, keyed as wrdata names them.

    Each fbdiv rise is paired with the nearest falling edge of the vco pin and counts as
    taken when tap0 rises after that edge rather than the next. Taps are timed from start on.
    """
    time = wave["time"]
    level = vdd / 2
    vco_rises, vco_falls = tap_edges(time, wave["v(vco)"], level, 0.0)
    fbdiv = crossings(time, wave["v(fbdiv)"], level, "rise")
    tap0 = crossings(time, wave["v(tap0)"], level, "rise")
    if fbdiv.size != pulses:
        raise MeasureError(f"fbdiv rises {fbdiv.size} times, not {pulses}")

    margins, taken = [], []
    for rise in fbdiv:
        nearest = int(np.argmin(np.abs(vco_falls - rise)))
        following = np.searchsorted(tap0, rise)
        if following >= tap0.size:
            raise MeasureError(f"tap0 never follows fbdiv's rise at {rise * 1e9:.3f} ns")
        output = tap0[following]
        capture = int(np.searchsorted(vco_falls, output)) - 1
        if capture not in (nearest, nearest + 1):
            raise MeasureError(f"tap0 takes fbdiv's rise at {rise * 1e9:.3f} ns on neither the nearest clock edge "
                               "nor the next")
        margins.append(vco_falls[nearest] - rise)
        taken.append(capture == nearest)
    setup, resolution = setup_boundary(margins, taken)

    # Clock to tap from the chained taps only: tap0 takes fbdiv as it comes, and a capture
    # near its setup boundary leaves tap0 late by up to a few hundred ps.
    highs = [tap_edges(time, wave[f"v(tap{tap})"], level, start) for tap in (1, 2)]
    rise_delays = np.concatenate([clock_to_edge(vco_falls, rises) for rises, _ in highs])
    fall_delays = np.concatenate([clock_to_edge(vco_falls, falls) for _, falls in highs])
    for what, delays in (("rising", rise_delays), ("falling", fall_delays)):
        if np.ptp(delays) > 20e-12 or not 0 < delays.mean() < period / 2:
            raise MeasureError(f"{what} taps follow the clock by {delays.min() * 1e12:.1f} to "
                               f"{delays.max() * 1e12:.1f} ps")
    half = clock_to_edge(vco_rises, vco_falls[vco_falls > vco_rises[0]])
    return {"setup": setup - float(half.mean()), "resolution": resolution,
            "rise": float(rise_delays.mean() + half.mean()), "fall": float(fall_delays.mean() + half.mean()),
            "half": float(half.mean()), "skew": float(max(np.ptp(rise_delays), np.ptp(fall_delays)))}


# reference corrector

REFDCC_DUTIES = (40, 45, 50, 55, 60)
REFDCC_SETTLE = 55
REFDCC_STEP = 8
# The corrected duty follows an input step within a period, but moves by up to 0.3 points
# from period to period at ss above 50 % in, so six periods are averaged.
REFDCC_READ = 6
REFDCC_SPREAD = 5e-3


def refdcc_run(folder, vdd):
    """refdcc's rise delay and corrected duty at every input duty of the table, in one run.

    The run settles at 50 % from settle.py's start and then steps through the other
    duties. Each duty is read over the last periods of its segment.
    """
    segments = [(50, REFDCC_SETTLE)] + [(duty, REFDCC_STEP) for duty in REFDCC_DUTIES if duty != 50]
    name = "fit_refdcc"
    deck, boundaries = refdcc_bench.write_deck(folder, segments, vdd, name, f"{name}_")
    guess = {"vctl": vdd - refdcc_settle.GUESS_BELOW_VDD, "avg": vdd / 2}
    conditions = " ".join(f"v(xdut.{node})={value:.6g}" for node, value in guess.items())
    deck = deck.replace(".end\n", f".ic {conditions}\n.end\n")
    ngspice.run(deck, folder, name)
    wave = load_wrdata(pathlib.Path(folder) / f"{name}.txt", ["v(refin)", "v(ref)"])
    if wave["time"][-1] < boundaries[-1] * 0.999:
        raise MeasureError(f"the corrector run stops at {wave['time'][-1]:.4g} s")
    return refdcc_figures(wave["time"], wave["v(refin)"], wave["v(ref)"], vdd, segments, boundaries,
                          refdcc_bench.PERIOD)


def refdcc_figures(time, refin, ref, vdd, segments, boundaries, period):
    """Rise delay at 50 % in and the corrected duty of every segment, read over its last periods.

    segments holds (input duty %, periods), boundaries the start of each and the end of the last.
    """
    if len(boundaries) != len(segments) + 1 or sorted(duty for duty, _ in segments) != sorted(REFDCC_DUTIES):
        raise MeasureError(f"segments {segments} do not give every duty of the table once")
    level = vdd / 2
    duties, delays = {}, None
    for (duty, periods), end in zip(segments, boundaries[1:]):
        window = end - REFDCC_READ * period - period / 4
        _, measured = period_duties(time, ref, level, window, end, period)
        if measured.size < REFDCC_READ - 1 or np.ptp(measured) > REFDCC_SPREAD:
            raise MeasureError(f"refdcc at {duty} % in: duties {measured} over the read window")
        duties[duty] = float(measured.mean())
        if duty == 50:
            delays = edge_delays(crossings(time, refin, level, "rise"),
                                 crossings(time, ref, level, "rise"), window, end)
    if np.ptp(delays) > 5e-12:
        raise MeasureError(f"refdcc's delay spreads by {np.ptp(delays) * 1e12:.1f} ps")
    return {"delay": float(delays.mean()), "duty_in": [duty / 100 for duty in REFDCC_DUTIES],
            "duty_out": [duties[duty] for duty in REFDCC_DUTIES]}


# parts, each timed in its own worker process

def _cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _timed(function, *arguments):
    before = _cpu()
    result = function(*arguments)
    return result, _cpu() - before


def _sweep(folder, vmid, vdd):
    bands = ring_deck.sweep_level(folder, "fit_sweep", vmid, vdd)
    return {r: [bands[r, c] for c in range(CODES)] for r in range(RANGES)}


def _gains(folder, levels, vdd):
    voltages = (levels["vlo"], levels["vmid"], levels["vhi"])
    runs = [(r, c, v, f"fit_gain_{r}_{c}_{index}")
            for r in range(RANGES) for c in GAIN_CAPS for index, v in enumerate(voltages)]
    frequencies = ring_deck.run_bands(folder, "fit_gain", runs, vdd)
    terms = {}
    for position, (r, c) in enumerate((r, c) for r in range(RANGES) for c in GAIN_CAPS):
        points = list(zip(voltages, frequencies[3 * position:3 * position + 3]))
        terms[r, c] = gain_terms(points, levels["vmid"])
    return terms


def _detector(folder, code, vdd, stimulus):
    before = _cpu()
    if code is None:
        code = find_trim(folder)
    searched = _cpu() - before
    return {**detector_run(folder, code, vdd, stimulus), "trim_code": code, "trim_seconds": searched}


def _droop(folder, vdd, level):
    return droop_bench.droop(level, folder, vdd)


def _probe(folder, vmid, vdd):
    return ring_deck.sweep_probe(folder, "fit_probe", vmid, vdd)


def run_parts(parts):
    """Run {name: (function, arguments)} two at a time; returns results and CPU seconds by name."""
    results, seconds = {}, {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(_timed, function, *arguments) for name, (function, arguments) in parts.items()}
        for name, job in jobs.items():
            results[name], seconds[name] = job.result()
    return results, seconds


# the fits

CORNER_COMMENTS = {"corner": "signoff's corner of this run", "vdd": "supply of this corner",
                   "temp_c": "temperature of this corner", "fref_hz": "reference frequency of the design"}


def _common():
    corner = ngspice.corner()
    return corner, {"corner": corner["name"], "vdd": corner["vdd"], "temp_c": corner["temp"], "fref_hz": FREF}


def _detector_keys(keys, comments, folder, found, vdd, stimulus, name):
    values = netlist_values(folder, found["vmid"], vdd)
    c0_share = values["c0"] / (values["c0"] + values["c1"])
    twin, figures = fit_detector(found, vdd, found["vmid"], c0_share, found["nonov"], stimulus)
    code = found["trim_code"]
    law = trim_law(values["resistance"], code, values["switch"])
    misses = ", ".join(f"{figure} {100 * (figures[figure] / found[figure] - 1):+.3f} %" for figure in TARGETS)
    timing = found["nonov"]
    keys.update({
        "xor_delay_s": twin.xor_delay, "weights": list(KAISER_WEIGHTS), "drive_v": twin.vdd, "tau_s": twin.tau,
        "c0_share": c0_share, "share_z": twin.share_z,
        "nonov_delay_s": timing["delay"], "nonov_gap_s": timing["gap"],
        "kpd_v_per_s": found["kpd_v_per_s"], "centre_v": found["centre_v"], "pole_z": found["pole_z"],
        "trim_code": code, "trim_law": list(law), "rccal_threshold": rccal_threshold(law, code),
    })
    twin_run = f"detector twin fitted to {name} ({misses} against it)"
    comments.update({
        "xor_delay_s": twin_run, "tau_s": twin_run, "share_z": twin_run,
        "weights": "design Kaiser weights of the combiner",
        "drive_v": (f"{twin_run}, the swing that best follows the first {LARGE_PERIODS} periods after a step to "
                    f"{(pole_bench.STEP + LARGE_STEP) * 1e9:.1f} ns past quadrature (vctrl "
                    + " ".join(f"{1e3 * value:+.0f}" for value in found["large"]) + " mV, twin "
                    + " ".join(f"{1e3 * value:+.0f}" for value in figures["large"]) + " mV)"),
        "c0_share": (f"MIM capacitors and wire estimates of the netlist on sum and v1 at this corner "
                     f"(C0 {values['c0'] * 1e12:.4f} pF, C1 {values['c1'] * 1e12:.4f} pF)"),
        "nonov_delay_s": f"ref fall to ph1 fall in {name}",
        "nonov_gap_s": (f"ph1 rise less ref rise and the delay in {name} (non-overlaps ph1 to ph2 "
                        f"{timing['ph1_to_ph2'] * 1e12:.1f} ps, ph2 to ph1 {timing['ph2_to_ph1'] * 1e12:.1f} ps)"),
        "kpd_v_per_s": f"{name}, as the mssf_pole bench reads it",
        "centre_v": f"{name}, as the mssf_pole bench reads it",
        "pole_z": f"{name}, as the mssf_pole bench reads it",
        "trim_law": (f"R_eq at each code over R_eq at {code}, from DC runs of the combiner with its XORs high and "
                     f"low and sum at vmid ({values['resistance'][code]:.1f} ohm at {code}) plus S1 "
                     f"({values['switch']:.1f} ohm)"),
        "rccal_threshold": f"halfway between trim_law at code {code}, which reads fast, and {code + 1}",
    })
    return twin, figures


def port_poles(port):
    """The tuning port's response, as tuning_port read it, fitted with a delay and two poles.

    The fast part can be no slower than the one pole that the ring bench
    fits, nor its delay longer than that pole's delay and time constant.
    """
    return fit_two_poles(*port["response"], port["delay_s"] + port["tau_s"], max(2 * port["tau_s"], 0.5e-9))


def _tuning_keys(keys, comments, folder, range_code, cap_code, vctrl, vdd):
    port = tuning_port(folder, range_code, cap_code, vctrl, vdd)
    poles = port_poles(port)
    # the grids are coarser than the ring bench's refined one-pole fit
    if poles["misfit"] > port["misfit"] + PORT_GRID_MISFIT:
        raise MeasureError(f"two poles fit the port worse than one ({poles['misfit']:.3f} against {port['misfit']:.3f})")
    port["poles"] = poles
    keys["tune_delay_s"] = poles["delay_s"]
    keys["tune_pole_hz"] = 1 / (2 * math.pi * poles["tau_s"])
    keys["tune_slow_pole_hz"] = 1 / (2 * math.pi * poles["slow_tau_s"])
    keys["tune_slow_share"] = poles["slow_share"]
    keys["tune_curve_v"], keys["tune_curve_rel"] = port["curve_v"], port["curve_rel"]
    comments["tune_delay_s"] = comments["tune_pole_hz"] = comments["tune_slow_pole_hz"] = comments[
        "tune_slow_share"] = (
        f"ring's frequency after up and down vctrl steps at range {range_code}, cap {cap_code}, {vctrl:.4f} V "
        f"({port['frequency_hz'] / 1e9:.4f} GHz), fitted as a delay and two poles ({100 * poles['misfit']:.1f} % "
        f"rms misfit, against {100 * port['misfit']:.1f} % for {port['delay_s'] * 1e9:.3f} ns and one pole at "
        f"{port['pole_hz'] / 1e6:.1f} MHz; K_VCO/f {100 * port['kvco_rel_per_v']:.2f} %/V)")
    comments["tune_curve_v"] = comments["tune_curve_rel"] = (
        f"band runs at range {range_code}, cap {cap_code}, frequency over that at {vctrl:.4f} V")
    return port


def _block_keys(keys, comments, results, frequency):
    mmd, dline, refdcc = results["mmd"], results["dline"], results["refdcc"]
    ghz = frequency / 1e9
    keys.update({
        "mmd_delay_s": mmd["delay"], "mmd_load_edge": mmd["load_edge"],
        "dline_setup_s": dline["setup"], "dline_rise_s": dline["rise"], "dline_fall_s": dline["fall"],
        "refdcc_delay_s": refdcc["delay"], "refdcc_duty_in": refdcc["duty_in"],
        "refdcc_duty_out": refdcc["duty_out"],
    })
    half = f"{dline['half'] * 1e12:.1f} ps"
    comments.update({
        "mmd_delay_s": f"divider at {ghz:.4g} GHz, vco pin rise to fbdiv rise",
        "mmd_load_edge": (f"divider at {ghz:.4g} GHz with a new word every oscillator period: the word on mod at "
                          f"oscillator edge {mmd['load_edge']} sets the cycle that the next fbdiv rise starts "
                          f"(edge 0 launches that rise, -1 is the edge before it)"),
        "dline_setup_s": (f"delay line at {ghz:.4g} GHz, fbdiv swept in 40 ps steps; the line clocks on the vco "
                          f"pin's fall, taken here as the rise before it plus {half}"),
        "dline_rise_s": f"delay line at {ghz:.4g} GHz, mean of taps 1 and 2 (vco fall plus {half})",
        "dline_fall_s": f"delay line at {ghz:.4g} GHz, mean of taps 1 and 2 (vco fall plus {half})",
        "refdcc_delay_s": "refdcc run settled at 50 % in, refin rise to ref rise",
        "refdcc_duty_in": "refdcc run stepped through the input duties after settling",
        "refdcc_duty_out": "refdcc run stepped through the input duties after settling",
    })


def fit_model(folder):
    """Every fit key except the noise keys, at the run's corner.

    header.spice and cells.spice must be staged in folder. Returns the keys, their
    comments, and a report of CPU seconds and side figures.
    """
    folder = pathlib.Path(folder)
    corner, keys = _common()
    vdd = corner["vdd"]
    started = _cpu()
    levels = ring_deck.bias_levels(folder, vdd)
    if not levels["vlo"] < levels["vmid"] < levels["vhi"]:
        raise MeasureError(f"bias window out of order: {levels}")

    parts = {
        "sweep": (_sweep, (folder, levels["vmid"], vdd)),
        "detector": (_detector, (folder, None, vdd, BENCH_STIMULUS)),
        "refdcc": (refdcc_run, (folder, vdd)),
        "droop_high": (_droop, (folder, vdd, "high")),
        "droop_low": (_droop, (folder, vdd, "low")),
        "gains": (_gains, (folder, levels, vdd)),
        "mmd": (mmd_run, (folder, vdd, BLOCK_FREQUENCY)),
        "dline": (dline_run, (folder, vdd, BLOCK_FREQUENCY)),
    }
    results, seconds = run_parts(parts)

    comments = dict(CORNER_COMMENTS)
    keys.update(levels)
    for name in ("vmid", "vlo", "vhi"):
        comments[name] = "bias block's operating point with the ring as its load (bias_op)"
    for r in range(RANGES):
        keys[f"band_hz.{r}"] = results["sweep"][r]
        comments[f"band_hz.{r}"] = f"stepped ring sweep at vmid, range {r}, cap codes 0 to 255"
    spread = {}
    for r in range(RANGES):
        terms = np.array([results["gains"][r, c] for c in GAIN_CAPS])
        keys[f"kvco_rel.{r}"], keys[f"kvco_curv.{r}"] = (float(value) for value in terms.mean(axis=0))
        spread[r] = np.ptp(terms, axis=0)
        text = (f"band runs at vlo, vmid and vhi, range {r}, cap {', '.join(map(str, GAIN_CAPS))}, averaged "
                f"(spread {spread[r][0]:.4f}/V and {spread[r][1]:.3f}/V^2)")
        comments[f"kvco_rel.{r}"] = comments[f"kvco_curv.{r}"] = text

    sweep = results["sweep"]
    near = min(((r, c) for r in range(RANGES) for c in range(CODES)),
               key=lambda band: abs(sweep[band[0]][band[1]] - BLOCK_FREQUENCY))
    port = _tuning_keys(keys, comments, folder, *near, levels["vmid"], vdd)

    found = results["detector"]
    name = f"pole run at trim code {found['trim_code']} (mssf_pole stimulus, schematic)"
    twin, figures = _detector_keys(keys, comments, folder, found, vdd, BENCH_STIMULUS, name)
    comments["trim_code"] = "successive approximation on the rccal replica, as the sequencer runs it"
    _block_keys(keys, comments, results, BLOCK_FREQUENCY)

    rates = {level: results[f"droop_{level}"] for level in ("high", "low")}
    worst = max(rates, key=lambda level: abs(rates[level]))
    keys["droop_v_per_s"] = rates[worst] * 1e-3 / 1e-6
    comments["droop_v_per_s"] = (f"mssf_droop with ref stopped {worst}, the faster of "
                                 f"{rates['high']:+.3g} (high) and {rates['low']:+.3g} (low) mV/us")
    report = {"cpu_seconds": {**seconds, "total": _cpu() - started}, "trim_seconds": found["trim_seconds"],
              "twin": figures, "spread": spread, "dline": results["dline"], "mmd": results["mmd"], "tuning": port}
    return keys, comments, report


def fit_for_preset(folder, trim_code, preset, levels):
    """The fit for a lock bench that already holds the trim code, the preset and the bias levels.

    preset holds range, cap, f_at_vctrl_hz and window, the three (vctrl, frequency)
    points of the preset band at vlo, vmid and vhi, and may hold vctrl, where the
    tuning port is measured (vmid without it); levels holds vmid, vlo and vhi.
    The band tables come from the probe codes with the preset band measured; only the
    preset's range gets k1 and k2, and the droop is left out, since a lock run uses
    neither. The detector is fitted to the short pole stimulus.
    """
    folder = pathlib.Path(folder)
    corner, keys = _common()
    vdd = corner["vdd"]
    started = _cpu()
    try:
        range_code, cap_code, window = preset["range"], preset["cap"], preset["window"]
        frequency = float(preset["f_at_vctrl_hz"])
        vmid = levels["vmid"]
        vctrl = float(preset.get("vctrl", vmid))
        points = sorted((float(v), float(f)) for v, f in window)
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"the preset {preset!r} or levels {levels!r} lack a field") from error
    if len(points) != 3 or abs(points[1][0] - vmid) > 1e-6:
        raise MeasureError(f"the preset window {points} is not at vlo, vmid and vhi")

    parts = {
        "detector": (_detector, (folder, trim_code, vdd, SHORT_STIMULUS)),
        "refdcc": (refdcc_run, (folder, vdd)),
        "probe": (_probe, (folder, vmid, vdd)),
        "mmd": (mmd_run, (folder, vdd, frequency)),
        "dline": (dline_run, (folder, vdd, frequency)),
    }
    results, seconds = run_parts(parts)

    comments = dict(CORNER_COMMENTS)
    keys.update({name: float(levels[name]) for name in ("vmid", "vlo", "vhi")})
    for name in ("vmid", "vlo", "vhi"):
        comments[name] = "bias levels from the caller's bias_op run"
    tables = band_table(results["probe"], range_code, cap_code, points[1][1])
    for r in range(RANGES):
        keys[f"band_hz.{r}"] = tables[r]
        comments[f"band_hz.{r}"] = (f"ring probe at vmid, range {r}, interpolated by period over cap "
                                    f"{', '.join(map(str, ring_deck.SWEEP_PROBE_CODES))}"
                                    + (f"; cap {cap_code} from the preset's band run" if r == range_code else ""))
    k1, k2 = gain_terms(points, vmid)
    keys[f"kvco_rel.{range_code}"], keys[f"kvco_curv.{range_code}"] = k1, k2
    text = f"preset band runs at vlo, vmid and vhi, range {range_code}, cap {cap_code}"
    comments[f"kvco_rel.{range_code}"] = comments[f"kvco_curv.{range_code}"] = text
    for r in set(range(RANGES)) - {range_code}:
        for name in (f"kvco_rel.{r}", f"kvco_curv.{r}"):
            comments[name] = f"{name} is left out: the lock run stays in range {range_code}"

    port = _tuning_keys(keys, comments, folder, range_code, cap_code, vctrl, vdd)

    found = results["detector"]
    name = f"short pole run at trim code {trim_code} (mssf_pole deck, {SHORT_STIMULUS.periods} periods)"
    twin, figures = _detector_keys(keys, comments, folder, found, vdd, SHORT_STIMULUS, name)
    comments["trim_code"] = "trim code the lock bench found on the rccal replica"
    _block_keys(keys, comments, results, frequency)
    comments["droop_v_per_s"] = "droop_v_per_s is left out: the lock run never sets hold"
    report = {"cpu_seconds": {**seconds, "total": _cpu() - started},
              "twin": figures, "dline": results["dline"], "mmd": results["mmd"], "tuning": port}
    return keys, comments, report
