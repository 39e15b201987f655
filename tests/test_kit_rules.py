# ----------------------------------------------------------------------------
# test_kit_rules.py    Known-margin layouts for the kit rule script
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import kit_rules  # noqa: E402

DBU = 0.001


# ============================================================================
# Drawn cases
# ============================================================================

def draw(path, shapes):
    """Write a one-cell GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("case")
    for (layer, datatype), x1, y1, x2, y2 in shapes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU)))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(kit_rules.ACTIV, x1, y1, x2, y2), (kit_rules.PSD, x1, y1, x2, y2)]


def nplus(x1, y1, x2, y2):
    return [(kit_rules.ACTIV, x1, y1, x2, y2)]


def row(rows, name):
    return next(entry for entry in rows if entry[0] == name)


M1 = (8, 0)
M2 = (10, 0)


# ============================================================================
# LU.b
# ============================================================================

def test_tie_distance_known_margin(tmp_path):
    # the far edge of the N+ area is 17 um from the tie's near edge
    gds = draw(tmp_path / "tie.gds", nplus(0, 0, 2, 2) + tie(17, 0, 18, 2))
    _, rows = kit_rules.measure(gds)
    _, distance, margin, _ = row(rows, "LU.b")
    assert distance == pytest.approx(17.0, abs=0.01)
    assert margin == pytest.approx(3.0, abs=0.01)


def test_tie_distance_measures_the_far_end_of_a_long_area(tmp_path):
    # the kit's deck passes this one because the area touches the grown tie
    gds = draw(tmp_path / "long.gds", nplus(0, 0, 40, 1) + tie(-2, 0, -1, 1))
    _, rows = kit_rules.measure(gds)
    _, distance, margin, _ = row(rows, "LU.b")
    assert distance == pytest.approx(41.0, abs=0.01)
    assert margin == pytest.approx(-21.0, abs=0.01)


def test_tie_distance_diagonal_is_euclidean(tmp_path):
    gds = draw(tmp_path / "diagonal.gds", nplus(0, 0, 1, 1) + tie(13, 13, 14, 14))
    _, rows = kit_rules.measure(gds)
    assert row(rows, "LU.b")[1] == pytest.approx(13 * math.sqrt(2), abs=0.02)


def test_nplus_inside_nwell_is_not_counted(tmp_path):
    gds = draw(tmp_path / "nwell.gds", nplus(0, 0, 2, 2) + [(kit_rules.NWELL, -1, -1, 3, 3)] + tie(60, 0, 61, 1))
    _, rows = kit_rules.measure(gds)
    assert row(rows, "LU.b")[2] is None


def test_tie_violation_fails(tmp_path, capsys):
    gds = draw(tmp_path / "far.gds", nplus(0, 0, 2, 2) + tie(27, 0, 28, 2))
    assert kit_rules.main([str(gds)]) == 1
    assert "LU.b" in capsys.readouterr().out


def test_missing_tie_is_infinite(tmp_path):
    gds = draw(tmp_path / "notie.gds", nplus(0, 0, 2, 2))
    _, rows = kit_rules.measure(gds)
    assert math.isinf(row(rows, "LU.b")[1])
    assert kit_rules.main([str(gds)]) == 1


# ============================================================================
# Wide-metal spacing
# ============================================================================

def test_metal1_spacing_known_margin(tmp_path):
    # a 1 um line and a 0.2 um line side by side over 5 um, 0.25 um apart
    gds = draw(tmp_path / "m1.gds", [(M1, 0, 0, 1, 5), (M1, 1.25, 0, 1.45, 5)] + tie(0, 10, 1, 11))
    _, rows = kit_rules.measure(gds)
    _, gap, margin, _ = row(rows, "M1.e")
    assert gap == pytest.approx(0.25, abs=1e-6)
    assert margin == pytest.approx(0.03, abs=1e-6)
    assert kit_rules.main([str(gds)]) == 0


def test_two_wide_lines_are_measured(tmp_path):
    # two 0.4 um Metal2 lines, both wide, 0.3 um apart over 5 um
    gds = draw(tmp_path / "pair.gds", [(M2, 0, 0, 0.4, 5), (M2, 0.7, 0, 1.1, 5)])
    _, rows = kit_rules.measure(gds)
    _, gap, margin, _ = row(rows, "M2.e")
    assert gap == pytest.approx(0.3, abs=1e-6)
    assert margin == pytest.approx(0.06, abs=1e-6)


def test_short_run_is_not_counted(tmp_path):
    # 0.2 um apart, but only over 0.8 um of run
    gds = draw(tmp_path / "run.gds", [(M1, 0, 0, 1, 5), (M1, 1.2, 0, 1.4, 0.8)])
    _, rows = kit_rules.measure(gds)
    assert row(rows, "M1.e")[2] == pytest.approx(kit_rules.PROBE_UM)


def test_narrow_lines_have_no_wide_rule(tmp_path):
    gds = draw(tmp_path / "narrow.gds", [(M1, 0, 0, 0.3, 5), (M1, 0.5, 0, 0.8, 5)])
    _, rows = kit_rules.measure(gds)
    assert row(rows, "M1.e")[2] is None


def test_metal2_spacing_violation_fails(tmp_path):
    gds = draw(tmp_path / "m2.gds", [(M2, 0, 0, 0.5, 5), (M2, 0.72, 0, 0.92, 5)])
    _, rows = kit_rules.measure(gds)
    assert row(rows, "M2.e")[2] == pytest.approx(-0.02, abs=1e-6)
    assert kit_rules.main([str(gds)]) == 1


@pytest.mark.parametrize("order", ["tight_first", "tight_last"])
def test_worst_gap_in_either_order(tmp_path, order):
    tight = [(M1, 0, 0, 1, 5), (M1, 1.23, 0, 1.43, 5)]
    loose = [(M1, 10, 0, 11, 5), (M1, 11.5, 0, 11.7, 5)]
    shapes = tight + loose if order == "tight_first" else loose + tight
    _, rows = kit_rules.measure(draw(tmp_path / f"{order}.gds", shapes))
    assert row(rows, "M1.e")[1] == pytest.approx(0.23, abs=1e-6)


@pytest.mark.parametrize("order", ["spacing_worse", "tie_worse"])
def test_worst_rule_in_either_order(tmp_path, order):
    if order == "spacing_worse":
        shapes = nplus(0, 0, 2, 2) + tie(10, 0, 11, 2) + [(M1, 0, 10, 1, 15), (M1, 1.23, 10, 1.43, 15)]
        expected = "M1.e"
    else:
        shapes = nplus(0, 0, 2, 2) + tie(19.9, 0, 21, 2) + [(M1, 0, 10, 1, 15), (M1, 1.5, 10, 1.7, 15)]
        expected = "LU.b"
    _, rows = kit_rules.measure(draw(tmp_path / f"{order}.gds", shapes))
    assert kit_rules.worst(rows)[0] == expected


# ============================================================================
# Bad input
# ============================================================================

def test_missing_file_fails(tmp_path, capsys):
    assert kit_rules.main([str(tmp_path / "absent.gds")]) == 1
    assert "error" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream file")
    assert kit_rules.main([str(garbled)]) == 1
