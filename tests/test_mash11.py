"""Known answers of the MASH 1-1 modulator, run in Icarus."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "mash11_tb.sv"
DESIGN = ROOT / "rtl" / "mash11.sv"


@pytest.fixture(scope="module")
def output(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("mash11")
    image = folder / "mash11_tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), str(BENCH), str(DESIGN)],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    assert "warning" not in compiled.stderr.lower(), compiled.stderr
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        pytest.fail("the Icarus run did not finish")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert "done" in lines, result.stdout
    return lines


def value(lines, name):
    found = [line.split()[1:] for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return [int(word) for word in found[0]]


def long_runs(lines):
    runs = []
    for line in lines:
        if line.startswith("long "):
            fields = dict(re.findall(r"(\w+)=(-?\d+)", line))
            runs.append({key: int(number) for key, number in fields.items()})
    assert runs, "no long runs were printed"
    return runs


def whole_period(frac):
    if frac == 0:
        return 1
    trailing = (frac & -frac).bit_length() - 1
    return (1 << 17) >> trailing


def test_seeded_period_four(output):
    assert value(output, "seeded_period") == [4]
    assert value(output, "seeded_sum") == [1]
    assert value(output, "seeded_sequence") == [1, -1, 2, -1, 1, -1, 2, -1]


def test_zero_state_period_eight(output):
    assert value(output, "zero_period") == [8]
    assert value(output, "zero_sum") == [2]


def test_new_fraction_reseeds(output):
    assert value(output, "reseed_period") == [4]
    assert value(output, "reseed_match") == [1]
    assert value(output, "high_first_match") == [1]
    assert value(output, "low_first_match") == [1]
    assert value(output, "nint_change_match") == [1]


def test_range_and_mean_over_whole_periods(output):
    runs = [run for run in long_runs(output) if run["dither"] == 0]
    assert len(runs) >= 8
    assert len({run["frac"] for run in runs}) == len(runs)
    for run in runs:
        assert run["cycles"] == whole_period(run["frac"]), run
        assert run["min"] >= -1 and run["max"] <= 2, run
        assert run["sum"] * 65536 == run["frac"] * run["cycles"], run


def test_dither_breaks_the_pattern(output):
    runs = [run for run in long_runs(output) if run["dither"] == 1]
    assert len(runs) == 1
    run = runs[0]
    assert run["frac"] == 0x4000 and run["cycles"] == 1 << 17
    assert run["min"] >= -1 and run["max"] <= 2
    # half an LSB on average: one extra count in 2^17 cycles, give or take
    # the two accumulator residues
    assert abs(run["sum"] - (2 * run["frac"] + 1)) <= 2
    assert run["breaks"] > 1000


def test_mod_moves_on_falling_edges_only(output):
    assert value(output, "mod_changes")[0] > 100000
    assert value(output, "mod_off_edge") == [0]
    assert value(output, "mod_unknown") == [0]
