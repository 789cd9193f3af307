"""Runs a C++ test binary of the loop model and reads its `case NAME: pass|FAIL` lines."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def require_fresh(binary, sources, target):
    if not binary.is_file():
        pytest.fail(f"{binary.relative_to(ROOT)} is missing; build it with `make {target}`")

    # a binary older than its sources would test old code
    built = binary.stat().st_mtime
    stale = [str(path.relative_to(ROOT)) for path in sources if path.stat().st_mtime > built]
    if stale:
        pytest.fail(f"{binary.relative_to(ROOT)} is older than {', '.join(stale)}; "
                    f"rebuild it with `make {target}`")


def run_binary(binary, sources, target, what, *arguments):
    require_fresh(binary, sources, target)
    try:
        return subprocess.run([str(binary), *map(str, arguments)], capture_output=True, text=True, timeout=120,
                              cwd=ROOT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{what} did not finish")


def check_all_passed(output):
    assert output.returncode == 0, output.stdout + output.stderr
    assert output.stdout.splitlines()[-1] == "0 cases failed", output.stdout


def check_case_passed(output, case):
    verdicts = re.findall(rf"^case {case}: (\w+)$", output.stdout, re.MULTILINE)
    assert verdicts == ["pass"], f"case {case}: {verdicts or 'not run'}\n{output.stdout}"


def check_cases_listed(output, cases):
    printed = re.findall(r"^case (\w+):", output.stdout, re.MULTILINE)
    assert sorted(printed) == sorted(cases), output.stdout
