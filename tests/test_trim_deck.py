import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from common import MONOSTABLE_PATH, monostable_deck  # noqa: E402
from loop_dc import monostable_first  # noqa: E402


def instance_lines(text, name=None):
    lines = text.split("\n")
    if name:
        start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
        end = next(index for index, line in enumerate(lines) if index > start and line.lower().startswith(".ends"))
        lines = lines[start + 1:end]
    return [line for line in lines if line[:1].lower() == "x"]


def names(lines):
    return [line.split()[0].lower() for line in lines]


def test_both_decks_draw_the_monostable_path_first():
    moved = names(instance_lines(monostable_first((ROOT / "spice" / "lecmono.spice").read_text()), "lecmono"))
    alone = names(instance_lines(monostable_deck("test", "header.spice", "cells.spice")))
    assert moved[:len(MONOSTABLE_PATH)] == MONOSTABLE_PATH
    assert alone[:len(MONOSTABLE_PATH)] == MONOSTABLE_PATH


def test_reordered_macro_keeps_every_instance_line():
    original = (ROOT / "spice" / "lecmono.spice").read_text()
    moved = instance_lines(monostable_first(original), "lecmono")
    assert sorted(moved) == sorted(instance_lines(original, "lecmono"))
