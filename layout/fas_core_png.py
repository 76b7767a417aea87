# ==========================================================================
# fas_core_png.py : picture of the core layout, in KLayout batch mode
# ==========================================================================
# klayout -zz -r layout/fas_core_png.py -rd gds=GDS -rd png=PNG

import os
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, 1200, round(1200 * box.height() / box.width()))
