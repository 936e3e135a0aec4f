# render.py: draws docs/plots/a1_layout.png from build/layout/a1_core.gds with the kit's KLayout layer colours.
# Run by KLayout in batch (`make layout-png`):
#   klayout -b -r layout/render.py -rd gds=build/layout/a1_core.gds -rd png=docs/plots/a1_layout.png
import os
import pya

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(f"{pdk}/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = 900
view.save_image(png, int(height * box.width() / box.height()) + 20, height)
