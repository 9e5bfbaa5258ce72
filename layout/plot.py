# ============================================================================
# plot.py    Renders the drawn core to a small PNG
# ============================================================================

import os
import sys

import klayout.lay as lay

WIDTH  = 1600          # px
HEIGHT = 240           # px

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"],
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Fill patterns alias badly at this scale, so every layer is drawn solid.
for node in view.each_layer():
    node.dither_pattern = 0
    node.frame_color = node.fill_color

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, WIDTH, HEIGHT)
print(f"{png}: {WIDTH} x {HEIGHT}")
