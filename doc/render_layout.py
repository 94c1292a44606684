# ----------------------------------------------------------------------------
# render_layout.py   PNG of the drawn throw for the datasheet
# ----------------------------------------------------------------------------
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/render_layout.py \
#     -rd gds=build/layout/sw_throw.gds -rd png=doc/sw_throw_layout.png

import os
import pya

gds = globals().get("gds", "build/layout/sw_throw.gds")
png = globals().get("png", "doc/sw_throw_layout.png")
width_px = 700

view = pya.LayoutView()
technology = pya.Technology.technology_by_name("sg13g2")
view.load_layout(gds, technology.load_layout_options, "sg13g2")
view.load_layer_props(os.path.join(technology.base_path(), "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# devices and the first metals only, so the picture stays readable
keep = {"Activ.drawing", "GatPoly.drawing", "Metal1.drawing", "Metal3.drawing",
        "Metal5.drawing", "TopMetal1.drawing", "MIM.drawing", "NWell.drawing",
        "nBuLay.drawing", "RES.drawing"}
for layer in view.each_layer():
    layer.visible = layer.name in keep

box = view.active_cellview().cell.dbbox()
height_px = int(width_px * box.height() / box.width())
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(png, width_px, height_px)
print(f"generated {png} from {gds} by doc/render_layout.py")
