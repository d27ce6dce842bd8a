# =============================================================================
# snapshot.py  PNG picture of a GDS with the kit's layer colours
# =============================================================================
# klayout -zz -rd gds=IN.gds -rd png=OUT.png [-rd width=800] -r layout/snapshot.py
import os

import klayout.lay as lay

GDS = globals().get("gds") or "build/gds/purif_opamp.gds"
PNG = globals().get("png") or "doc/opamp_layout.png"
WIDTH = int(globals().get("width") or 800)
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# Layers that only clutter a picture at this scale
HIDDEN = {"Cont", "Via1", "Via2", "Via3", "Via4", "Vmim", "TEXT", "HeatTrans", "HeatRes",
          "ThickGateOx", "pSD", "nBuLay", "EXTBlock", "SalBlock", "Substrate"}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()

for layer in view.each_layer():
    name = layer.name or ""
    layer.visible = name.endswith(".drawing") and name.split(".")[0] not in HIDDEN

box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, box.enlarged(1.0, 1.0), False)
print(f"wrote {PNG}: {WIDTH} x {height}")
