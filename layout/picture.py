import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]

# Only the top cell's port labels are shown, not the generator's finger labels
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
for index in top.called_cells():
    for layer in layout.layer_indexes():
        layout.cell(index).shapes(layer).clear(db.Shapes.STexts)

view = lay.LayoutView()
view.set_config("grid-visible", "false")
view.show_layout(layout, False)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# The longer side is 1400 pixels, and the shorter keeps the block's aspect
box = top.dbbox()
if box.width() >= box.height():
    size = (1400, max(200, round(1400 * box.height() / box.width())))
else:
    size = (max(200, round(1400 * box.width() / box.height())), 1400)
view.save_image(png, *size)
