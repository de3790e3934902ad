import dataclasses
import shutil
import tomllib
from pathlib import Path

import docutils.core
import pytest

from model import datasheet
from model.datasheet import DataError, Line
from model.plots import read_values

CASES = Path(__file__).parent / "cases"
RUNS = CASES / "datasheet_runs"
ROOT = Path(__file__).parent.parent
CONFIGURATIONS = ("lecmono", "dac", "trim_array", "monostable")
# the table names a drawn block's configuration for its bench
DRAWN = {"dac": "dac_switch", "trim_array": "trim_step", "monostable": "mono_width"}

SNDR = Line("SNDR", "tt, slow, fast", "at least 74", "dB", "model", "model", row="sndr")
BIAS = Line("Bias start-up", "", "at most 8", "us", "schematic", "bias_start", row="bias_start")
WIDTH = Line("Width error", "ends", "at most 3", "%", "extracted", "pulse", row="width", worst="max")
SNDR_SAMPLES = Line("SNDR", "3 samples", "at least 74", "dB", "model", "model", row="sndr_mismatch",
                    take=datasheet.OVER_SAMPLES, samples=3)
OFFSET = Line("Offset", "30 samples", "at most 1.7", "mV", "schematic", "ota1_offset", row="ota1_offset",
              take=datasheet.STATISTIC, samples=30)
POWER = Line("Active power", "tt", "at most 150", "uW", "transistors", "power", row="active_power",
             take=datasheet.TYPICAL)


def points(name, path=CASES / "datasheet_values.csv"):
    return [(where, value) for row, where, value, _, _ in read_values(path) if row == name]


def both_orders(line, found):
    forward = datasheet.figures(line, found)
    assert datasheet.figures(line, list(reversed(found))) == forward
    return forward


def spec_folders(root=RUNS):
    return [str(root / name / "spec") for name in CONFIGURATIONS]


# min, tt and max over the corners
def test_corners_least_typical_greatest():
    assert both_orders(SNDR, points("sndr")) == (80.36, 81.1, 81.3)
    assert both_orders(BIAS, points("bias_start")) == (1.59, 1.67, 1.7)


def test_typical_column_is_the_worst_of_the_typical_ends():
    assert both_orders(WIDTH, points("width")) == (0.04, 1.76, 1.85)
    low = dataclasses.replace(WIDTH, worst="min")
    assert both_orders(low, points("width")) == (0.04, 0.04, 1.85)


def test_ends_without_a_worst_fail():
    with pytest.raises(DataError, match="4 values at tt.*no worst"):
        datasheet.figures(dataclasses.replace(WIDTH, worst=""), points("width"))


def test_missing_corner_fails():
    found = points("sndr", CASES / "datasheet_values_missing_corner.csv")
    with pytest.raises(DataError, match="row sndr has no value at corner fast"):
        datasheet.figures(SNDR, found)


def test_missing_end_fails():
    found = [point for point in points("width") if point[0] != "slow temp=85 vdd=1.32"]
    with pytest.raises(DataError, match="no value at 'slow temp=85 vdd=1.32'"):
        datasheet.figures(WIDTH, found)


def test_ends_that_differ_between_corners_fail():
    found = [(where.replace("fast temp=85", "fast temp=125"), value) for where, value in points("width")]
    with pytest.raises(DataError, match="not at the same supply and temperature points at fast"):
        datasheet.figures(WIDTH, found)


def test_end_without_one_setting_fails():
    found = points("width") + [("tt temp=85", 0.1)]
    with pytest.raises(DataError, match="'tt temp=85', which lacks a setting"):
        datasheet.figures(WIDTH, found)


@pytest.mark.parametrize("found, message", [
    ([("tt", 81.1), ("tt", 81.2), ("slow", 81.3), ("fast", 80.4)], "two values at 'tt'"),
    ([("tt", 81.1), ("typical", 81.2), ("slow", 81.3), ("fast", 80.4)], "corner typical, which is none"),
    ([("tt", 81.1), ("slow", 81.3), ("fast", 80.4), ("tt sample 1", 80.9)], "mismatch sample"),
])
def test_wrong_corners_fail(found, message):
    with pytest.raises(DataError, match=message):
        datasheet.figures(SNDR, found)


@pytest.mark.parametrize("where", ["tt temp85 vdd=1.08", "tt sample two", "temp=85 vdd=1.08", "tt temp=85 temp=27",
                                   "", "tt temp= vdd=1.08"])
def test_garbled_place_fails(where):
    with pytest.raises(DataError):
        datasheet.figures(SNDR, [("tt", 81.1), ("slow", 81.3), ("fast", 80.4), (where, 80.0)])


def test_garbled_values_fail():
    with pytest.raises(DataError, match="'81.3dB' is not a number"):
        read_values(CASES / "datasheet_values_garbled.csv")


# mismatch samples and statistics: least and greatest only
def test_samples_least_and_greatest():
    assert both_orders(SNDR_SAMPLES, points("sndr_mismatch")) == (80.58, None, 81.51)


def test_samples_with_ends_keep_their_grid():
    line = dataclasses.replace(SNDR_SAMPLES, row="width_mismatch", unit="%", samples=5)
    found = points("width_mismatch", RUNS / "lecmono" / "spec" / "values.csv")
    assert both_orders(line, found) == (0.7, None, 2.32)
    with pytest.raises(DataError, match="no value at 'tt temp=85 vdd=1.08 sample 4'"):
        datasheet.figures(line, [point for point in found if point[0] != "tt temp=85 vdd=1.08 sample 4"])


@pytest.mark.parametrize("found, message", [
    ([("tt sample 1", 80.9), ("tt sample 2", 81.5)], "2 mismatch samples, not 3"),
    ([("tt sample 1", 80.9), ("tt sample 2", 81.5), ("tt", 81.1)], "not a mismatch sample"),
    ([("tt sample 1", 80.9), ("tt sample 2", 81.5), ("slow sample 3", 81.1)], "sample at corner slow"),
])
def test_wrong_samples_fail(found, message):
    with pytest.raises(DataError, match=message):
        datasheet.figures(SNDR_SAMPLES, found)


def test_three_sigma_bounds():
    assert both_orders(OFFSET, points("ota1_offset")) == (-0.49, None, 0.51)


@pytest.mark.parametrize("found, message", [
    ([("tt, 3sigma of 20 samples", -0.49), ("tt, 3sigma of 20 samples", 0.51)], "of 20 samples, not 30"),
    ([("tt, 3sigma of 30 samples", 0.51)], "1 values, not the two bounds"),
    ([("tt, sigma of 30 samples", 0.17)], "not 'tt, 3sigma of N samples'"),
    ([("tt", 0.51)], "not 'tt, 3sigma"),
])
def test_wrong_statistic_fails(found, message):
    with pytest.raises(DataError, match=message):
        datasheet.figures(OFFSET, found)


def test_typical_only():
    assert datasheet.figures(POWER, points("active_power")) == (None, 100.86, None)
    with pytest.raises(DataError, match="one value, at tt, and has 3"):
        datasheet.figures(POWER, points("sndr"))


@pytest.mark.parametrize("value, digits, text", [(81.104, 2, "81.10"), (-15.64, 1, "-15.6"), (-0.001, 2, "0.00"),
                                                 (114.04, 0, "114"), (None, 2, "")])
def test_number(value, digits, text):
    assert datasheet.number(value, digits) == text


# printed figures in a bench's log
def test_printed_figures():
    log = CASES / "datasheet_run.log"
    assert datasheet.printed(log, "vrefp_source_ua") == 5.12
    assert datasheet.printed(log, "vrefp_window_ua") == 18.73
    assert datasheet.printed(log, "idd_active") == -8.405391e-05
    assert datasheet.printed(log, "active_uw") == 100.864692


@pytest.mark.parametrize("name, figure, message", [
    ("datasheet_run_without_figure.log", "vrefp_source_ua", "prints no 'vrefp_source_ua = number' line"),
    ("datasheet_run.log", "temp", "prints no 'temp = number' line"),
    ("datasheet_run_garbled.log", "vrefp_source_ua", "line 3: vrefp_source_ua is printed as"),
    ("datasheet_run_twice.log", "vrefp_source_ua", "2 times with different values"),
    ("datasheet_run_absent.log", "vrefp_source_ua", "missing"),
])
def test_bad_printed_figure_fails(name, figure, message):
    with pytest.raises(DataError, match=message):
        datasheet.printed(CASES / name, figure)


# the whole table
def test_table_from_every_configuration(tmp_path):
    out = tmp_path / "results.rst"
    datasheet.main([*spec_folders(), "--schematic", str(RUNS / "schematic" / "spec"),
                    "--run", "the test run", "--out", str(out)])
    text = out.read_text()
    first = text.splitlines()[0]
    assert first.startswith(".. Generated from the test run by: python3 -m model.datasheet ")
    assert "--schematic" in first and "/schematic/spec" in first

    table = rendered_rows(text)
    assert len(table) == len(datasheet.LINES) + 1
    assert table[0] == list(datasheet.HEADINGS)
    by_text = {(row[0], row[1], row[7]): row[3:6] for row in table}
    assert by_text["Pulse-width error, trimmed", "1.08 to 1.32 V, -20 to 85 C", "extracted"] == ["0.04", "1.76", "1.85"]
    assert by_text["Pulse-width error, trimmed", "1.08 to 1.32 V, -20 to 85 C", "schematic"] == ["0.04", "1.19", "1.19"]
    assert by_text["Pulse-width jitter, rms (estimate)", "85 C, 1.08 V", "schematic"] == ["81.5", "84.2", "86.8"]
    assert by_text["OTA1 input offset, 3 sigma", "30 samples, tt", "schematic"] == ["-0.47", "", "0.51"]
    assert by_text["Active power", "tt, slow, fast", "transistors"] == ["88.1", "100.9", "121.4"]
    assert by_text["Current from vcm, during the window", "loop running", "transistors"] == ["8.90", "9.40", "9.70"]
    assert by_text["Width sensitivity to a supply step", "100 ns before the crossing", "extracted"] == \
        ["0.0109", "0.0123", "0.0141"]
    assert by_text["x1 common-mode ripple", "loop running", "transistors"] == ["0.073", "0.081", "0.095"]
    assert by_text["Monostable width error at code 8", "27 C, 1.2 V", "extracted"] == ["-15.6", "1.7", "20.8"]
    assert by_text["Sequencer routing violations", "", "OpenROAD flow"] == ["", "0", ""]


def rendered_rows(text):
    """The table's cells as docutils reads them, which fails on any warning."""
    tree = docutils.core.publish_doctree(text, settings_overrides={"halt_level": 2, "report_level": 3})
    tables = list(tree.findall(lambda node: node.tagname == "table"))
    assert len(tables) == 1
    return [[entry.astext() for entry in row.children]
            for row in tables[0].findall(lambda node: node.tagname == "row")]


def copy_runs(tmp_path):
    shutil.copytree(RUNS, tmp_path / "runs")
    return tmp_path / "runs"


def run_main(root, out):
    datasheet.main([*spec_folders(root), "--schematic", str(root / "schematic" / "spec"),
                    "--run", "the test run", "--out", str(out)])


@pytest.mark.parametrize("path, old, new, message", [
    ("lecmono/spec/values.csv", "wakeup,slow,12.88,us,schematic\n", "", "row wakeup has no value at corner slow"),
    ("lecmono/spec/values.csv", "logic_reset,tt,0,,schematic\n", "", "row logic_reset is in none of"),
    ("lecmono/spec/values.csv", "wakeup,slow,12.88,us", "wakeup,slow,12.88,ms", "row wakeup at 'slow' is in ms"),
    ("lecmono/spec/values.csv", "wakeup,slow,12.88,us,schematic\n", "wakeup,slow,12.88,us\n", "4 fields, not 5"),
    ("dac/spec/values.csv", "vcm_switch,slow,2080.1", "vcm_switch,slow,2O80.1", "'2O80.1' is not a number"),
    ("monostable/spec/values.csv", "row,where", "trim_step,tt,3.36,%,layout\nrow,where", "does not begin with"),
    ("trim_array/spec/values.csv", "\n", "\nuntrimmed_width,tt,1.0,%,layout\n", "row untrimmed_width is in"),
    ("schematic/spec/values.csv", "jitter,tt,65.2,ps,schematic", "jitter,tt,65.2,ps,layout", "not a schematic run"),
    ("lecmono/spec/power/slow/run.log", "vcm_window_ua", "vcm_window",
     "slow/run.log prints no 'vcm_window_ua = number' line"),
    ("lecmono/spec/jitter/fast/command.log", "supply_step_ns_per_mv = 0.0109", "supply_step_ns_per_mv = nan",
     "supply_step_ns_per_mv is printed as"),
])
def test_missing_or_garbled_input_stops_the_table(tmp_path, path, old, new, message):
    root = copy_runs(tmp_path)
    file = root / path
    text = file.read_text()
    assert old in text
    file.write_text(text.replace(old, new, 1))
    out = tmp_path / "results.rst"
    out.write_text("old table\n")
    with pytest.raises(SystemExit, match=message):
        run_main(root, out)
    assert out.read_text() == "old table\n"


def test_missing_corner_run_fails(tmp_path):
    root = copy_runs(tmp_path)
    shutil.rmtree(root / "lecmono" / "spec" / "loop_dc" / "fast")
    with pytest.raises(SystemExit, match="figure loop_dc.x1_cm_ripple_mv has no run at corner fast"):
        run_main(root, tmp_path / "results.rst")


def test_missing_log_fails(tmp_path):
    root = copy_runs(tmp_path)
    (root / "lecmono" / "spec" / "power" / "tt" / "run.log").unlink()
    with pytest.raises(SystemExit, match="neither command.log nor run.log"):
        run_main(root, tmp_path / "results.rst")


def test_missing_spec_folder_fails(tmp_path):
    root = copy_runs(tmp_path)
    shutil.rmtree(root / "dac")
    with pytest.raises(SystemExit, match="spec folder .*dac/spec is missing"):
        run_main(root, tmp_path / "results.rst")


def test_schematic_folder_among_the_others_fails(tmp_path):
    with pytest.raises(SystemExit, match="a spec folder is given twice"):
        datasheet.main([*spec_folders(), str(RUNS / "schematic" / "spec"), "--schematic",
                        str(RUNS / "schematic" / "spec"), "--run", "x", "--out", str(tmp_path / "results.rst")])


def test_empty_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="--run is empty"):
        datasheet.main([*spec_folders(), "--schematic", str(RUNS / "schematic" / "spec"), "--run", " ",
                        "--out", str(tmp_path / "results.rst")])


# the table's lines against the configurations' rows
def specification():
    found, benches = {}, set()
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        with open(path, "rb") as stream:
            configuration = tomllib.load(stream)
        found |= {row["name"]: row for row in configuration.get("spec", [])}
        benches |= {bench["name"] for bench in configuration.get("bench", [])}
    return found, benches


def limits(text):
    if text == "reported":
        return None, None
    if text.startswith("at least "):
        return float(text.removeprefix("at least ")), None
    if text.startswith("at most "):
        return None, float(text.removeprefix("at most "))
    if " to " in text:
        low, high = text.split(" to ")
        return float(low), float(high)
    return None, float(text)


def test_lines_match_the_specification():
    rows, benches = specification()
    for line in datasheet.LINES:
        assert DRAWN.get(line.bench, line.bench) in benches, line
        if line.figure:
            assert line.bench in benches and line.limit == "reported", line
            continue
        row = rows[line.row]
        assert row.get("unit", "") == line.unit, line
        assert limits(line.limit) == (row.get("min"), row.get("max")), line
        assert row.get("samples", 0) == line.samples, line
        assert row["figure"].split(".")[0] == DRAWN.get(line.bench, line.bench), line


def test_limit_text():
    assert limits("at least 74") == (74, None)
    assert limits("-18.9 to 21.6") == (-18.9, 21.6)
    assert limits("0") == (None, 0)
