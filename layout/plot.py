import os

import pya

view = pya.LayoutView()
view.load_layout(gds)  # noqa: F821, given by klayout -rd
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# lower tie row and the first four rows, where the row mirroring shows
view.zoom_box(pya.DBox(-0.6, -1.2, 4.95, 8.3))
view.save_image(png, 620, 1060)  # noqa: F821
