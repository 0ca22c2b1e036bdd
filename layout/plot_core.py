# ======================================================================
# plot_core.py   Picture of the drawn core for the datasheet
# ======================================================================

import os

import pya

GDS = "build/gds/snola_core.gds"
PNG = "doc/snola_core.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# picture height follows the outline
box = view.active_cellview().cell.dbbox()
WIDTH = 1400
height = int(WIDTH * box.height() / box.width()) + 20
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, pya.DBox(), False)
print(f"{PNG} {os.path.getsize(PNG) // 1024} kB")
