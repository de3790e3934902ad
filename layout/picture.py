# Generates doc/layout_CELL.png from build/gds/CELL.gds with the kit's layer colours
# klayout -b -r layout/picture.py -rd cell=dac
import os

import pya

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech")
WIDTH = 480

view = pya.LayoutView()
view.load_layout(f"build/gds/{cell}.gds", True)
view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
view.zoom_box(box)
view.save_image(f"doc/layout_{cell}.png", WIDTH, int(WIDTH * box.height() / box.width()))
