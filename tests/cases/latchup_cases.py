"""Write the small layouts that test scripts/latchup.py, one GDS a case, into a folder.

Each case is drawn with the layers that the check reads: Activ (1/0), pSD (14/0) and NWell
(31/0). A tie is a 1 um square of Activ under pSD with its lower left corner at the origin.
The distance in each name is the farthest N+Activ part from that tie, in um.

Usage: latchup_cases.py FOLDER
"""

import os
import sys

import klayout.db as pya

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def draw(folder, name, boxes):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for pair, (x1, y1, x2, y2) in boxes:
        cell.shapes(layout.layer(*pair)).insert(pya.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(folder, name + ".gds"))


TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1))]

CASES = {
    # a bar whose far end is 19.5 um from the tie's edge
    "bar_19p5": TIE + [(ACTIV, (10, 0, 20.5, 1))],
    # the same bar 1.5 um longer: its near end is in reach, its far end is not
    "bar_21": TIE + [(ACTIV, (10, 0, 22, 1))],
    # a square off the diagonal: 15 um in x and y from the tie's corner, 21.21 um away
    "diagonal_21p21": TIE + [(ACTIV, (15, 15, 16, 16))],
    # two squares, 15 and 21 um out, drawn in either order
    "pair_near_first_21": TIE + [(ACTIV, (15, 0, 16, 1)), (ACTIV, (21, 0, 22, 1))],
    "pair_far_first_21": TIE + [(ACTIV, (21, 0, 22, 1)), (ACTIV, (15, 0, 16, 1))],
    # N+Activ 5 um out, and more 60 um out in an NWell, which LU.b does not count
    "in_nwell_5": TIE + [(ACTIV, (5, 0, 6, 1)), (ACTIV, (60, 0, 61, 1)), (NWELL, (58, -2, 63, 3))],
    # the near tie is in an NWell and so no substrate tie; the other tie is 24 um out
    "tie_in_nwell_24": [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1)), (NWELL, (-2, -2, 3, 3)),
                        (ACTIV, (10, 0, 11, 1)),
                        (ACTIV, (34, 0, 35, 1)), (PSD, (34, 0, 35, 1))],
    # N+Activ and no tie at all
    "no_tie": [(ACTIV, (0, 0, 1, 1))],
    # a tie and no Activ without pSD
    "tie_only": TIE,
    # no Activ at all
    "no_activ": [(NWELL, (0, 0, 5, 5))],
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, boxes in CASES.items():
        draw(folder, name, boxes)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
