# ----------------------------------------------------------------------------
# wells.py : a deep n-well and its ring, of known figures
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE, which has the klayout module:
#   $PYTHON_EXE tests/cases/layout/wells.py OUT.gds [no-dnwell]
#
# Writes the cell "wells" on the kit's GDS layers:
# - a deep n-well of 10 by 6 um at the origin
# - its n-well ring as four rectangles, 0.4 um outside the deep n-well and
#   1.03 um inside it: the tub is 10.8 by 6.8 um (73.44 um2, 35.2 um), the
#   p-well inside the ring 7.94 by 3.94 um (31.2836 um2, 23.76 um)
# - an n-well of 5 by 5 um apart from it, which is no part of the tub
# With "no-dnwell" the deep n-well is left out.

import sys

import klayout.db as db


def main(argv):
    if len(argv) not in (2, 3) or (len(argv) == 3 and argv[2] != "no-dnwell"):
        print("wells.py: error: usage: wells.py OUT.gds [no-dnwell]",
              file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("wells")
    dnwell = layout.layer(64, 18)
    nwell = layout.layer(64, 20)
    if len(argv) == 2:
        cell.shapes(dnwell).insert(db.DBox(0.0, 0.0, 10.0, 6.0))
    for box in ((-0.4, -0.4, 10.4, 1.03), (-0.4, 4.97, 10.4, 6.4),
                (-0.4, 1.03, 1.03, 4.97), (8.97, 1.03, 10.4, 4.97),
                (20.0, 0.0, 25.0, 5.0)):
        cell.shapes(nwell).insert(db.DBox(*box))
    layout.write(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
