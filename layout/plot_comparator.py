# comparator layout picture

import klayout.db as db
import klayout.lay as lay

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

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(both, False)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, dither in STYLE:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = 5 if dither else 2
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
box = top.dbbox()
view.save_image(PNG, 720, max(240, round(720 * box.height() / box.width()) + 40))
print(f"plot_comparator: wrote {PNG}")
