# ----------------------------------------------------------------------------
# test_reduce.py    Parallel-device reduction of extracted netlists
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import reduce  # noqa: E402

CELL = [
    ".subckt cell a b c avdd",
    "X0 a g b avdd sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=1u pre_layout=0",
    "X1 b g a avdd sg13_hv_pmos ad=3p pd=4u as=1p ps=2u w=10u l=1u pre_layout=0",
    "X2 a g b avdd sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=1u pre_layout=0",
    "X3 a g b avdd sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=5u l=1u pre_layout=0",
    "X4 avdd avdd avdd avdd sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=1u pre_layout=0",
    "X5 a c avdd rppd l=10u w=0.5u",
    "C0 a b 1.5f",
    ".ends cell",
]


def test_parallel_fingers_merge_with_their_areas():
    lines, counts = reduce.reduce_lines(CELL)
    assert counts == [5, 2, 1]
    merged = [line for line in lines if line.startswith("X0 ")]
    assert len(merged) == 1
    words = dict(item.split("=") for item in merged[0].split()[6:])
    assert words["m"] == "3"
    assert float(words["ad"]) == pytest.approx(1e-12)
    assert float(words["as"]) == pytest.approx((3 + 3 + 1) * 1e-12 / 3)


def test_other_widths_resistors_and_capacitors_stay():
    lines, _ = reduce.reduce_lines(CELL)
    assert any(line.startswith("X3 ") and "w=5u" in line for line in lines)
    assert "X5 a c avdd rppd l=10u w=0.5u" in lines
    assert "C0 a b 1.5f" in lines
    assert not any(line.startswith("X4 ") for line in lines)


def test_continuation_lines_are_refused():
    with pytest.raises(ValueError):
        reduce.reduce_lines(CELL[:2] + ["+ m=2"] + CELL[2:])


def test_unparsed_values_are_refused():
    with pytest.raises(ValueError):
        reduce.reduce_lines([CELL[0], CELL[1].replace("ad=1p", "ad=1x"), CELL[-1]])
