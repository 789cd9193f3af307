"""Trim search of the combiner's time constant against the rccal replica."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from measure import ngspice, rccal

FREF = 100e6
PERIOD = 1 / FREF
EDGE = 100e-12
START = 1e-9

# two settling periods, then the decision of the third, read just before the next ref edge
DECISION_PERIOD = 2
READ = START + (DECISION_PERIOD + 1) * PERIOD - 0.3e-9

# the code find_trim gives at tt, for benches that hold the trim fixed
TYPICAL_CODE = 50


def trim_sources(code):
    """Source lines holding trim5..trim0 at code, each through 1k."""
    lines = []
    for bit in reversed(range(rccal.BITS)):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit}src 0 {level}")
        lines.append(f"rtrim{bit} trim{bit}src trim{bit} 1k")
    return "\n".join(lines)


def decide(folder, code):
    """rcslow of the third period with trim at code, True when tau is too long."""
    template = (pathlib.Path(__file__).parent / "decide.sp").read_text()
    deck = template.format(
        vdd="{vdd}",
        start=f"{START:.6g}",
        edge=f"{EDGE:.6g}",
        half=f"{PERIOD / 2 - EDGE:.6g}",
        period=f"{PERIOD:.6g}",
        trim_sources=trim_sources(code),
        stop=f"{READ + 0.2e-9:.6g}",
        read=f"{READ:.6g}",
        window_start=f"{START + DECISION_PERIOD * PERIOD:.6g}",
        window_stop=f"{START + DECISION_PERIOD * PERIOD + PERIOD / 2 + 0.8e-9:.6g}",
    )
    log = ngspice.run(deck, folder, f"rccal_{code:02d}")
    vdd = ngspice.corner()["vdd"]
    return rccal.logic_level(ngspice.measured(log, "rcslow_v"), vdd)


def find_trim(folder):
    """The trim code at the run's corner, found as the sequencer finds it.

    Each decision is its own short run: the code is applied, two reference periods
    settle, and rcslow is read after the third. header.spice and cells.spice must
    already be in folder. Raises rccal.CalFail when the comparator does not read
    fast at code 0 and slow at code 63.
    """
    folder = pathlib.Path(folder)
    return rccal.successive_approximation(lambda code: decide(folder, code))

