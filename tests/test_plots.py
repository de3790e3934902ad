import shutil
from pathlib import Path

import numpy as np
import pytest

from model import plots
from model.plots import DataError

CASES = Path(__file__).parent / "cases"


def test_wrdata_columns():
    frequency, (decibels, degrees) = plots.read_wrdata(CASES / "plots_loop.txt", 2)
    assert np.array_equal(frequency, [0.1, 1e3, 1e7])
    assert np.array_equal(decibels, [30.0, 10.0, -20.0])
    assert np.array_equal(degrees, [89.9, 45.0, -120.0])


@pytest.mark.parametrize("name, message", [("plots_loop_garbled.txt", "garbled"),
                                           ("plots_loop_frequency_mismatch.txt", "differs"),
                                           ("plots_loop_absent.txt", "missing")])
def test_bad_wrdata_fails(name, message):
    with pytest.raises(DataError, match=message):
        plots.read_wrdata(CASES / name, 2)


def test_wrdata_with_other_vector_count_fails():
    with pytest.raises(DataError, match="columns"):
        plots.read_wrdata(CASES / "plots_loop.txt", 3)


def test_width_rows_by_corner_and_supply():
    rows = plots.read_values(CASES / "plots_values.csv")
    assert rows[0] == ("sndr", "tt", 81.28, "dB", "schematic")
    errors = plots.width_errors(rows)
    assert sorted(errors) == sorted(plots.CORNERS)
    assert sorted(errors["slow"]) == [1.08, 1.32]
    temperatures, error = errors["slow"][1.08]
    assert np.array_equal(temperatures, [-20.0, 85.0])
    assert np.array_equal(error, [1.85, 0.4])
    assert np.array_equal(errors["tt"][1.32][1], [0.5, 0.25])
    assert plots.value_at(rows, "sndr", "tt") == 81.28


@pytest.mark.parametrize("name, message", [("plots_values_missing_corner.csv", "no value at corner fast"),
                                           ("plots_values_missing_point.csv", "temp=85 vdd=1.32"),
                                           ("plots_values_no_width.csv", "no width row")])
def test_incomplete_width_rows_fail(name, message):
    rows = plots.read_values(CASES / name)
    with pytest.raises(DataError, match=message):
        plots.width_errors(rows)


@pytest.mark.parametrize("name, message", [("plots_values_garbled.csv", "not a number"),
                                           ("plots_values_short_line.csv", "fields"),
                                           ("plots_loop.txt", "header"),
                                           ("plots_values_absent.csv", "missing")])
def test_bad_values_file_fails(name, message):
    with pytest.raises(DataError, match=message):
        plots.read_values(CASES / name)


@pytest.mark.parametrize("where", ["tt temp=-20 vdd=1.08", "tt temp=-20", "tt temp=cold vdd=1.08",
                                   "tt temp=-20 vdd=1.08 sample 2", "typical temp=-20 vdd=1.08"])
def test_repeated_or_garbled_place_fails(where):
    rows = plots.read_values(CASES / "plots_values.csv") + [("width", where, 1.0, "%", "layout")]
    with pytest.raises(DataError):
        plots.width_errors(rows)


def test_sndr_row_must_be_there_once():
    rows = plots.read_values(CASES / "plots_values.csv")
    with pytest.raises(DataError, match="0 sndr rows at fast"):
        plots.value_at(rows, "sndr", "fast")


def test_missing_loop_file_stops_before_any_plot(tmp_path):
    spec = tmp_path / "spec"
    for ota in plots.OTAS:
        for corner in plots.CORNERS:
            (spec / ota / corner).mkdir(parents=True)
            shutil.copy(CASES / "plots_loop.txt", spec / ota / corner / f"{ota}_loop.txt")
    shutil.copy(CASES / "plots_values.csv", spec / "values.csv")
    (spec / "ota2" / "slow" / "ota2_loop.txt").unlink()
    output = tmp_path / "doc"
    with pytest.raises(SystemExit, match="ota2_loop.txt is missing"):
        plots.main([str(spec), "--output", str(output)])
    assert not output.exists()


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="spec folder"):
        plots.main([str(tmp_path / "absent"), "--output", str(tmp_path / "doc")])
