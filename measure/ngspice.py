"""Running a bench deck, under signoff or on its own."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

from measure.waveform import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent

ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"unable to open input file", re.IGNORECASE),
    re.compile(r"mismatched XSPICE/co-simulator", re.IGNORECASE),
)


def run_folder():
    """The bench's own folder: $SIGNOFF_DIR under signoff, else build/run/<pid>."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        path = pathlib.Path(folder)
    else:
        path = ROOT / "build" / "run" / str(os.getpid())
    path.mkdir(parents=True, exist_ok=True)
    return path


def corner():
    """Supply and temperature of the run, from signoff's environment."""
    return {
        "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
    }


def stage(folder):
    """Put header.spice and cells.spice beside the decks in folder."""
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = os.environ.get(variable)
        if not source or not pathlib.Path(source).is_file():
            raise MeasureError(f"{variable} is not set to a file; run the bench through signoff")
        target = folder / name
        if target.resolve() != pathlib.Path(source).resolve():
            shutil.copyfile(source, target)


def run(deck_text, folder, name, timeout_s=3600):
    """Write deck_text as folder/name.sp, run ngspice on it and return its log.

    A non-zero exit, an error line or a time-out raises MeasureError.
    """
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=timeout_s,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{name}: ngspice ran past {timeout_s} s") from error
    # Notes on stderr would land inside printed values if both shared one pipe.
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited {result.returncode}; see {log}")
    for pattern in ERROR_PATTERNS:
        match = pattern.search(text)
        if match:
            line = text[match.start():].splitlines()[0]
            raise MeasureError(f"{name}: ngspice reported '{line.strip()}'; see {log}")
    return text


TRANSIENT_OP = "Transient op started"


def check_operating_point(log, name):
    """Raise if ngspice fell back to a transient operating point, which ignores .ic."""
    if TRANSIENT_OP in log:
        raise MeasureError(f"{name}: the operating point was found only by a transient ramp, "
                           "which leaves the initial conditions out")


def measured(log, name):
    """The value of a .meas or print result 'name = value' in an ngspice log."""
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)(?=\s|$)", log, re.MULTILINE)
    if not matches:
        raise MeasureError(f"the log has no value for {name}")
    return float(matches[-1])


def bench_main(name, main, errors=(MeasureError,)):
    """Run a bench's main, turning a failed measurement into a message and exit status 1."""
    try:
        main()
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
