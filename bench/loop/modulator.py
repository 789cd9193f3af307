#!/usr/bin/env python3
"""The MASH 1-1 modulus word for the loop decks, from the RTL run in Icarus.

In the loop deck the modulator is clocked by the corrected reference alone,
whose edges follow refin by refdcc's delay, and nothing in the loop feeds back
into it. Its words and their times therefore follow from ref's edges and the
reset release. Icarus runs the product's mash11 on those edges ahead of the
deck, and the deck drives mod3 to mod0 from PWL sources with the change
times. The deck then runs in one thread and holds no XSPICE device (finding
B5 of the design review).
"""

import pathlib
import re
import shutil
import subprocess

import numpy as np

from measure.waveform import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "bench" / "loop" / "mash11_words.sv", ROOT / "rtl" / "mash11.sv"]
IMAGE = "mash11_words.vvp"
MOD_BITS = ["mod3", "mod2", "mod1", "mod0"]
PERIOD = 10e-9

# A word changes on ref's falling edge; the logic's clock-to-output and the
# mod drivers' edge, as the co-simulated modulator had them.
MOD_DELAY = 40e-12
MOD_EDGE = 50e-12
DRIVE_OHMS = 1000

LINE = re.compile(r"^mod (\d+) (\d+)$")
END = re.compile(r"^end (\d+)$")


def banner(n_int, frac, dither):
    """The line that the wrapper prints with its settings."""
    return f"mash11_words n_int={n_int} frac={frac} dither={int(bool(dither))}"


def picoseconds(seconds):
    return int(round(seconds * 1e12))


def check_settings(n_int, frac, first_rise, high, release, stop):
    if not 8 <= n_int <= 12:
        raise MeasureError(f"n_int {n_int} is outside 8 to 12")
    if not 0 <= frac <= 0xFFFF:
        raise MeasureError(f"frac {frac} does not fit 16 bits")
    if not 0 < first_rise <= PERIOD:
        raise MeasureError(f"ref's first rise {first_rise} s is not within the first period")
    if not 0 < high < PERIOD:
        raise MeasureError(f"ref's high time {high} s is not within a period")
    if release <= 0 or stop <= first_rise:
        raise MeasureError("the release and stop must come after t = 0 and the first rise")


def parse_words(text, n_int, frac, dither, stop):
    """(time in s, word) at every change of mod, from the wrapper's output.

    The output must hold the wrapper's banner with these settings, a first
    word at 1 ps, only change lines in rising time, and the end line at or
    after stop. Anything else raises.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != banner(n_int, frac, dither):
        raise MeasureError(f"the modulator's output does not start with '{banner(n_int, frac, dither)}'")
    changes = []
    end = None
    for line in lines[1:]:
        found = LINE.match(line)
        if found and end is None:
            changes.append((int(found.group(1)), int(found.group(2))))
            continue
        found = END.match(line)
        if found and end is None:
            end = int(found.group(1))
            continue
        raise MeasureError(f"unexpected line in the modulator's output: {line!r}")
    if end is None or end < picoseconds(stop):
        raise MeasureError("the modulator's run ended before the stop time")
    if not changes or changes[0][0] != 1:
        raise MeasureError("the modulator's output lacks the word at 1 ps")
    times = [time for time, _ in changes]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the modulator's changes are not in rising time")
    if any(not 0 <= word <= 15 for _, word in changes):
        raise MeasureError("a modulator word does not fit 4 bits")
    return np.array([(time * 1e-12, word) for time, word in changes])


def run_words(folder, n_int, frac, first_rise, high, release, stop, dither=False):
    """Run mash11 in Icarus on ref's edges and return its changes of mod."""
    check_settings(n_int, frac, first_rise, high, release, stop)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    folder = pathlib.Path(folder).resolve()
    image = folder / IMAGE
    image.unlink(missing_ok=True)
    parameters = {"N_INT": n_int, "FRAC": frac, "DITHER": int(bool(dither)),
                  "PERIOD": picoseconds(PERIOD), "FIRST_RISE": picoseconds(first_rise),
                  "HIGH": picoseconds(high), "RELEASE": picoseconds(release), "STOP": picoseconds(stop)}
    command = ["iverilog", "-g2012", "-s", "mash11_words", "-o", str(image)]
    for name, value in parameters.items():
        command += ["-P", f"mash11_words.{name}={value}"]
    result = subprocess.run(command + [str(source) for source in SOURCES], capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise MeasureError(f"vvp failed: {result.stderr.strip()}")
    output = "\n".join(line for line in result.stdout.splitlines()
                       if not line.startswith(("VCD info", "WARNING")) and " $finish " not in line)
    (folder / "mash11_words.txt").write_text(result.stdout)
    return parse_words(output, n_int, frac, dither, stop)


def words_before(changes, times):
    """The word on mod at each of times, from the change list (ignoring the drivers' delay)."""
    index = np.searchsorted(changes[:, 0], np.asarray(times, dtype=float), side="right") - 1
    if np.any(index < 0):
        raise MeasureError("a time lies before the modulator's first word")
    return changes[index, 1].astype(int)


def pwl_lines(changes, vdd, stop):
    """PWL sources behind their drivers' resistance for mod3 to mod0, up to stop.

    Changes at or after stop are left out, as the deck ends before them.
    """
    changes = changes[changes[:, 0] < stop]
    if changes.size == 0:
        raise MeasureError("the modulator has no word before the stop time")
    lines = []
    for position, bit in zip(range(3, -1, -1), MOD_BITS):
        levels = (changes[:, 1].astype(int) >> position) & 1
        points = [(0.0, levels[0])]
        for (time, _), before, after in zip(changes[1:], levels[:-1], levels[1:]):
            if after != before:
                points += [(time + MOD_DELAY, before), (time + MOD_DELAY + MOD_EDGE, after)]
        points.append((max(stop, points[-1][0] + 1e-12), levels[-1]))
        text = " ".join(f"{time:.12g} {level * vdd:.4g}" for time, level in points)
        lines.append(f"v{bit} {bit}_src 0 pwl({text})")
        lines.append(f"r{bit} {bit}_src {bit} {DRIVE_OHMS}")
    return lines


def mash_lines(folder, n_int, frac, first_rise, high, release, stop, vdd, dither=False):
    """Deck lines that drive mod3 to mod0 with the modulator's words."""
    changes = run_words(folder, n_int, frac, first_rise, high, release, stop, dither)
    header = (f"* MASH 1-1 words from the RTL in Icarus: n_int {n_int}, frac {frac:#06x}, dither {int(bool(dither))},"
              f" ref first rising at {first_rise * 1e9:.4f} ns, high {high * 1e9:.4f} ns, release {release * 1e9:.4g} ns")
    return [header] + pwl_lines(changes, vdd, stop)
