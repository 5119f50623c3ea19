#!/usr/bin/env python3
"""Measure the kit's latch-up rule LU.b and its wide-metal spacing rules on a GDS."""

import math
import os
import sys

import klayout.db as db

# layers (gds layer, datatype)
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}

# values in um from SG13G2 Layout Rules, 7.2.2 (LU.b)
TIE_REACH = 20.0

# values in um from SG13G2 Layout Rules, 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR)
# (check, metal, wider than, run above, space)
WIDE_SPACE = [("wide_space_metal1", "metal1", 0.3, 1.0, 0.22), ("wide10_space_metal1", "metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_SPACE += [(f"wide_space_metal{number}", f"metal{number}", 0.39, 1.0, 0.24),
                   (f"wide10_space_metal{number}", f"metal{number}", 10.0, 10.0, 0.6)]
WIDE_SPACE.append(("wide_space_topmetal2", "topmetal2", 5.0, 50.0, 5.0))

# Readings where the rule text leaves room, taken from the layout rules document where it decides.
# The run is the length over which the two facing edges overlap when projected onto each other.
# "Wider than" and "more than" are strict, and a space equal to the rule's value passes.
# A line is wide where a square just larger than the width fits inside it, so only the wide part
# of a shape counts, and its neighbour can be any shape of the same metal, a notch included.
# TopMetal2 inside IND is not checked (TM2.bR, note 1).
# The layers of LU.b are derived as in SG13G2 Layout Rules, 4.2: PWell is NOT (NWell OR PWell:block)
# OR PWell:drawing over the top cell's extent, N+Activ is Activ AND nSD with nSD = NOT (pSD OR
# nSD:block) OR nSD:drawing, and a substrate tie is Activ AND pSD AND PWell.
# Every point of N+Activ in PWell must lie within 20 um, straight line, of some substrate tie.
# The kit's own deck flags only N+ shapes that no tie reaches at all, whereas the rule reads
# "any portion", so every part beyond 20 um is flagged here.
# A guard ring is a tie like any other and gives no exemption to what it encloses, so the middle
# of a large ring fails. A tie counts whatever well region it sits in.


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disc(radius, dbu, points=256):
    # draw the pen around the circle, so a point at exactly the reach never fails (excess under 2 nm)
    outer = radius / math.cos(math.pi / points) / dbu
    corners = []
    for step in range(points):
        angle = 2 * math.pi * (step + 0.5) / points
        corners.append(db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle))))
    return db.Polygon(corners)


def lu_b(layout, cell):
    dbu = layout.dbu
    extent = db.Region(cell.bbox())
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)

    # derived layers
    pwell = (extent - (region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK))) + region(layout, cell, PWELL)
    nsd = (extent - (psd + region(layout, cell, NSD_BLOCK))) + region(layout, cell, NSD)
    nplus = activ & nsd & pwell
    ties = activ & psd & pwell

    # parts beyond reach
    far = nplus - ties.minkowski_sum(disc(TIE_REACH, dbu))
    far.merge()

    # worst place, by bisection on the reach to 1 nm
    if far.is_empty() or ties.is_empty():
        return far.count(), math.inf, far.bbox().center()
    low, high, place = TIE_REACH, TIE_REACH + cell.dbbox().perimeter(), far.bbox().center()
    while high - low > 0.001:
        middle = (low + high) / 2
        rest = far - ties.minkowski_sum(disc(middle, dbu))
        if rest.is_empty():
            high = middle
        else:
            low, place = middle, rest.bbox().center()
    return far.count(), (low + high) / 2, place


def wide_space(layout, cell, metal, width, run, space):
    dbu = layout.dbu
    lines = region(layout, cell, METALS[metal])
    half = round(width / 2 / dbu)
    candidates = lines - region(layout, cell, IND) if metal == "topmetal2" else lines
    wide = candidates.sized(-half).sized(half)

    # pairs closer than the space over a run above the limit
    pairs = lines.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                   round(run / dbu) + 1, None)
    worst, place = math.inf, None
    for pair in pairs.each():
        if pair.distance() < worst:
            worst, place = pair.distance(), pair.bbox().center()
    return pairs.count(), worst * dbu, place


def where(place, dbu):
    return f"{place.x * dbu:.3f}, {place.y * dbu:.3f}"


def fail(reason):
    print(f"rules: error ({reason})")
    sys.exit(2)


def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: rules.py GDS [TOPCELL]")
    path = sys.argv[1]
    if not os.path.isfile(path):
        fail(f"no file {path}")

    # layout and top cell
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {str(error).splitlines()[0]}")
    if len(sys.argv) == 3:
        cell = layout.cell(sys.argv[2])
        if cell is None:
            fail(f"no cell {sys.argv[2]} in {path}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            fail(f"{len(tops)} top cells in {path}, name one")
        cell = layout.cell(tops[0])
    layers = [ACTIV] + list(METALS.values())
    if all(region(layout, cell, layer).is_empty() for layer in layers):
        fail(f"cell {cell.name} has no Activ and no metal")

    # rules
    dbu = layout.dbu
    violations = 0
    count, worst, place = lu_b(layout, cell)
    violations += count
    if count:
        far = "no substrate tie" if math.isinf(worst) else f"worst {worst:.2f} um from a tie"
        print(f"lu_b = {count} ({far} at {where(place, dbu)})")
    else:
        print("lu_b = 0")
    for check, metal, width, run, space in WIDE_SPACE:
        count, worst, place = wide_space(layout, cell, metal, width, run, space)
        violations += count
        print(f"{check} = {count} (worst {worst:.3f} um at {where(place, dbu)})" if count else f"{check} = 0")

    print("rules: fail" if violations else "rules: pass")
    sys.exit(1 if violations else 0)


if __name__ == "__main__":
    main()
