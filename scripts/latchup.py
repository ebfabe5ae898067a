"""Latch-up tie reach of a drawn cell, as the kit's rule LU.b reads.

SG13G2 Layout Rules, 7.2 Latch-up, LU.b: every portion of N+Activ inside PWell lies within
20 um of a pSD-PWell tie. The kit's KLayout deck flags an N+Activ shape only when no part of it
comes within reach of a tie, so a long device with one end near a tie passes there. This
measures each part: it grows the ties by a distance and asks what N+Activ is left outside.

The layers are derived as the kit's deck derives them:
  PWell     the cell's extent less NWell, PWell block and the DigiSub edge
  N+Activ   Activ less pSD and nSD block, inside PWell
  tie       Activ with pSD, inside PWell

Usage: latchup.py [--limit UM] GDS [GDS ...]
Prints, for each cell, the farthest N+Activ part from a tie and the places beyond the limit,
and exits 1 if any cell has a part beyond it, 2 on an input it cannot read.
"""

import argparse
import math
import os
import sys

import klayout.db as pya

LIMIT_UM = 20.0
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (60, 0)
SIDES = 64  # sides of the polygon that stands for a circle of reach, drawn inside it: at 20 um it
# falls short of the circle by 0.025 um at most, so the figure errs long
TOLERANCE_UM = 0.01


class InputError(Exception):
    pass


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return pya.Region()
    result = pya.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def layers(path):
    """Return (cell name, dbu, N+Activ region, tie region) of the GDS's one top cell."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable layout ({error})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, expected one")
    cell = tops[0]
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise InputError(f"{path}: no Activ in cell {cell.name}")
    extent = pya.Region(cell.bbox())
    digisub = region(layout, cell, DIGISUB)
    digisub_edge = digisub - digisub.sized(-1)
    pwell = extent - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL) - digisub_edge
    psd = region(layout, cell, PSD)
    nactiv = activ - (psd + region(layout, cell, NSD_BLOCK))
    return cell.name, layout.dbu, nactiv & pwell, (activ & psd) & pwell


def reach(ties, distance):
    """Ties grown by distance (database units) in every direction, slightly inside the circle."""
    circle = pya.Polygon([
        pya.Point(round(distance * math.cos(2 * math.pi * k / SIDES)),
                  round(distance * math.sin(2 * math.pi * k / SIDES)))
        for k in range(SIDES)
    ])
    grown = ties.minkowski_sum(circle)
    grown.merge()
    return grown


def outside(nact, ties, distance):
    return nact - reach(ties, distance)


def farthest(nact, ties, dbu):
    """Farthest distance (um) of any N+Activ part from a tie, or None with no N+Activ;
    infinity when there is N+Activ but no tie."""
    if nact.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    low, high = 0.0, 1.0
    while not outside(nact, ties, high / dbu).is_empty():
        low, high = high, high * 2
        if high > 1e5:
            return math.inf
    while high - low > TOLERANCE_UM:
        middle = (low + high) / 2
        if outside(nact, ties, middle / dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def check(path, limit):
    """Return (cell, farthest um or None, places (x, y) um of parts beyond limit)."""
    name, dbu, nact, ties = layers(path)
    worst = farthest(nact, ties, dbu)
    places = []
    if worst is not None and worst > limit:
        for polygon in outside(nact, ties, limit / dbu).each():
            centre = polygon.bbox().center()
            places.append((round(centre.x * dbu, 3), round(centre.y * dbu, 3)))
    return name, worst, sorted(places)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--limit", type=float, default=LIMIT_UM, help="LU.b limit, um (20)")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    if not args.limit > 0:
        parser.error("--limit must be above 0")
    status = 0
    for path in args.gds:
        try:
            name, worst, places = check(path, args.limit)
        except InputError as error:
            print(f"latchup: {error}", file=sys.stderr)
            return 2
        if worst is None:
            print(f"{name}: LU.b no N+Activ in PWell")
            continue
        figure = "no tie" if math.isinf(worst) else f"{worst:.2f} um"
        verdict = "FAIL" if places else "pass"
        print(f"{name}: LU.b farthest N+Activ from a tie {figure} (at most {args.limit:g}) {verdict}")
        for x, y in places:
            print(f"{name}: LU.b beyond {args.limit:g} um at ({x}, {y})")
        if places:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
