# Generate doc/integrator1_layout.png from build/integrator1.gds

import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/integrator1.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/integrator1_layout.png"

# Layers drawn, bottom to top
# Columns: name, GDS layer, datatype, colour, KLayout stipple
layers = [
    ("dnwell", 64, 18, "#e8d8f0", 0),
    ("nwell", 64, 20, "#f0e8b0", 0),
    ("diff", 65, 20, "#40b040", 0),
    ("tap", 65, 44, "#208020", 0),
    ("poly", 66, 20, "#d04040", 0),
    ("metal1", 68, 20, "#4060ff", 5),
    ("metal2", 69, 20, "#e040e0", 0),
    ("metal3", 70, 20, "#20b0b0", 9),
    ("capm", 89, 44, "#ff9020", 0),
    ("metal4", 71, 20, "#806040", 3),
]

print(f"plot_layout: reading {source}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, True)
view.max_hier()
view.clear_layers()
for name, layer, datatype, color, stipple in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.name = name
    node.fill_color = int(color[1:], 16)
    node.frame_color = int(color[1:], 16)
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()

print(f"plot_layout: writing {target}")
view.save_image(target, 1600, 900)
