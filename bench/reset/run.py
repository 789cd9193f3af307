#!/usr/bin/env python3
"""Reset test of synth_ctrl in Icarus; prints unknown_outputs = N."""

import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
BENCH = ROOT / "bench" / "reset" / "reset_tb.sv"
DESIGN = ["reset_sync", "sync_bits", "gray_counter", "cdc_mirror", "ref_monitor",
          "lock_detect", "synth_seq", "synth_apb", "mash11", "synth_ctrl"]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="reset_"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    sources = [str(BENCH)] + [str(ROOT / "rtl" / f"{name}.sv") for name in DESIGN]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + sources,
                              capture_output=True, text=True)
    sys.stderr.write(compiled.stderr)
    if compiled.returncode != 0:
        sys.exit("reset: Icarus could not compile the bench")
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                timeout=300, cwd=folder)
    except subprocess.TimeoutExpired:
        sys.exit("reset: the simulation did not finish")
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        sys.exit("reset: the simulation failed")
    found = [line for line in result.stdout.splitlines()
             if re.fullmatch(r"unknown_outputs = \d+", line.strip())]
    if len(found) != 1:
        sys.stdout.write(result.stdout)
        sys.exit("reset: no unknown_outputs line in the simulation output")
    for line in result.stdout.splitlines():
        if line.startswith("unknown "):
            print(line)
    print(found[0].strip())


if __name__ == "__main__":
    main()
