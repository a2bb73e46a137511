# ----------------------------------------------------------------------------
# plot.py : small PNG picture of the drawn lna_core
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE, which has the klayout module:
#   $PYTHON_EXE layout/plot.py build/layout/lna_core.gds doc/lna_core_layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------------
# Layers drawn, bottom to top
# ----------------------------------------------------------------------------

#          name     GDS layer  fill      stipple
LAYERS = [
    ("nwell",  (64, 20), 0x8c8c3c, 0),
    ("diff",   (65, 20), 0x3c9c3c, 0),
    ("tap",    (65, 44), 0x6cbc6c, 0),
    ("poly",   (66, 20), 0xc83232, 0),
    ("li",     (67, 20), 0x9696e6, 0),
    ("met1",   (68, 20), 0x4682dc, 0),
    ("met2",   (69, 20), 0xdc46dc, 0),
    ("met3",   (70, 20), 0x46c8c8, 0),
    ("capm",   (89, 44), 0x28786e, 0),
    ("met4",   (71, 20), 0xe6a03c, 0),
]

WIDTH_PX = 620          # picture width; height follows the cell
MAX_BYTES = 100_000     # the picture stays under 100 kB


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def main(argv):
    if len(argv) != 3:
        fail("usage: plot.py LAYOUT.gds PICTURE.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        fail(f"no layout at {gds}")

    # read and find the one top cell
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as err:
        fail(f"{gds} is not a readable GDS file: {err}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"{gds}: the top cell {tops[0].name} is empty")

    # view with solid fills, no hatching, so the picture stays small
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for name, (number, datatype), colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))

    height_px = int(WIDTH_PX * (box.height() + 2.0) / (box.width() + 2.0))
    view.save_image(png, WIDTH_PX, height_px)
    size = os.path.getsize(png) if os.path.isfile(png) else 0
    if size == 0:
        fail(f"KLayout wrote no picture at {png}")
    if size > MAX_BYTES:
        fail(f"{png} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {png} ({size} bytes, {WIDTH_PX} x {height_px} px)")


if __name__ == "__main__":
    main(sys.argv)
