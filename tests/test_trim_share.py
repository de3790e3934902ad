import pytest

from benches import common

HEADER = """* tt temp={temp} vdd={vdd} sample 2
.lib models/cornerMOSlv.lib mos_tt_mismatch
.option seed={seed} method=gear reltol=1e-4
.temp {temp}
.param vdd={vdd}
.param vcm=0.6
"""


def files(folder, temp=27, vdd=1.2, seed=2, netlist="xm1 a b c d nmos\n"):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(HEADER.format(temp=temp, vdd=vdd, seed=seed))
    cells = folder / "cells.spice"
    cells.write_text(netlist)
    deck = common.monostable_deck("pulse", header, cells)
    return deck, header, cells


def key(folder, window="v(winout)", step="2n", **changes):
    deck, header, cells = files(folder, **changes)
    return common.trim_key(deck, header, cells, window, step)


def test_key_ignores_the_run_supply_temperature_and_paths(tmp_path):
    hot = key(tmp_path / "tt_temp_85_vdd_1.08", temp=85, vdd=1.08)
    cold = key(tmp_path / "tt_temp_-20_vdd_1.32", temp=-20, vdd=1.32)
    assert hot == cold


@pytest.mark.parametrize("change", [{"seed": 3}, {"netlist": "xm1 a b c d pmos\n"}, {"window": "v(window)"},
                                    {"step": "5n"}])
def test_key_follows_sample_circuit_probe_and_step(tmp_path, change):
    assert key(tmp_path / "a") != key(tmp_path / "b", **change)


class Stalled(RuntimeError):
    pass


class Sweeps:
    """Stands in for trim_code and counts the sweeps."""

    def __init__(self, fail=False):
        self.count = 0
        self.fail = fail

    def __call__(self, session, window, folder, max_step):
        self.count += 1
        if self.fail:
            raise Stalled("timestep too small")
        return 7, 0.0123, [480e-9 + code * 1e-9 for code in range(16)]


def shared(folder, window="v(winout)", **changes):
    """shared_trim for a run folder beside the others, with its own header and netlist."""
    deck, header, cells = files(folder.parent / "inputs" / folder.name, **changes)
    return common.shared_trim(None, window, folder, deck, header, cells)


def test_second_run_reads_the_first_runs_sweep(tmp_path, monkeypatch):
    sweeps = Sweeps()
    monkeypatch.setattr(common, "trim_code", sweeps)
    first = shared(tmp_path / "tt_temp_85_vdd_1.08", temp=85, vdd=1.08)
    second = shared(tmp_path / "tt_temp_-20_vdd_1.32", temp=-20, vdd=1.32)
    assert sweeps.count == 1
    assert first == second
    assert second[0] == 7 and second[1] == 0.0123 and second[3] == "tt_temp_85_vdd_1.08"
    assert second[2][15] == pytest.approx(495e-9, abs=1e-18)
    # another sample sweeps again, and so does another probed node
    shared(tmp_path / "tt_sample_3", seed=3)
    assert sweeps.count == 2
    shared(tmp_path / "tt_window", window="v(window)")
    assert sweeps.count == 3


def test_a_failed_sweep_leaves_nothing_behind(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "trim_code", Sweeps(fail=True))
    with pytest.raises(Stalled):
        shared(tmp_path / "a")
    sweeps = Sweeps()
    monkeypatch.setattr(common, "trim_code", sweeps)
    assert shared(tmp_path / "b")[3] == "b"
    assert sweeps.count == 1


@pytest.mark.parametrize("text", ["{\"code\": 7, \"err", "{\"code\": 7}", "", "[1, 2]"])
def test_garbled_or_missing_sweep_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(common, "trim_code", Sweeps())
    store = tmp_path / "trim_sweeps"
    store.mkdir()
    (store / f"{key(tmp_path / 'inputs' / 'a')}.json").write_text(text)
    with pytest.raises(ValueError):
        shared(tmp_path / "a")
