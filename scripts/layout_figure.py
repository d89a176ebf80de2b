import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# Implants and markers hide the devices at this scale
hidden = {"pSD", "nSD", "EXTBlock", "SalBlock", "ThickGateOx", "HeatRes", "NWell", "Substrate"}
for layer in view.each_layer():
    if layer.name.split(".")[0] in hidden:
        layer.visible = False

# Room on the right for the port names
box = view.active_cellview().cell.dbbox()
view.zoom_box(db.DBox(box.left - 2, box.bottom - 2, box.right + 14, box.top + 2))
view.save_image(png, 900, 1800)
print(f"layout: drew {png}")
