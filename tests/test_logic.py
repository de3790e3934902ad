import subprocess
import sys
from pathlib import Path

import pytest

from benches import logic

CASES = Path(__file__).parent / "cases"
BENCH = Path(logic.__file__)


def output(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("name, figure, evidence, value", [
    ("logic_clean.txt", "failures", "checks", 0),
    ("logic_mismatches.txt", "failures", "checks", 4568),
    ("logic_reset_unknown.txt", "unknown_outputs", "samples", 16),
])
def test_known_output(name, figure, evidence, value):
    assert logic.read_figure(output(name), figure, evidence) == value


def test_mismatch_lines_are_not_counts():
    assert logic.read_count(output("logic_mismatches.txt"), "checks") == 55070


@pytest.mark.parametrize("name, message", [
    ("logic_garbled.txt", "garbled"),
    ("logic_negative.txt", "garbled"),
    ("logic_missing.txt", "no line"),
    ("logic_twice.txt", "2 lines"),
    ("logic_no_checks.txt", "checked nothing"),
    ("logic_empty.txt", "empty"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.read_figure(output(name), "failures", "checks")


def test_reset_figure_missing_from_the_model_bench():
    with pytest.raises(logic.BenchError, match="no line"):
        logic.read_figure(output("logic_clean.txt"), "unknown_outputs", "samples")


def test_crash_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="exited with 3"):
        logic.run([sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)"], tmp_path,
                  tmp_path / "crash.log")


def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "TIMEOUT", 0.2)
    with pytest.raises(logic.BenchError, match="ran past"):
        logic.run([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path, tmp_path / "slow.log")


def test_missing_simulator_prints_no_figure(tmp_path):
    done = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": str(tmp_path)})
    assert done.returncode != 0
    assert "iverilog is not installed" in done.stderr
    assert done.stdout == ""
