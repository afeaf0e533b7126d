# Generates doc/layout.png from build/gds/mixer_core.gds: klayout -b -r doc/layout_png.py
import os

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout("build/gds/mixer_core.gds", True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image("doc/layout.png", 640, 900)
