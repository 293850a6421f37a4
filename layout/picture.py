# ============================================================================
# picture.py    picture of the drawn core with the kit's colours
# ============================================================================
import os

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

outline = view.active_cellview().cell.dbbox()
width = 800
view.save_image(target, width, round(width * outline.height() / outline.width()))
