#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kit_rules.py    Latch-up tie distance and wide-metal spacing margins
# ----------------------------------------------------------------------------

"""Print the worst margin of LU.b and of the wide-metal spacing rules in a GDS.

The kit's DRC deck stays the gate. Its LU.b only asks that each N+ area touch
a tie grown by 20 um, so a long N+ area with a tie at one end passes there.
This script measures the farthest point of every N+ area from its nearest tie.
"""

import argparse
import math
import sys

import klayout.db as db

# ============================================================================
# Kit layers and rules
# ============================================================================

ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_UM = 20.0

# name, layer, width above which a line is wide, parallel run above which the
# rule applies, least space beside a wide line (um)
SPACING_RULES = [
    ("M1.e",   (8, 0),   0.30,  1.0, 0.22),
    ("M1.f",   (8, 0),  10.0,  10.0, 0.60),
    ("M2.e",   (10, 0),  0.39,  1.0, 0.24),
    ("M2.f",   (10, 0), 10.0,  10.0, 0.60),
    ("M3.e",   (30, 0),  0.39,  1.0, 0.24),
    ("M3.f",   (30, 0), 10.0,  10.0, 0.60),
    ("M4.e",   (50, 0),  0.39,  1.0, 0.24),
    ("M4.f",   (50, 0), 10.0,  10.0, 0.60),
    ("M5.e",   (67, 0),  0.39,  1.0, 0.24),
    ("M5.f",   (67, 0), 10.0,  10.0, 0.60),
    ("TM2.bR", (134, 0), 5.0,  50.0, 5.00),
]

# space probed beyond each rule's value; wider gaps print as at least this
PROBE_UM = 2.0

# resolution of the tie distance search
RESOLUTION_UM = 0.005


class LayoutError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def load(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: cannot read ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(layer[0], layer[1])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ============================================================================
# LU.b: farthest N+ point from a substrate tie
# ============================================================================

def disc(radius):
    """A 64-gon inside a circle of the radius, so a grown tie never claims too much."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                       round(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)]
    return db.Polygon(points)


def tie_distance(layout, top):
    """Worst distance in um from any N+ point in the p-well to a tie, or None without N+."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    not_pwell = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)

    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) - not_pwell
    ties = (activ & psd) - not_pwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    def covered(distance_um):
        radius = distance_um / layout.dbu
        if radius < 1:
            return (nplus - ties).is_empty()
        return (nplus - ties.minkowski_sum(disc(radius))).is_empty()

    low, high = 0.0, LU_B_UM + 1.0
    while not covered(high):
        high *= 2
        if high > 1e4:
            return math.inf
    while high - low > RESOLUTION_UM:
        middle = 0.5 * (low + high)
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


# ============================================================================
# Wide-metal spacing
# ============================================================================

def spacing(layout, top, layer, wide_um, run_um, space_um):
    """Least space in um beside a wide line over a long run, or None without wide lines.

    The wide part is the line opened by half the width, as the kit's deck derives it.
    A gap wider than the probe returns math.inf.
    """
    metal = region(layout, top, layer)
    half = round(0.5 * wide_um / layout.dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None

    # Every space of the layer, kept where one side is an edge of a wide part.
    # A separation check of the layer against its wide part reports nothing
    # where the neighbour is wide too, because each wide shape overlaps its
    # own line.
    probe = round((space_um + PROBE_UM) / layout.dbu)
    run = round(run_um / layout.dbu) + 1
    pairs = metal.space_check(probe, False, db.Region.Projection, None, run, None)
    gaps = [pair.distance() * layout.dbu for pair in pairs.each()
            if not db.Edges([pair.first, pair.second]).interacting(wide).is_empty()]
    return min(gaps) if gaps else math.inf


# ============================================================================
# Report
# ============================================================================

def measure(path):
    """Rows of (rule, figure in um, margin in um or None, text) for one GDS."""
    layout, top = load(path)
    rows = []

    distance = tie_distance(layout, top)
    if distance is None:
        rows.append(("LU.b", None, None, "no N+ area outside an NWell"))
    else:
        rows.append(("LU.b", distance, LU_B_UM - distance,
                     f"farthest N+ point {distance:.3f} um from a tie, limit {LU_B_UM:.1f} um"))

    for name, layer, wide_um, run_um, space_um in SPACING_RULES:
        gap = spacing(layout, top, layer, wide_um, run_um, space_um)
        if gap is None:
            rows.append((name, None, None, f"no line wider than {wide_um} um"))
        elif math.isinf(gap):
            rows.append((name, gap, PROBE_UM,
                         f"no neighbour within {space_um + PROBE_UM:.2f} um of a wide line"))
        else:
            rows.append((name, gap, gap - space_um,
                         f"least space {gap:.3f} um beside a wide line, limit {space_um:.2f} um"))
    return top.name, rows


def worst(rows):
    """The row with the least margin, or None where no rule found anything to measure."""
    measured = [row for row in rows if row[2] is not None]
    return min(measured, key=lambda row: row[2]) if measured else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    failed = False
    for path in args.gds:
        try:
            cell, rows = measure(path)
        except LayoutError as error:
            print(f"error: {error}")
            failed = True
            continue

        print(f"{cell} ({path})")
        for name, _, margin, text in rows:
            shown = "   n/a" if margin is None else f"{margin:+7.3f}"
            print(f"  {name:<7} margin {shown} um  {text}")
            if margin is not None and margin < 0:
                failed = True
        least = worst(rows)
        if least is not None:
            print(f"  worst   {least[0]} margin {least[2]:+.3f} um")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
