# ==============================================================================
# picture.py -- renders the comparator core layout as a PNG
# ==============================================================================
# Run as $PYTHON_EXE layout/picture.py GDS PNG (make picture). It writes the
# picture of doc/comparator_core.png from the GDS that the layout script made.

import sys

import klayout.lay as lay

WIDTH = 800

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()

box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
height = int(WIDTH * box.height() / box.width()) + 1
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(png, WIDTH, height)
