import os

import pya

# doc/bindr_pass.png is generated here from the drawn GDS (make picture)
KIT_LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
PICTURES = {"bindr_pass": "doc/bindr_pass.png", "bindr_driver": "doc/bindr_driver.png",
            "bindr_ota": "doc/bindr_ota.png", "bindr_bias": "doc/bindr_bias.png",
            "bindr_divider": "doc/bindr_divider.png", "bindr_comp": "doc/bindr_comp.png",
            "bindr_ls": "doc/bindr_ls.png",
            "bindr_monitor": "doc/bindr_monitor.png"}
SIZE = 480

for cell, picture in PICTURES.items():
    view = pya.LayoutView()
    view.load_layout(f"build/gds/{cell}.gds", False)
    view.load_layer_props(KIT_LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, SIZE, SIZE)
    print(f"{cell}: {picture}")
