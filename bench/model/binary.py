"""The loop model's binary: build it once and run its cases."""

import math
import pathlib
import resource
import subprocess

from measure.waveform import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODEL = ROOT / "build" / "model" / "synth_model"
LOCK = ROOT / "build" / ".model.lock"
SEED = 1


def build_model():
    """make model under a lock, since several benches start at once."""
    LOCK.parent.mkdir(parents=True, exist_ok=True)
    built = subprocess.run(["flock", str(LOCK), "make", "-s", "-C", str(ROOT), "model"],
                           capture_output=True, text=True)
    if built.returncode != 0 or not MODEL.exists():
        raise MeasureError("the model did not build:\n" + built.stdout + built.stderr)


def parse_figures(text, label):
    """The name = value lines of a model run; comments and blank lines are skipped."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or not name or name in figures:
            raise MeasureError(f"model {label}: unparsed line {line!r}")
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"model {label}: unparsed line {line!r}") from error
        if not math.isfinite(figures[name]):
            raise MeasureError(f"model {label}: {name} is not finite")
    if not figures:
        raise MeasureError(f"model {label} printed no figure")
    return figures


def run_case(folder, fit, case, trace=None, seed=SEED, options=(), **settings):
    """Figures of one case of the model, and its CPU seconds; its output is kept in model.log."""
    folder = pathlib.Path(folder)
    command = [str(MODEL), "--fit", str(fit), "--seed", str(seed), *options]
    if trace:
        command += ["--trace", str(folder / trace)]
    command += [case] + [f"{key}={value}" for key, value in settings.items()]
    label = " ".join([case] + command[len(command) - len(settings):])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"model {label} did not finish") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    with open(folder / "model.log", "a") as log:
        log.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise MeasureError(f"model {label}: {result.stderr.strip() or 'failed'}")
    return parse_figures(result.stdout, label), seconds


def need(figures, name, label):
    if name not in figures:
        raise MeasureError(f"model {label} printed no {name}")
    return figures[name]
