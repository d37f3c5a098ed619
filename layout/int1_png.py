# Integrator 1 layout picture

# Usage: int1_png.py LAYOUT.gds OUT.png [x1 y1 x2 y2 [width]]
# doc/int1_layout.png is made with: $PYTHON_EXE layout/int1_png.py build/layout/int1.gds doc/int1_layout.png

import sys

import klayout.db as db
import klayout.lay as lay

# read the layout and pick the layers to show
gds, png = sys.argv[1], sys.argv[2]
window = [float(v) for v in sys.argv[3:7]] if len(sys.argv) >= 7 else None
width = int(sys.argv[7]) if len(sys.argv) >= 8 else 1200

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
layers = [
    (31, 0, "#c8e6c9", "NWell"),
    (14, 0, "#ffcdd2", "pSD"),
    (1, 0, "#66bb6a", "Activ"),
    (5, 0, "#e53935", "GatPoly"),
    (8, 0, "#1e88e5", "Metal1"),
    (10, 0, "#8e24aa", "Metal2"),
    (30, 0, "#00897b", "Metal3"),
    (50, 0, "#f9a825", "Metal4"),
    (67, 0, "#6d4c41", "Metal5"),
    (36, 0, "#ef6c00", "MIM"),
    (126, 0, "#546e7a", "TopMetal1"),
    (134, 0, "#d81b60", "TopMetal2"),
]
view.clear_layers()
for layer, datatype, color, name in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = int(color[1:], 16)
    node.frame_color = int(color[1:], 16)
    node.dither_pattern = 5
    node.transparent = True
    view.insert_layer(view.end_layers(), node)

# draw the whole cell or a window of it
view.max_hier()
if window:
    view.zoom_box(db.DBox(*window))
else:
    view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"int1_png: wrote {png} ({width} x {height})")
