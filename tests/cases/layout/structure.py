# ----------------------------------------------------------------------------
# structure.py : a small drawn structure with known counts, for counts.py
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE, which has the klayout module:
#   $PYTHON_EXE tests/cases/layout/structure.py OUT.gds [open-end | bare-finger]
#
# Writes the cell "structure" on the kit's GDS layers. It is not DRC clean
# and needs not be: it only has to carry a count known by construction.
#
# - four nfet fingers, W 1 um and L 0.15 um, on net gate1 (label on met1,
#   purpose 5), each finger end a poly pad with 2 licon: 16 licon on poly;
#   the lower pads hold theirs side by side, the upper pads (0.5 um wide)
#   along the finger, 0.35 um apart: 0.7 squares of head poly between them;
#   a li and met1 bar along each end with 3 mcon each (6), 2 via1 onto a
#   met2 pad and 1 via2 onto a met3 pad. With "open-end", the upper pad of
#   the first finger has no cut: 14 licon, one end open. With
#   "bare-finger", neither pad of the first finger has a cut: 12 licon,
#   and that finger's poly is off the net, which keeps 3 fingers.
# - source stripes at x 0.5, 2.5 and 4.5 um on net src (label on met3, pin
#   purpose 16): 2 licon each (6), 1 mcon each (3), 1 via1 each (3) onto a
#   met2 plate, 2 via2 onto a met3 plate 1.2 um wide with a notch that
#   leaves 0.7 um
# - drain stripe at x 1.5 um on net drn (label on met1): 2 licon, 1 mcon;
#   the drain at 3.5 um is not labelled
# - an n-well 10.3 um from the fingers' diffusion
# - a p-tap ring on vss, 0.3 um wide, its centre line a 13.7 by 8.7 um
#   rectangle (44.8 um): licon at the four corners and the middles of the
#   long sides (longest run 8.7 um), mcon at the two lower corners only
#   (longest run 31.1 um), label on met1

import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
}


def main(argv):
    variants = ("open-end", "bare-finger")
    if len(argv) not in (2, 3) or (len(argv) == 3 and argv[2] not in variants):
        print("structure.py: error: usage: structure.py OUT.gds "
              "[open-end | bare-finger]", file=sys.stderr)
        return 1
    out = argv[1]
    variant = argv[2] if len(argv) == 3 else ""

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("structure")
    idx = {name: layout.layer(*ld) for name, ld in LAYERS.items()}

    def box(name, x1, y1, x2, y2):
        cell.shapes(idx[name]).insert(db.DBox(x1, y1, x2, y2))

    def cut(name, x, y, size):
        h = size / 2
        box(name, x - h, y - h, x + h, y + h)

    def label(text, ln, dt, x, y):
        cell.shapes(layout.layer(ln, dt)).insert(db.DText(text, x, y))

    # fingers and their gate network
    box("diff", 0.3, 0.0, 4.7, 1.0)
    box("nsdm", 0.2, -0.1, 4.8, 1.1)
    for i, c in enumerate([1.0, 2.0, 3.0, 4.0]):
        box("poly", c - 0.075, -0.6, c + 0.075, 1.85)
        box("poly", c - 0.25, 1.15, c + 0.25, 1.85)   # upper pad
        box("poly", c - 0.3, -0.6, c + 0.3, -0.15)    # lower pad
        bare = i == 0 and variant != ""
        for dy in (1.335, 1.685):
            if not bare:
                cut("licon", c, dy, 0.17)
        for dx in (-0.165, 0.165):
            if not (bare and variant == "bare-finger"):
                cut("licon", c + dx, -0.415, 0.17)
    for y1, y2 in ((1.2, 1.5), (-0.55, -0.25)):
        box("li", 0.5, y1, 4.5, y2)
        box("met1", 0.5, y1, 5.2, y2)
        for x in (1.0, 2.5, 4.0):
            cut("mcon", x, (y1 + y2) / 2, 0.17)
    box("met1", 4.9, -0.55, 5.2, 1.5)
    cut("via1", 5.05, 0.38, 0.15)
    cut("via1", 5.05, 0.68, 0.15)
    box("met2", 4.85, 0.2, 5.25, 0.9)
    cut("via2", 5.05, 0.55, 0.2)
    box("met3", 4.85, 0.2, 5.25, 0.9)
    label("gate1", 68, 5, 5.05, 1.35)

    # sources, drains
    for c in (0.5, 1.5, 2.5, 3.5, 4.5):
        cut("licon", c, 0.285, 0.17)
        cut("licon", c, 0.685, 0.17)
        box("li", c - 0.085, 0.15, c + 0.085, 0.85)
        cut("mcon", c, 0.485, 0.17)
        box("met1", c - 0.1, 0.1, c + 0.1, 0.9)
    for c in (0.5, 2.5, 4.5):
        cut("via1", c, 0.525, 0.15)
    box("met2", 0.3, 0.1, 4.7, 0.9)
    cut("via2", 1.1, 0.5, 0.2)
    cut("via2", 3.1, 0.5, 0.2)
    box("met3", -3.0, -0.2, -1.0, 1.0)
    box("met3", -1.0, -0.2, -0.5, 0.5)                # the notch, 0.7 um left
    box("met3", -0.5, -0.2, 4.6, 1.0)
    label("src", 70, 16, -2.5, 0.4)
    label("drn", 68, 5, 1.5, 0.5)

    # n-well, 10.3 um from the diffusion
    box("nwell", 15.0, -2.0, 20.0, 3.0)

    # p-tap ring on vss
    for x1, y1, x2, y2 in ((-5.0, -4.0, 9.0, -3.7), (-5.0, 4.7, 9.0, 5.0),
                           (-5.0, -4.0, -4.7, 5.0), (8.7, -4.0, 9.0, 5.0)):
        box("tap", x1, y1, x2, y2)
        box("li", x1, y1, x2, y2)
        box("psdm", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    for x, y in ((-4.85, -3.85), (8.85, -3.85), (8.85, 4.85), (-4.85, 4.85),
                 (2.0, -3.85), (2.0, 4.85)):
        cut("licon", x, y, 0.17)
    box("met1", -5.0, -4.0, 9.0, -3.7)
    cut("mcon", -4.85, -3.85, 0.17)
    cut("mcon", 8.85, -3.85, 0.17)
    label("vss", 68, 5, 0.0, -3.85)

    layout.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
