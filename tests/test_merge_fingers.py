import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import merge_fingers  # noqa: E402

FINGERS = """.subckt cell a b c vss
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
C0 a vss 1.5f
X1 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X3 a h b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=1u l=2u pre_layout=0
X5 c g b vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
.ends cell
""".splitlines(keepends=True)


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def values(fields):
    return dict(item.split("=") for item in fields[6:])


def test_parallel_fingers_in_either_orientation_become_one_device():
    merged = merge_fingers.merge(FINGERS)
    first = devices(merged)[0]
    assert first[:6] == ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"]
    assert values(first)["ng"] == "3"
    assert float(values(first)["w"]) == pytest.approx(6e-6)
    assert float(values(first)["ad"]) == pytest.approx(1.14e-12)
    assert values(first)["l"] == "2u"


def test_other_gate_width_or_device_stays_apart():
    names = [fields[0] for fields in devices(merge_fingers.merge(FINGERS))]
    assert names == ["X0", "X3", "X4", "X5"]


def test_other_lines_pass_unchanged_and_in_order():
    merged = merge_fingers.merge(FINGERS)
    assert merged[0] == FINGERS[0]
    assert merged[2] == "C0 a vss 1.5f\n"
    assert merged[-1] == ".ends cell\n"


def test_a_device_without_width_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos l=2u\n"])


def test_a_garbled_value_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos w=2x l=2u\n", "X1 a g b vss sg13_lv_nmos w=2x l=2u\n"])
