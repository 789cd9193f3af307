#!/usr/bin/env python3
"""Fills the datasheet's template from one sign-off run's tables and logs."""

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.loop.supplies import BLOCKS, TOLERANCE as POWER_TOLERANCE, block_supplies  # noqa: E402

CONFIG = ROOT / "signoff" / "reissuesynth.toml"
TEMPLATE = ROOT / "doc" / "datasheet.in.md"
OUTPUT = ROOT / "doc" / "datasheet.md"
RUN_FOLDER = "build/signoff/reissuesynth"
CORE = ROOT / "spice" / "synth_core.spice"

# what each bench's figures come from; every other bench simulates schematics
SOURCES = {
    "model": "model",
    "logic": "model",
    "lock_int": "transistor loop run",
    "lock_frac": "transistor loop run",
    "power": "transistor loop run",
    "flow": "routed logic",
    "reset": "RTL",
}
SCHEMATIC = "schematic"
EXTRACTED = "extracted ring"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MARKER = re.compile(r"@([a-z_]+)@")
NOT_IN_RUN = "not in this run"


class DatasheetError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: '{text}' is not finite")
    return value


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError:
        raise DatasheetError(f"cannot read {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, root=ROOT):
    """Corners, rows in the configuration's order (included files first), benches and drawn cells.

    Included files are named from the project's root, as signoff names them.
    """
    path = pathlib.Path(path)
    own = read_toml(path)
    includes = own.get("include", [])
    parts = [read_toml(pathlib.Path(root) / name)
             for name in ([includes] if isinstance(includes, str) else includes)] + [own]
    config = {"corners": [], "rows": [], "benches": {}, "extracted": set()}
    for part in parts:
        config["corners"] += part.get("corner", [])
        config["rows"] += part.get("spec", [])
        for bench in part.get("bench", []):
            cells = bench.get("cell", [])
            config["benches"][bench["name"]] = [cells] if isinstance(cells, str) else cells
        config["extracted"] |= {cell["name"] for cell in part.get("cell", []) if cell.get("extracted")}
    if not config["corners"] or not config["rows"]:
        raise DatasheetError(f"{path} and its includes give no corners or no rows")
    names = [row["name"] for row in config["rows"]]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a row name is used twice")
    return config


def typical(config):
    for corner in config["corners"]:
        if corner.get("process") == "tt":
            return corner["name"]
    raise DatasheetError("the configuration has no typical corner")


def expected_corners(row, config):
    """Corners at which the run must give the row: its own list, the typical corner for mismatch, else every one."""
    if "corners" in row:
        return list(row["corners"])
    if "samples" in row:
        return [typical(config)]
    return [corner["name"] for corner in config["corners"]]


def bench_of(row):
    return row["figure"].split(".")[0]


def source(row, config):
    """What the row's figure comes from, by its bench."""
    bench = bench_of(row)
    text = SOURCES.get(bench, SCHEMATIC)
    if set(config["benches"].get(bench, [])) & config["extracted"]:
        text += " + " + EXTRACTED
    return text


SETTING = re.compile(r"^[a-z]+=-?\d+(\.\d+)?$")


def parse_where(where, corners):
    """Corner of a values.csv entry: 'tt', 'tt sample 3' for a mismatch sample, or 'ff temp=125 vdd=1.71'
    for a row run at the corner with its supply or temperature set (the row's at)."""
    words = where.split()
    if words and words[0] in corners:
        rest = words[1:]
        if not rest or (len(rest) == 2 and rest[0] == "sample" and rest[1].isdigit()):
            return words[0]
        if all(SETTING.match(word) for word in rest):
            return words[0]
    raise DatasheetError(f"values.csv: '{where}' names no corner")


def read_values(path, config):
    """{row: {corner: [values]}} from signoff's values.csv."""
    rows = {row["name"]: row for row in config["rows"]}
    corners = [corner["name"] for corner in config["corners"]]
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError:
        raise DatasheetError(f"cannot read {path}") from None
    if not lines or [cell.strip() for cell in lines[0]] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for index, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {index}: {len(line)} fields")
        name, where, value, unit, _ = (cell.strip() for cell in line)
        if name not in rows:
            raise DatasheetError(f"{path}, line {index}: row {name} is not in the configuration")
        if unit != rows[name].get("unit", unit):
            raise DatasheetError(f"{path}, line {index}: unit {unit} against {rows[name]['unit']}")
        corner = parse_where(where, corners)
        values.setdefault(name, {}).setdefault(corner, []).append(number(value, f"{path}, line {index}"))
    return values


def read_table(path, config):
    """{row: Status} from signoff's table.md, whose Row column holds the row's about (or its name)."""
    try:
        lines = [line.strip() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError:
        raise DatasheetError(f"cannot read {path}") from None
    table = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines if line.startswith("|")]
    if len(table) < 2 or table[0] != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {' | '.join(TABLE_COLUMNS)}")
    statuses = {}
    taken = set()
    for cells in table[2:]:
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}: a line has {len(cells)} cells")
        label, status = cells[0], cells[-1]
        # Rows that share an about (the typical and every-corner lock rows)
        # are listed in the configuration's order.
        match = next((row["name"] for row in config["rows"] if row["name"] not in taken
                      and label in (row["name"], row.get("about"))), None)
        if match is None:
            raise DatasheetError(f"{path}: '{label}' is no row of the configuration")
        taken.add(match)
        if not status:
            raise DatasheetError(f"{path}: row {match} has no status")
        statuses[match] = status
    return statuses


def worst(values, row):
    """The worst of a row's values at one corner: the largest against a max, the least against a min."""
    if len(values) == 1:
        return values[0]
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    raise DatasheetError(f"row {row['name']} has several values and no single bound to pick the worst by")


def format_value(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"≥ {format_value(row['min'])} {unit}".strip())
    if "max" in row:
        parts.append(f"≤ {format_value(row['max'])} {unit}".strip())
    text = " and ".join(parts)
    if "samples" in row:
        text += f" ({row['samples']} samples)"
    return text


def row_cells(row, config, values, statuses, partial):
    """One row of the results table, or an error for a figure that the run lacks."""
    corners = [corner["name"] for corner in config["corners"]]
    expected = expected_corners(row, config)
    found = values.get(row["name"], {})
    cells = [row["name"], f"`{row['figure']}`"]
    for corner in corners:
        if corner not in expected:
            if corner in found:
                cells.append(format_value(worst(found[corner], row)))
            else:
                cells.append(f"({', '.join(expected)} only)")
        elif corner in found:
            text = format_value(worst(found[corner], row))
            if len(found[corner]) > 1:
                text += f" (worst of {len(found[corner])})"
            cells.append(text)
        elif partial:
            cells.append(NOT_IN_RUN)
        else:
            raise DatasheetError(f"row {row['name']} has no value at {corner} in values.csv")
    if row["name"] in statuses:
        status = statuses[row["name"]]
    elif partial:
        status = NOT_IN_RUN
    else:
        raise DatasheetError(f"row {row['name']} is missing from table.md")
    if status.lower().startswith(("miss", "fail")):
        status = f"**{status}**"
    cells += [limit_text(row), status, source(row, config), f"`{bench_of(row)}`"]
    return cells


def markdown_table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def rows_table(config, values, statuses, partial, stretch):
    corners = [corner["name"] for corner in config["corners"]]
    lines = [row_cells(row, config, values, statuses, partial)
             for row in config["rows"] if bool(row.get("stretch")) == stretch]
    return markdown_table(["Row", "Figure"] + corners + ["Limit", "Status", "Source", "Bench"], lines)


def corners_table(config):
    lines = []
    for corner in config["corners"]:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        lines.append([corner["name"], corner.get("process", ""), f"{corner['vdd']:g}", f"{corner['temp']:g}",
                      passives])
    return markdown_table(["Corner", "Process", "Supply (V)", "Temperature (°C)", "Resistors and capacitors"], lines)


def log_figures(path):
    """{name: value} of the 'name = number' lines of a bench's command log; the last of a name counts."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError:
        raise DatasheetError(f"cannot read {path}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    return figures


def need(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path} has no {name}")
    return figures[name]


def power_table(path, run, partial):
    path = pathlib.Path(path)
    if partial and not path.is_file():
        return f"Power by block is {NOT_IN_RUN} ({path} is missing)."
    figures = log_figures(path)
    total = need(figures, "total_mw", path)
    supplies = block_supplies(CORE.read_text())
    powers = {block: need(figures, f"power_{block}_mw", path) for block in BLOCKS}
    if total <= 0 or abs(sum(powers.values()) - total) > POWER_TOLERANCE * total:
        raise DatasheetError(f"{path}: the blocks add up to {sum(powers.values()):.4f} mW against {total:.4f} mW")
    lines = [[block, supplies[block], f"{power:.3f}", f"{100 * power / total:.1f}"]
             for block, power in sorted(powers.items(), key=lambda item: -item[1])]
    for supply in sorted(set(supplies.values())):
        share = sum(power for block, power in powers.items() if supplies[block] == supply)
        lines.append([f"all on {supply}", supply, f"{share:.3f}", f"{100 * share / total:.1f}"])
    lines.append(["supply pins (total_mw)", "vdda and vddd", f"{total:.3f}", "100.0"])
    return markdown_table(["Block", "Supply", "Power (mW)", "Share (%)"], lines) + (
        f"\n\nFrom the `power_blocks` bench at tt (transistor loop run + extracted ring) in {run}.")


def area_table(folder, run, ring_report, partial):
    lines = []
    try:
        report = json.loads(pathlib.Path(ring_report).read_text())
    except OSError:
        if not partial:
            raise DatasheetError(f"cannot read {ring_report}") from None
        report = None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{ring_report}: {error}") from None
    if report is None:
        lines.append(["ring (drawn)", NOT_IN_RUN, "full custom", "drawn layout"])
    else:
        figures = report.get("figures") if isinstance(report, dict) else None
        if not isinstance(figures, dict) or "ring.area_um2" not in figures:
            raise DatasheetError(f"{ring_report} has no ring.area_um2")
        area = number(figures["ring.area_um2"], f"{ring_report}: ring.area_um2")
        lines.append(["ring (drawn)", f"{area:.0f}", "full custom",
                      f"drawn layout, the ring's own sign-off (verdict {report.get('verdict', 'not given')})"])

    logs = sorted((folder / "spec" / "flow").glob("*/command.log"))
    if len(logs) > 1:
        raise DatasheetError(f"{folder / 'spec' / 'flow'} holds {len(logs)} command logs")
    if not logs:
        if not partial:
            raise DatasheetError(f"{folder / 'spec' / 'flow' / 'tt' / 'command.log'} is missing")
        lines.append(["synth_ctrl (routed)", NOT_IN_RUN, NOT_IN_RUN, "routed logic"])
    else:
        figures = log_figures(logs[0])
        area = need(figures, "area_um2", logs[0])
        cells = need(figures, "cell_count", logs[0])
        if cells != int(cells) or cells < 0:
            raise DatasheetError(f"{logs[0]}: cell_count {cells} is not a count")
        lines.append(["synth_ctrl (routed)", f"{area:.0f}", f"{int(cells)}", "routed logic, `flow` bench"])
    return markdown_table(["Block", "Area (µm²)", "Standard cells", "Source"], lines) + (
        f"\n\nFrom {run}.")


def cold_start_text(config, values, partial):
    row = next((row for row in config["rows"] if row["name"] == "cold_start"), None)
    if row is None:
        raise DatasheetError("the configuration has no cold_start row")
    found = values.get("cold_start", {})
    parts = []
    for corner in expected_corners(row, config):
        if corner in found:
            parts.append(f"{format_value(worst(found[corner], row))} µs at {corner}")
        elif partial:
            parts.append(f"{NOT_IN_RUN} at {corner}")
        else:
            raise DatasheetError(f"row cold_start has no value at {corner} in values.csv")
    listed = ", ".join(parts[:-1]) + f" and {parts[-1]}" if len(parts) > 1 else parts[0]
    return f"{listed} ({source(row, config)}, `{bench_of(row)}` bench)"


def fill(template, markers):
    def replace(match):
        name = match.group(1)
        if name not in markers:
            raise DatasheetError(f"the template's marker @{name}@ is unknown")
        return markers[name]()
    text = MARKER.sub(replace, template)
    unused = sorted(set(markers) - set(MARKER.findall(template)))
    if unused:
        raise DatasheetError(f"the template lacks {', '.join('@' + name + '@' for name in unused)}")
    return text


def generate(folder, run, config_path=CONFIG, template=TEMPLATE, ring_report=None, partial=False, root=ROOT,
             power_log=None, power_run=None):
    folder = pathlib.Path(folder)
    if power_log is None:
        power_log = folder.parent / "reissuesynth.sim.power_blocks" / "spec" / "power_blocks" / "tt" / "command.log"
    if not run.strip():
        raise DatasheetError("the run's name is empty")
    if ring_report is None:
        ring_report = folder.parent / "ring" / "report.json"
    config = load_config(config_path, root)
    values = read_values(folder / "spec" / "values.csv", config)
    statuses = read_table(folder / "spec" / "table.md", config)
    run_text = run + (f" (partial: the rows and files that it lacks are marked '{NOT_IN_RUN}')" if partial else "")
    try:
        template_text = pathlib.Path(template).read_text()
    except OSError:
        raise DatasheetError(f"cannot read {template}") from None
    markers = {
        "run": lambda: run_text,
        "corners": lambda: corners_table(config),
        "rows": lambda: rows_table(config, values, statuses, partial, stretch=False),
        "stretch": lambda: rows_table(config, values, statuses, partial, stretch=True),
        "cold_start": lambda: cold_start_text(config, values, partial),
        "power": lambda: power_table(power_log, power_run or run, partial),
        "area": lambda: area_table(folder, run, ring_report, partial),
    }
    return fill(template_text, markers)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=RUN_FOLDER, help="the run's build folder")
    parser.add_argument("--run", required=True, help="name of the run, printed beside every figure")
    parser.add_argument("--ring-report", help="the ring's report.json (default: ring/report.json beside folder)")
    parser.add_argument("--power-log", help="the power_blocks bench's command log (default: its signoff sim "
                        "folder beside folder)")
    parser.add_argument("--power-run", help="name of the power_blocks run (default: the run's name)")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--partial", action="store_true",
                        help="mark rows and files that the run lacks instead of failing")
    args = parser.parse_args(argv)
    try:
        text = generate(args.folder, args.run, ring_report=args.ring_report, partial=args.partial,
                        power_log=args.power_log, power_run=args.power_run)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.output).write_text(text)
    print(f"datasheet: wrote {args.output} from {args.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
