from pathlib import Path

import pytest

from model import effects
from model.loop import Loop

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def table():
    measured = Loop.from_json(CASES / "effects_parameters.json")
    values = effects.read_run(CASES / "effects_run.json")
    _, rows = effects.effects(measured, values)
    return measured, values, {name: (change, averaged) for name, change, averaged in rows}


def test_width_and_switch_move_the_mean_by_their_ratios(table):
    # at DC the mean is level (T/4)/width Rdac1/Rdac1 nominal, so a short pulse and a long Rdac1 both raise it
    measured, values, rows = table
    width = rows["pulse width"][1]
    assert width == pytest.approx(0.4 * (measured.period / 4 / measured.pulse_width - 1), abs=2e-4)
    assert width > 0.005
    switch = rows["DAC switch and reference source in Rdac1"][1]
    assert switch == pytest.approx(0.4 * (measured.rdac1 / values["rdac1_alone"] - 1), abs=2e-4)


def test_delay_and_bandwidth_leave_the_averaged_mean(table):
    _, _, rows = table
    assert abs(rows["pulse start (start-path delay)"][1]) < 2e-4
    assert abs(rows["OTA bandwidth and summing-node capacitance"][1]) < 2e-4


def test_effects_add_up(table):
    _, _, rows = table
    single = sum(averaged for name, (_, averaged) in rows.items()
                 if name not in ("all of them", "transistor loop against the model"))
    assert rows["all of them"][1] == pytest.approx(single, abs=3e-4)


def test_residual_is_the_transistor_against_the_whole_model(table):
    measured, values, rows = table
    whole, _ = effects.means(measured, values)
    assert rows["transistor loop against the model"][0] == pytest.approx(values["sinc2_mean"] - whole, abs=1e-12)


@pytest.mark.parametrize("name, message", [
    ("effects_run_missing.json", "exactly"),
    ("effects_run_garbled.json", "clocks"),
    ("effects_run_short.json", "clocks"),
    ("effects_run_absent.json", "can't be read"),
])
def test_bad_run_files_fail(name, message):
    with pytest.raises(ValueError, match=message):
        effects.read_run(CASES / name)
