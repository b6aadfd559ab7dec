# Picture of the drawn core for the documents
# klayout -zz -r doc/layout_png.py -rd out=doc/layout.png -rd files="build/layout/gh_levelshift.gds ..."
import os

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
files = globals().get("files", "").split()
target = globals().get("out", "doc/layout.png")

# blocks stacked top to bottom, 5 um apart
core = pya.Layout()
top = core.create_cell("core")
y = 0.0
for path in files:
    block = pya.Layout()
    block.read(path)
    cell = block.top_cell()
    copy = core.create_cell(cell.name)
    copy.copy_tree(cell)
    box = copy.dbbox()
    shift = pya.DVector(-box.left, y - box.top)
    top.insert(pya.DCellInstArray(copy.cell_index(), pya.DTrans(shift)))
    y -= box.height() + 5.0

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.show_layout(core, False)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = top.dbbox()
view.save_image(target, 1200, max(200, int(1200 * box.height() / box.width())))
