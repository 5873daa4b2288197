# klayout -zz -r layout/render.py -rd gds=IN.gds -rd png=OUT.png
import os

import pya

WIDTH = 800
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# the height follows the cell, so the picture is not stretched
box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())

# the last argument is monochrome, which draws little more than GatPoly
view.save_image_with_options(png, WIDTH, height, 1, 1, 0, box, False)
