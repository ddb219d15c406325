#!/usr/bin/env python3
"""Farthest N+ active from a substrate tie in a drawn block.

The kit's latch-up rule LU.b (SG13G2 layout rules, section Latch-up) allows at most 20 um from any
portion of N+ active outside the N-well to a substrate tie. The kit's KLayout deck flags only an N+
active that no tie comes within 20 um of at all, so a long device tied at its ends passes it while
its middle lies farther away. This measures every part.

    python3 scripts/substrate_ties.py build/layout/ring.gds [--limit 20]

N+ active is Activ (1/0) outside pSD (14/0) and NWell (31/0); a substrate tie is Activ inside pSD
and outside NWell. The distance is Euclidean: the ties are grown by a 64-sided polygon inscribed
in the circle, which is at most 0.12% short of the circle, so a figure never reads low. The
farthest distance is found by bisection to 0.005 um.

Exit 0 when every part is within the limit, 1 when some part is not (each such part is printed),
2 when the GDS is missing or unreadable or holds no N+ active.
"""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
LIMIT_UM = 20.0
SIDES = 64
RESOLUTION_UM = 0.005


class TieError(Exception):
    """The layout cannot be measured."""


def layers(path):
    """N+ active and substrate ties of the top cell, flattened and merged."""
    path = Path(path)
    if not path.is_file():
        raise TieError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise TieError(f"{path} is not a readable layout: {err}") from err
    tops = layout.top_cells()
    if len(tops) != 1:
        raise TieError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]

    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    if nplus.is_empty():
        raise TieError(f"{path} holds no N+ active outside an N-well")
    return top.name, layout.dbu, nplus, ties


def disk(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / SIDES)),
                       round(radius_dbu * math.sin(2 * math.pi * k / SIDES)))
              for k in range(SIDES)]
    return db.Polygon(points)


def beyond(nplus, ties, distance_um, dbu):
    """The parts of the N+ active farther than distance_um from every tie."""
    if ties.is_empty():
        return nplus.dup()
    reach = ties.minkowski_sum(disk(distance_um / dbu)).merged()
    return (nplus - reach).merged()


def farthest(nplus, ties, dbu):
    """Largest distance in um from a part of the N+ active to its nearest tie, and where: the
    centre of the leftmost, then lowest, part that lies that far (a layout drawn as two mirrored
    halves has two); the distance is None when the layout has no tie."""
    if ties.is_empty():
        return None, nplus.bbox().to_dtype(dbu).center()
    span = nplus.bbox() + ties.bbox()
    lo, hi = 0.0, math.hypot(span.width(), span.height()) * dbu + 1.0
    while hi - lo > RESOLUTION_UM:
        mid = (lo + hi) / 2.0
        if beyond(nplus, ties, mid, dbu).is_empty():
            hi = mid
        else:
            lo = mid
    parts = [poly.bbox().to_dtype(dbu).center() for poly in beyond(nplus, ties, lo, dbu).each()]
    return hi, min(parts, key=lambda point: (point.x, point.y))


def report(path, limit_um=LIMIT_UM):
    """Lines to print and the exit status."""
    name, dbu, nplus, ties = layers(path)
    distance, where = farthest(nplus, ties, dbu)
    lines = []
    if distance is None:
        lines.append(f"{name}: no substrate tie; N+ active centred at ({where.x:.2f}, {where.y:.2f})")
        return lines, 1
    lines.append(f"{name}: farthest N+ active from a substrate tie {distance:.2f} um "
                 f"at ({where.x:.2f}, {where.y:.2f}), limit {limit_um:g} um")
    far = beyond(nplus, ties, limit_um, dbu)
    for poly in far.each():
        lines.append(f"{name}: beyond {limit_um:g} um: {poly.bbox().to_dtype(dbu)}")
    return lines, (1 if not far.is_empty() else 0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--limit", type=float, default=LIMIT_UM, help="um (default 20)")
    args = parser.parse_args(argv)
    try:
        lines, status = report(args.gds, args.limit)
    except TieError as err:
        print(f"substrate_ties: {err}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
