# generates doc/ota1_layout.png from build/gds/ota1.gds
import os
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout("build/gds/ota1.gds", 0)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
box = view.active_cellview().cell.dbbox()
width = 1000
view.save_image_with_options("doc/ota1_layout.png", width, round(width * box.height() / box.width()),
                             0, 1, 0, box.enlarged(2.0, 2.0), False)
