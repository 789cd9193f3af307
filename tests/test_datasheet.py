import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError


POWER_FOLDER = "reissuesynth.sim.power_blocks"
POWER_LOG = f"{POWER_FOLDER}/spec/power_blocks/tt/command.log"


@pytest.fixture
def case(tmp_path):
    """A copy of the known run, ring report and template, which a test may damage."""
    shutil.copytree(CASES / "run", tmp_path / "run")
    shutil.copytree(CASES / "ring", tmp_path / "ring")
    shutil.copytree(CASES / POWER_FOLDER, tmp_path / POWER_FOLDER)
    shutil.copy(CASES / "template.md", tmp_path / "template.md")
    return tmp_path


def generate(folder, partial=False, template=None):
    return datasheet.generate(folder / "run", "the test run", config_path=CASES / "config.toml",
                              template=template or folder / "template.md", partial=partial)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def row_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_known_run_gives_known_sheet(case):
    assert generate(case) == (CASES / "expected.md").read_text()


def test_known_rows(case):
    text = generate(case)
    assert row_line(text, "range_high").split(" | ")[2:5] == ["1.651", "1.269", "2.27"]
    assert "| lock_typical | `lock_int.freq_error_ppm` | 0.0412 | (tt only) | (tt only) |" in text
    assert "| lock_corners | `lock_int.freq_error_ppm` | 0.0412 | 0.09 | 0.37 |" in text
    assert "transistor loop run + extracted ring" in row_line(text, "power")
    assert "| schematic | `combiner` |" in row_line(text, "combiner_matching")
    assert "| routed logic | `flow` |" in row_line(text, "logic_route")
    assert "**missed**" in row_line(text, "logic_route")
    assert "8.4 µs at tt, 8.41 µs at ss and 8.39 µs at ff" in text


def test_worst_sample_in_either_order(case):
    values = case / "run" / "spec" / "values.csv"
    for first, second in (("0.4", "1.25"), ("1.25", "0.4")):
        text = (CASES / "run" / "spec" / "values.csv").read_text()
        text = text.replace("tt sample 1,0.4,", f"tt sample 1,{first},").replace("tt sample 2,1.25,",
                                                                                f"tt sample 2,{second},")
        values.write_text(text)
        assert "| 1.25 (worst of 3) |" in row_line(generate(case), "combiner_matching")
    # against a min the least sample is the worst
    for first, second in (("0.31", "0.285"), ("0.285", "0.31")):
        text = (CASES / "run" / "spec" / "values.csv").read_text()
        text = text.replace("tt sample 1,0.31,", f"tt sample 1,{first},").replace("tt sample 2,0.285,",
                                                                                 f"tt sample 2,{second},")
        values.write_text(text)
        assert "| 0.285 (worst of 2) |" in row_line(generate(case), "plate_low")


def test_power_by_block(case):
    text = generate(case)
    assert "| ring | vdda | 6.900 | 56.4 |" in text
    assert "| all on vdda | vdda | 7.200 | 58.8 |" in text
    assert "| supply pins (total_mw) | vdda and vddd | 12.243 | 100.0 |" in text


def test_area(case):
    text = generate(case)
    assert "| ring (drawn) | 16447 | full custom |" in text
    assert "| synth_ctrl (routed) | 41234 | 5120 |" in text


@pytest.mark.parametrize("line", ["combiner_matching,tt sample 2,1.25,%,schematic\n", "range_high,ff,2.27,GHz,extracted\n",
                                  "logic_route,tt,0,count,configured\n"])
def test_row_missing_from_values_fails(case, line):
    edit(case / "run" / "spec" / "values.csv", line, "")
    if line.startswith("combiner"):
        # one sample fewer still leaves the row's corner
        generate(case)
        for sample in ("1,0.4", "3,0.7"):
            edit(case / "run" / "spec" / "values.csv", f"combiner_matching,tt sample {sample},%,schematic\n", "")
    with pytest.raises(DatasheetError, match="no value at"):
        generate(case)


def test_row_missing_from_table_fails(case):
    edit(case / "run" / "spec" / "table.md", "| lowest open plate |", "| highest open plate |")
    with pytest.raises(DatasheetError, match="no row of the configuration"):
        generate(case)
    edit(case / "run" / "spec" / "table.md", "| highest open plate | at least 0 | 0.233 | V | ss | 0.233 | 0.31 | met |\n",
         "")
    with pytest.raises(DatasheetError, match="plate_low is missing from table.md"):
        generate(case)


def test_shared_about_needs_both_lines(case):
    edit(case / "run" / "spec" / "table.md", "| output frequency error | at most 100 | 0.37 | ppm | ff | 0.0412 | 0.37 | met |\n",
         "")
    with pytest.raises(DatasheetError, match="lock_corners is missing"):
        generate(case)


@pytest.mark.parametrize("old, new, message", [
    ("range_high,ss,1.26912,", "range_high,ss,1.26x,", "not a number"),
    ("range_high,ss,1.26912,", "range_high,ss,,", "not a number"),
    ("range_high,ss,1.26912,", "range_high,ss,nan,", "not finite"),
    ("range_high,ss,", "range_high,slow,", "names no corner"),
    ("combiner_matching,tt sample 3,", "combiner_matching,tt sample three,", "names no corner"),
    ("range_high,tt,1.65123,GHz,", "range_high,tt,1.65123,MHz,", "unit"),
    ("range_high,tt,1.65123,GHz,extracted", "range_high,tt,1.65123,GHz", "fields"),
    ("power,tt,", "power_total,tt,", "not in the configuration"),
    ("row,where,value,unit,netlist", "row,corner,value,unit,netlist", "header"),
])
def test_garbled_values_fail(case, old, new, message):
    edit(case / "run" / "spec" / "values.csv", old, new)
    with pytest.raises(DatasheetError, match=message):
        generate(case)


def test_garbled_table_fails(case):
    edit(case / "run" / "spec" / "table.md", "| Worst |", "| Value |")
    with pytest.raises(DatasheetError, match="header"):
        generate(case)


def test_garbled_table_line_and_status_fail(case):
    edit(case / "run" / "spec" / "table.md", "| 12.243 | mW | tt |", "| 12.243 | tt |")
    with pytest.raises(DatasheetError, match="cells"):
        generate(case)
    shutil.copy(CASES / "run" / "spec" / "table.md", case / "run" / "spec" / "table.md")
    edit(case / "run" / "spec" / "table.md", "| 0.4 | 1.25 | met on the schematic |", "| 0.4 | 1.25 |  |")
    with pytest.raises(DatasheetError, match="no status"):
        generate(case)


@pytest.mark.parametrize("path", ["run/spec/values.csv", "run/spec/table.md", POWER_LOG,
                                  "run/spec/flow/tt/command.log", "ring/report.json", "template.md"])
def test_missing_file_fails_naming_it(case, path):
    (case / path).unlink()
    with pytest.raises(DatasheetError, match=pathlib.Path(path).name):
        generate(case)


@pytest.mark.parametrize("old, new, message", [
    ("power_mssf_mw = 0.02\n", "", "no power_mssf_mw"),
    ("power_mssf_mw = 0.02", "power_mssf_mw = 0.02x", "not a number"),
    ("power_ring_mw = 6.9", "power_ring_mw = 3.45", "add up"),
    ("total_mw = 12.2431", "total_mw = 24.4862", "add up"),
    ("total_mw = 12.2431\n", "", "no total_mw"),
])
def test_garbled_power_log_fails(case, old, new, message):
    edit(case / POWER_LOG, old, new)
    with pytest.raises(DatasheetError, match=message):
        generate(case)


@pytest.mark.parametrize("old, new, message", [
    ("cell_count = 5120\n", "", "no cell_count"),
    ("cell_count = 5120", "cell_count = 5120.5", "not a count"),
    ("area_um2 = 41234.5", "area_um2 = big", "not a number"),
])
def test_garbled_flow_log_fails(case, old, new, message):
    edit(case / "run" / "spec" / "flow" / "tt" / "command.log", old, new)
    with pytest.raises(DatasheetError, match=message):
        generate(case)


def test_garbled_ring_report_fails(case):
    report = case / "ring" / "report.json"
    edit(report, '"ring.area_um2": 16446.8799', '"ring.width_um": 120')
    with pytest.raises(DatasheetError, match="ring.area_um2"):
        generate(case)
    report.write_text("{not json")
    with pytest.raises(DatasheetError, match="report.json"):
        generate(case)


def test_partial_run_marks_what_it_lacks(case):
    edit(case / "run" / "spec" / "values.csv", "range_high,ff,2.27,GHz,extracted\n", "")
    (case / POWER_LOG).unlink()
    (case / "ring" / "report.json").unlink()
    text = generate(case, partial=True)
    assert row_line(text, "range_high").split(" | ")[2:5] == ["1.651", "1.269", "not in this run"]
    assert "Power by block is not in this run" in text
    assert "| ring (drawn) | not in this run |" in text
    assert "the test run (partial" in text


def test_template_markers(case):
    edit(case / "template.md", "@area@", "@areas@")
    with pytest.raises(DatasheetError, match="@areas@ is unknown"):
        generate(case)
    edit(case / "template.md", "@areas@", "")
    with pytest.raises(DatasheetError, match="lacks @area@"):
        generate(case)


def test_empty_run_name_fails(case):
    with pytest.raises(DatasheetError, match="empty"):
        datasheet.generate(case / "run", " ", config_path=CASES / "config.toml", template=case / "template.md")


def test_project_template_and_configuration_agree():
    config = datasheet.load_config(datasheet.CONFIG)
    names = [row["name"] for row in config["rows"]]
    assert names[0] == "range_low" and "plate_swing_low" in names and "jitter_typical_stretch" in names
    assert datasheet.source(next(row for row in config["rows"] if row["name"] == "output_switch"), config) == "schematic"
    assert datasheet.source(next(row for row in config["rows"] if row["name"] == "power"), config) == (
        "transistor loop run + extracted ring")
    assert datasheet.source(next(row for row in config["rows"] if row["name"] == "logic_reset"), config) == "RTL"
    markers = set(datasheet.MARKER.findall(datasheet.TEMPLATE.read_text()))
    assert markers == {"run", "corners", "rows", "stretch", "cold_start", "power", "area"}


def test_command_line_fails_on_a_missing_folder(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "nothing"), "--run", "a run", "--output", str(tmp_path / "out.md")]) == 1
    assert "values.csv" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


@pytest.mark.parametrize("where, corner", [("ff", "ff"), ("tt sample 3", "tt"), ("ff temp=125 vdd=1.71", "ff"),
                                           ("ss temp=-40", "ss")])
def test_where_names_its_corner(where, corner):
    assert datasheet.parse_where(where, ["tt", "ss", "ff"]) == corner


@pytest.mark.parametrize("where", ["ff temp=", "ff temp=hot", "ff 125", "nokit temp=125", "ff temp=125 sample 2",
                                   "temp=125", "ff sample"])
def test_garbled_where_fails(where):
    with pytest.raises(DatasheetError, match="names no corner"):
        datasheet.parse_where(where, ["tt", "ss", "ff"])


def test_worst_crossing_in_either_order(tmp_path):
    config = {"rows": [{"name": "overlap_hot", "unit": "%", "min": 15}], "corners": [{"name": "ff"}]}
    for first, second in (("40.78", "46.12"), ("46.12", "40.78")):
        path = tmp_path / "values.csv"
        path.write_text("row,where,value,unit,netlist\n"
                        f"overlap_hot,ff temp=125 vdd=1.71,{first},%,extracted\n"
                        f"overlap_hot,ff temp=125 vdd=1.89,{second},%,extracted\n")
        values = datasheet.read_values(path, config)
        assert sorted(values["overlap_hot"]["ff"]) == [40.78, 46.12]
        assert datasheet.worst(values["overlap_hot"]["ff"], config["rows"][0]) == 40.78
