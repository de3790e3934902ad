import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from common import MONOSTABLE_PATH, monostable_deck  # noqa: E402
from loop_dc import monostable_first  # noqa: E402


def instances(lines):
    return [line.split()[0].lower() for line in lines if line[:1].lower() == "x"]


def subcircuit_body(text, name):
    lines = text.split("\n")
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(index for index, line in enumerate(lines) if index > start and line.lower().startswith(".ends"))
    return lines[start + 1:end]


def test_both_decks_draw_the_monostable_path_first():
    original = (ROOT / "spice" / "lecmono.spice").read_text()
    moved = instances(subcircuit_body(monostable_first(original), "lecmono"))
    assert moved[:len(MONOSTABLE_PATH)] == MONOSTABLE_PATH
    assert sorted(moved) == sorted(instances(subcircuit_body(original, "lecmono")))
    alone = instances(monostable_deck("test", "header.spice", "cells.spice").split("\n"))
    assert alone[:len(MONOSTABLE_PATH)] == MONOSTABLE_PATH


def test_same_instance_lines_as_the_macro():
    original = subcircuit_body((ROOT / "spice" / "lecmono.spice").read_text(), "lecmono")
    moved = subcircuit_body(monostable_first("\n".join([".subckt lecmono a", *original, ".ends"])), "lecmono")
    assert sorted(line for line in moved if line[:1] == "x") == sorted(line for line in original if line[:1] == "x")
