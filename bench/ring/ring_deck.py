"""Band runs of the ring, shared by the tuning bench and the preset finder."""

import pathlib

import numpy as np

from measure import ngspice
from measure.ring import frequency_from_edges, stepped_frequencies
from measure.waveform import MeasureError, load_wrdata

HERE = pathlib.Path(__file__).resolve().parent

# The stage sinks' gate node moves by about 1.4 % of frequency over the
# first 15 or so cycles after the start, so the preset finder's band runs
# skip those edges. At 1 GHz in range 3 0.07 % is left after 16 edges, but
# in range 0 the frequency moves by another 0.2 % up to edge 48.
SETTLE_EDGES = 16
PERIODS = 6
POINTS_PER_CYCLE = 50
PROBE_STEP_S = 40e-12
PROBE_STOP_S = 20e-9
NEAR_CODES = 4

# stepped sweep
SWEEP_LEAD_EDGES = 48
SWEEP_SKIP = 1
SWEEP_OPEN_SKIP = 4
SWEEP_OPEN_BIT = 2
SWEEP_PERIODS = 2
SWEEP_SLACK = 0.95
SWEEP_PROBE_STOP_S = 24e-9
SWEEP_PROBE_CODES = (0, 64, 128, 192, 255)
CHUNK_SPREAD = 1.4
CHUNK_CODES = 128
CODE_EDGE_S = 100e-12


def code_levels(range_code, cap_code, vdd):
    """Source levels for one band code."""
    if not (0 <= range_code <= 3 and 0 <= cap_code <= 255):
        raise ValueError(f"no band range={range_code} cap={cap_code}")
    levels = {f"vrange{bit}": vdd * (range_code >> bit & 1) for bit in (1, 0)}
    levels.update({f"vcap{bit}": vdd * (cap_code >> bit & 1) for bit in range(8)})
    return levels


def _transient(vdd, extra_steps=()):
    # The period measured here only sizes the next run, 5 % long so that a
    # slower neighbour still shows all its edges. The figures come from the
    # written waveform.
    half = vdd / 2
    lines = [
        f"let tstep = 1/({POINTS_PER_CYCLE}*$guess)",
        f"let tstop = {SETTLE_EDGES + PERIODS + 1.5}/$guess",
        'set tstep = "$&tstep"',
        'set tstop = "$&tstop"',
        "tran $tstep $tstop 0 $tstep",
        f"meas tran period trig v(vco) val={half:.4f} rise=3 targ v(vco) val={half:.4f} rise=4",
        "let guess = 0.95/period",
        'set guess = "$&guess"',
    ]
    return lines + list(extra_steps) + ["destroy all"]


def steps(runs, vdd):
    """Control lines for runs, a list of (range, cap, vctrl, stem).

    Each run reuses the previous run's frequency to size its time step, so
    the first run, and any run after a range change or a jump of more than
    a few cap codes, is preceded by a coarse probe. Waveforms go to stem.txt.
    """
    lines = []
    state = {}
    last_band = None
    for range_code, cap_code, vctrl, stem in runs:
        wanted = code_levels(range_code, cap_code, vdd)
        wanted["vctrl"] = vctrl
        for source, level in wanted.items():
            if state.get(source) != level:
                lines.append(f"alter {source} dc={level:.6g}")
                state[source] = level
        if (last_band is None or range_code != last_band[0]
                or abs(cap_code - last_band[1]) > NEAR_CODES):
            lines += [
                f"tran {PROBE_STEP_S:g} {PROBE_STOP_S:g} 0 {PROBE_STEP_S:g}",
                f"meas tran period trig v(vco) val={vdd / 2:.4f} rise=3 targ v(vco) val={vdd / 2:.4f} rise=4",
                "let guess = 0.95/period",
                'set guess = "$&guess"',
                "destroy all",
            ]
        lines += _transient(vdd, [f"wrdata {stem}.txt v(vco)"])
        last_band = (range_code, cap_code)
    return lines


def deck_text(control_lines, vctrl):
    template = (HERE / "band.sp").read_text()
    return (template.replace("@VCTRL@", f"{vctrl:.6g}")
            .replace("@STEPS@", "\n".join(control_lines)))


def band_frequency(folder, stem, vdd):
    """Frequency of one band run from its written waveform."""
    data = load_wrdata(folder / f"{stem}.txt", ["v(vco)"])
    time = data[next(iter(data))]
    return frequency_from_edges(time, data["v(vco)"], vdd / 2,
                                skip=SETTLE_EDGES, least_periods=PERIODS)


def run_bands(folder, name, runs, vdd):
    """Run the given bands in one ngspice process and return their frequencies."""
    if not runs:
        raise ValueError("no runs")
    ngspice.run(deck_text(steps(runs, vdd), runs[0][2]), folder, name)
    frequencies = []
    for *_, stem in runs:
        try:
            frequencies.append(band_frequency(folder, stem, vdd))
        except MeasureError as error:
            raise MeasureError(f"{name}, {stem}: {error}") from error
    return frequencies


def bias_levels(folder, vdd):
    """vmid, vlo and vhi of the bias block with the ring as its load."""
    log = ngspice.run((HERE / "bias_op.sp").read_text(), folder, "bias_op")
    return {name: ngspice.measured(log, f"v({name})") for name in ("vmid", "vlo", "vhi")}


# The sweep steps the cap code with the ring running, so only the first code
# of a chunk pays for the settling after the operating point. That code skips
# 48 edges, since in range 0 the frequency still moves by 0.2 % between edges
# 16 and 48. A chunk ends where the estimated frequency has fallen by
# CHUNK_SPREAD, because its time step is set for its fastest code.

def sweep_probe(folder, name, vctrl, vdd, ranges=range(4)):
    """Rough frequency of the probe codes of ranges at one control level."""
    lines = []
    stems = {}
    for range_code in ranges:
        for cap_code in SWEEP_PROBE_CODES:
            stem = f"{name}_{range_code}_{cap_code}"
            for source, level in code_levels(range_code, cap_code, vdd).items():
                lines.append(f"alter {source} dc={level:.6g}")
            lines += [
                f"tran {PROBE_STEP_S:g} {SWEEP_PROBE_STOP_S:g} 0 {PROBE_STEP_S:g}",
                f"wrdata {stem}.txt v(vco)",
                "destroy all",
            ]
            stems[range_code, cap_code] = stem
    ngspice.run(deck_text(lines, vctrl), folder, name)
    probed = {}
    for (range_code, cap_code), stem in stems.items():
        data = load_wrdata(folder / f"{stem}.txt", ["v(vco)"])
        time = data[next(iter(data))]
        try:
            frequency = frequency_from_edges(time, data["v(vco)"], vdd / 2, skip=2, least_periods=2)
        except MeasureError as error:
            raise MeasureError(f"{name}, {stem}: {error}") from error
        probed.setdefault(range_code, {})[cap_code] = frequency
    return probed


def estimates(probed):
    """Frequency of every cap code, interpolated over the probe codes by period."""
    codes = sorted(probed)
    if codes[0] != 0 or codes[-1] != 255:
        raise MeasureError(f"probe codes {codes} do not span 0 to 255")
    periods = [1 / probed[code] for code in codes]
    if any(later <= earlier for earlier, later in zip(periods, periods[1:])):
        raise MeasureError(f"the ring does not slow down with cap: {probed}")
    return list(1 / np.interp(np.arange(256), codes, periods))


def chunks(guesses, codes=range(256)):
    """Runs of neighbouring codes whose estimated frequency stays within CHUNK_SPREAD."""
    codes = list(codes)
    runs = [[codes[0]]]
    for code in codes[1:]:
        first = runs[-1][0]
        if len(runs[-1]) >= CHUNK_CODES or guesses[first] / guesses[code] > CHUNK_SPREAD:
            runs.append([])
        runs[-1].append(code)
    return runs


def code_pwl(bit, codes, starts, vdd):
    """PWL points of one cap bit over the steps of a chunk."""
    level = vdd * (codes[0] >> bit & 1)
    points = [(0.0, level)]
    for code, start in zip(codes[1:], starts[1:]):
        new = vdd * (code >> bit & 1)
        if new != level:
            points += [(start, level), (start + CODE_EDGE_S, new)]
            level = new
    points.append((starts[-1] + 1.0, level))
    return " ".join(f"{time:.9e} {value:.6g}" for time, value in points)


# A bit that opens leaves its lower plate to settle onto vhold through the
# hold (R x C about 1.5 ns), and a band read in the first edges after it
# reads up to 1 % low when the upper bits open. The error follows the
# opened capacitance: cap0 and cap1 alone leave under 0.02 % on average
# after one edge (ring bench at tt, extracted), so only codes that open cap2
# or above skip more edges.

def step_skips(codes):
    """Edges skipped after each step of a chunk, the first being its lead-in."""
    skips = [SWEEP_LEAD_EDGES]
    for earlier, later in zip(codes, codes[1:]):
        opened = earlier & ~later
        skips.append(SWEEP_OPEN_SKIP if opened >> SWEEP_OPEN_BIT else SWEEP_SKIP)
    return skips


def chunk_steps(range_code, codes, guesses, vdd, stem):
    """Control lines of one chunk, with its step times and its end."""
    slots = []
    for code, skip in zip(codes, step_skips(codes)):
        edges = skip + SWEEP_PERIODS + 1
        slots.append(edges / (SWEEP_SLACK * guesses[code]))
    starts = np.concatenate(([0.0], np.cumsum(slots)[:-1]))
    stop = float(f"{starts[-1] + slots[-1]:.6e}")
    step = 1 / (POINTS_PER_CYCLE * guesses[codes[0]])

    lines = [f"alter {source} dc={level:.6g}"
             for source, level in code_levels(range_code, 0, vdd).items() if source.startswith("vrange")]
    lines += [f"alter @vcap{bit}[pwl] = [ {code_pwl(bit, codes, starts, vdd)} ]" for bit in range(8)]
    lines += [
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        f"wrdata {stem}.txt v(vco)",
        "destroy all",
    ]
    return lines, list(starts), stop


def sweep_level(folder, name, vctrl, vdd, ranges=range(4), cap_codes=range(256), probed=None):
    """Frequency of the given codes of ranges at one control level, as a dict keyed by (range, cap).

    cap_codes is one list for every range or a dict of lists by range, and
    probed the probes of this level when the caller has them already.
    """
    if probed is None:
        probed = sweep_probe(folder, f"{name}_probe", vctrl, vdd, ranges)
    lines = []
    plans = []
    for range_code in ranges:
        guesses = estimates(probed[range_code])
        codes_here = cap_codes[range_code] if isinstance(cap_codes, dict) else cap_codes
        for number, codes in enumerate(chunks(guesses, codes_here)):
            stem = f"{name}_{range_code}_{number}"
            chunk, starts, stop = chunk_steps(range_code, codes, guesses, vdd, stem)
            lines += chunk
            plans.append((range_code, codes, starts, stop, stem))
    ngspice.run(sweep_deck_text(lines, vctrl), folder, name)

    frequencies = {}
    for range_code, codes, starts, stop, stem in plans:
        data = load_wrdata(folder / f"{stem}.txt", ["v(vco)"])
        time = data[next(iter(data))]
        skips = step_skips(codes)
        try:
            measured = stepped_frequencies(time, data["v(vco)"], vdd / 2, starts, stop,
                                           skip=skips, least_periods=SWEEP_PERIODS)
        except MeasureError as error:
            raise MeasureError(f"{name}, {stem}: {error}") from error
        frequencies.update({(range_code, code): value for code, value in zip(codes, measured)})
    return frequencies


def sweep_deck_text(control_lines, vctrl):
    template = (HERE / "sweep.sp").read_text()
    return (template.replace("@VCTRL@", f"{vctrl:.6g}")
            .replace("@STEPS@", "\n".join(control_lines)))
