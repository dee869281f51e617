# Draws doc/plots/logic_layout.png from the routed logic's GDS: $PYTHON_EXE flow/layout_image.py [WORK]
import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
work = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "flow")
gds = os.path.join(work, "results", "asap7", "tisane_logic", "base", "6_final.gds")
layers = os.path.join(os.environ["FLOW_HOME"], "platforms", "asap7", "KLayout", "asap7.lyp")
image = os.path.join(root, "doc", "plots", "logic_layout.png")

for path in (gds, layers):
    if not os.path.isfile(path):
        sys.exit(f"layout_image.py: {path} is missing")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# metal only
# The cells' own layers hide the routing at this scale, so only M1 to M7 are drawn, in strong colours.
colours = {19: 0xc8c8c8, 20: 0x3060d0, 30: 0xd03030, 40: 0x20a040, 50: 0xe08000, 60: 0x8040c0, 70: 0x00a0a0}
node = view.begin_layers()
while not node.at_end():
    properties = node.current()
    layer = int(properties.source.split("/")[0])
    properties.visible = properties.source.endswith("/0@1") and layer in colours
    if properties.visible:
        properties.fill_color = colours[layer]
        properties.frame_color = colours[layer]
        properties.dither_pattern = 0
    view.set_layer_properties(node, properties)
    node.next()

view.zoom_fit()
view.save_image_with_options(image, 640, 640, 0, 0, 0, view.box(), False)
print(f"wrote {image}")
