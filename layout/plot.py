import os

import pya

view = pya.LayoutView()
view.load_layout(gds)  # noqa: F821, given by klayout -rd
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Without a box, the column's lower tie row and its first four rows, where the row mirroring shows.
corners = [float(value) for value in globals().get("box", "-0.6,-1.2,4.95,8.3").split(",")]
width, height = (int(value) for value in globals().get("size", "620,1060").split(","))
view.zoom_box(pya.DBox(*corners))
view.save_image(png, width, height)  # noqa: F821
