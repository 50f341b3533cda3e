import os

import pya

# The drawn core for the documentation, the replica column on the left and the other cells
# stacked beside it. Run after make layout:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/core_picture.py

GAP = 5.0

layout = pya.Layout()
top = layout.create_cell("drawn_core")


def place(name, x, y):
    part = pya.Layout()
    part.read(f"build/gds/{name}.gds")
    target = layout.create_cell(name)
    target.copy_tree(part.cell(name))
    box = target.dbbox()
    top.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(x - box.left, y - box.bottom)))
    return box


column = place("replica_col", 0, 0)
y = 0
for name in ["precharge", "sense_amp", "rep_cmp"]:
    y += place(name, column.width() + GAP, y).height() + GAP

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = top.dbbox()
view.save_image("doc/drawn_core.png", 900, int(900 * box.height() / box.width()))
