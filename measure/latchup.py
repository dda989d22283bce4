"""Latch-up distance of a drawn block: the parts of N+ Activ in the substrate that lie farther than the kit's
rule LU.b allows (20 um) from every substrate tie. The kit's KLayout deck flags an N+ Activ shape only when no
part of it comes within that distance, so a long shape with one far end passes there; this reads each part."""

import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
DISTANCE_UM = 20.0
# the reach of a tie is a polygon inscribed in the circle of the distance: it falls short of the distance by
# at most distance * (1 - cos(pi / SIDES)), 0.024 um at 20 um, and never reaches further
SIDES = 64


def far_parts(gds, distance=DISTANCE_UM):
    """Boxes (x1, y1, x2, y2) in um of N+ Activ outside NWell farther than distance from P+ Activ outside NWell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def layer(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()

    activ, psd, nwell = layer(ACTIV), layer(PSD), layer(NWELL)
    ties = (activ & psd) - nwell
    if ties.is_empty():
        raise ValueError(f"{gds}: no substrate tie")
    radius = distance / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    far = (activ - psd - nwell) - ties.minkowski_sum(circle)
    return [tuple(round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
            for box in (polygon.bbox() for polygon in far.each())]


def main(paths):
    if not paths:
        print("usage: python -m measure.latchup GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            parts = far_parts(path)
        except (RuntimeError, ValueError) as error:
            print(f"{path}: {error}", file=sys.stderr)
            return 2
        for part in parts:
            print(f"{path}: N+ Activ farther than {DISTANCE_UM} um from a substrate tie at {part}")
        print(f"{path}: far_parts = {len(parts)}")
        status = status or (1 if parts else 0)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
