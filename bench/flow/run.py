#!/usr/bin/env python3
"""synth_ctrl through the OpenROAD flow, then OpenSTA at the slow and the fast Liberty corner."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.flow import corner_slacks, drc_report_violations, logic_size, route_violations  # noqa: E402
from measure.waveform import MeasureError, print_figure  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "synth_ctrl.sdc"
STA = ROOT / "bench" / "flow" / "sta.tcl"
STAGES = pathlib.Path("sky130hd") / "synth_ctrl" / "base"

# far above a normal run, so that only a hang reaches them
FLOW_TIMEOUT = 3600
STA_TIMEOUT = 600


def corner_library(corner):
    """The Liberty file that config.mk gives a corner, as a path."""
    text = CONFIG.read_text()
    match = re.search(rf"^export {corner.upper()}_LIB_FILES = \$\(KIT_LIB\)/(\S+\.lib)\s*$", text, re.MULTILINE)
    if not match:
        raise MeasureError(f"config.mk gives no single Liberty file for the {corner} corner")
    path = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / match.group(1)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path


def run_sta(folder, results, corner):
    library = corner_library(corner)
    environment = dict(os.environ, STA_LIBERTY=str(library), STA_ODB=str(results / "6_final.odb"),
                       STA_SDC=str(SDC), STA_SPEF=str(results / "6_final.spef"))
    for name in ("STA_ODB", "STA_SPEF"):
        if not pathlib.Path(environment[name]).is_file():
            raise MeasureError(f"the flow left no {environment[name]}")
    log = folder / f"sta_{corner}.log"
    try:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(STA)],
                                capture_output=True, text=True, env=environment, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"STA at the {corner} corner did not finish") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\[ERROR", result.stdout, re.MULTILINE):
        raise MeasureError(f"STA at the {corner} corner failed (see {log})")
    return result.stdout, library.stem


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = folder / "flow" if os.environ.get("SIGNOFF_DIR") else folder
    work.mkdir(parents=True, exist_ok=True)

    with open(folder / "flow.log", "w") as log:
        try:
            flow = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], stdout=log,
                                  stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT)
        except subprocess.TimeoutExpired:
            sys.exit("flow: the flow did not finish")
    if flow.returncode != 0:
        sys.exit(f"flow: flow/run.sh failed (see {folder / 'flow.log'})")

    results = work / "results" / STAGES
    logs = work / "logs" / STAGES
    reports = work / "reports" / STAGES
    try:
        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise MeasureError(f"the flow left no {route_log}")
        violations = route_violations(route_log.read_text())
        drc_report = reports / "5_route_drc.rpt"
        if drc_report.is_file() and drc_report_violations(drc_report.read_text()) != violations:
            raise MeasureError("the router's DRC report and its log disagree on the violations")

        slacks = {}
        size = None
        for corner in ("slow", "fast"):
            text, library = run_sta(folder, results, corner)
            slacks[corner] = corner_slacks(text, library)
            size = logic_size(text)

        print_figure("route_violations", violations)
        for corner in ("slow", "fast"):
            setup, hold = slacks[corner]
            print_figure(f"setup_slack_{corner}_ns", setup)
            print_figure(f"hold_slack_{corner}_ns", hold)
        print_figure("cell_count", size[0])
        print_figure("area_um2", size[1])
    except MeasureError as error:
        sys.exit(f"flow: {error}")


if __name__ == "__main__":
    main()
