# comparator layout picture

import os
import sys

import klayout.db as db

# add this folder to sys.path, which klayout -r leaves out, to import the helpers
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plot_helpers import save_picture

CELLS = ("preamp", "latch")
GDS = globals().get("gds", "build/layout/{cell}.gds")
PNG = globals().get("png", "doc/comparator_layout.png")
SPACE = 6.0

# colours of the drawn layers, lowest first
STYLE = [((31, 0), 0x80c080, 1), ((1, 0), 0x40a040, 0), ((14, 0), 0xd0a040, 1), ((5, 0), 0xd04040, 0),
         ((128, 0), 0xff8080, 0), ((8, 0), 0x4060ff, 0), ((10, 0), 0xa060e0, 0),
         ((30, 0), 0x40c0e0, 0), ((50, 0), 0xe0c000, 0), ((67, 0), 0x808080, 1), ((126, 0), 0xc08040, 1)]

# both cells side by side in one layout, the preamp on the left
both = db.Layout()
both.dbu = 0.001
top = both.create_cell("comparator")
x = 0.0
for name in CELLS:
    part = db.Layout()
    part.read(GDS.format(cell=name))
    cell = both.create_cell(name)
    cell.copy_tree(part.top_cell())
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, -box.top))))
    x += box.width() + SPACE

save_picture(both, STYLE, PNG)
print(f"plot_comparator: wrote {PNG}")
