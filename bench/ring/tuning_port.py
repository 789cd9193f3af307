"""Tuning port of the ring: its frequency's response to a small vctrl step at one band."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import ring_deck  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.tuning_port import fit_delay_pole, read_edges, relative_curve, step_deviation  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

STEP_V = 0.02
EDGE_S = 20e-12
# The stage sinks' gate settles over the first 48 edges in range 0.
SETTLE_S = 60e-9
AFTER_S = 50e-9
TIME_STEP_S = 10e-12

# A phase step swings vctrl over most of this span, so the static curve is
# taken over it.
CURVE_V = tuple(round(0.1 * point, 3) for point in range(1, 13))

# The loop drives vctrl from C2, so the band deck's 1 kohm feed is cut to
# 1 ohm here, where it would add about 0.1 ns of its own lag.
FEED = "rctrl ctrlsource vctrl 1k"
STIFF_FEED = "rctrl ctrlsource vctrl 1"


def _pwl(vctrl, step_v):
    stop = SETTLE_S + AFTER_S
    return f"0 {vctrl:.6g} {SETTLE_S:.6e} {vctrl:.6g} {SETTLE_S + EDGE_S:.6e} {vctrl + step_v:.6g} {stop:.6e} {vctrl + step_v:.6g}"


def deck(range_code, cap_code, vctrl, vdd, step_v=STEP_V):
    template = (ring_deck.HERE / "band.sp").read_text()
    if FEED not in template:
        raise MeasureError("band.sp has no 1 kohm vctrl feed to stiffen")
    stop = SETTLE_S + AFTER_S
    lines = [f"alter {source} dc={level:.6g}"
             for source, level in ring_deck.code_levels(range_code, cap_code, vdd).items()]
    for name, sign in (("tune_up", 1), ("tune_down", -1)):
        lines += [
            f"alter @vctrl[pwl] = [ {_pwl(vctrl, sign * step_v)} ]",
            f"tran {TIME_STEP_S:g} {stop:.6e} 0 {TIME_STEP_S:g}",
            f"wrdata {name}.txt v(vco)",
            "destroy all",
        ]
    text = template.replace(FEED, STIFF_FEED).replace("@VCTRL@", f"pwl({_pwl(vctrl, step_v)})")
    return text.replace("@STEPS@", "\n".join(lines))


def static_curve(folder, range_code, cap_code, vctrl, vdd):
    """The band's frequency at CURVE_V over its frequency at vctrl."""
    runs = [(range_code, cap_code, v, f"tune_curve_{index}") for index, v in enumerate((vctrl,) + CURVE_V)]
    frequencies = ring_deck.run_bands(folder, "tune_curve", runs, vdd)
    return relative_curve(CURVE_V, frequencies[1:], frequencies[0])


def tuning_port(folder, range_code, cap_code, vctrl, vdd, step_v=STEP_V):
    """Delay, pole and gain from vctrl to the ring's frequency at one band and control voltage.

    header.spice and cells.spice must be staged in folder. The ring runs an up
    and a down step of step_v from vctrl in one ngspice process, and the
    band's static curve over CURVE_V, relative to vctrl, in another.
    """
    folder = pathlib.Path(folder)
    curve = static_curve(folder, range_code, cap_code, vctrl, vdd)
    ngspice.run(deck(range_code, cap_code, vctrl, vdd, step_v), folder, "tuning_port")
    edges = {name: read_edges(folder / f"{name}.txt", vdd / 2) for name in ("tune_up", "tune_down")}
    step_time = SETTLE_S + EDGE_S / 2
    starts, stops, deviation = step_deviation(edges["tune_up"], edges["tune_down"], step_time)
    fit = fit_delay_pole(starts, stops, deviation, step_time)
    before = (starts < step_time) & (starts >= step_time - 20e-9)
    frequency = float(1 / (stops[before] - starts[before]).mean())
    return {**fit, "frequency_hz": frequency, "kvco_rel_per_v": fit["gain"] / frequency / step_v,
            "range": range_code, "cap": cap_code, "vctrl": vctrl, "curve_v": list(CURVE_V), "curve_rel": list(curve),
            "response": (starts, stops, deviation, step_time)}
