import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

for cell in ("rebquad_sine", "rebquad_cosine", "rebquad_combiner"):
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds")
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(f"doc/layout_{cell}.png", 900, 900)
