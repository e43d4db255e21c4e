# generates doc/ota1_layout.png, doc/ota2_layout.png and doc/comparator_layout.png
# from the drawn blocks in build/gds
import os
import pya

# longer side in pixels
SIZES = {"ota1": 1000, "ota2": 900, "comparator": 900}

for block, size in SIZES.items():
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(f"build/gds/{block}.gds", 0)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    scale = size / max(box.width(), box.height())
    view.save_image_with_options(f"doc/{block}_layout.png", round(box.width() * scale), round(box.height() * scale),
                                 0, 1, 0, box.enlarged(2.0, 2.0), False)
