"""Band runs of the ring, shared by the tuning bench and the preset finder."""

import pathlib

from measure import ngspice
from measure.ring import frequency_from_edges
from measure.waveform import MeasureError, load_wrdata

HERE = pathlib.Path(__file__).resolve().parent

# The stage sinks' gate node moves by about 1.4 % of frequency over the
# first 15 or so cycles after the start, so those edges are skipped
# (0.07 % is left after 16 edges).
SETTLE_EDGES = 16
PERIODS = 6
POINTS_PER_CYCLE = 50
PROBE_STEP_S = 40e-12
PROBE_STOP_S = 20e-9
NEAR_CODES = 4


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
