# Layout picture
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
gds, png = sys.argv[1], sys.argv[2]

# show the drawing layers of the core, metal above diffusion
layers = [
    ("diff", 65, 20, "#7f7f7f"), ("tap", 65, 44, "#5f5f5f"), ("nwell", 64, 20, "#c8e6c8"),
    ("poly", 66, 20, "#d04040"), ("li1", 67, 20, "#a050d0"), ("met1", 68, 20, "#4080ff"),
    ("met2", 69, 20, "#e0a020"), ("met3", 70, 20, "#20b0b0"), ("capm", 89, 44, "#ff60c0"),
    ("met4", 71, 20, "#909020"), ("met5", 72, 20, "#b06020"),
]

# load the layout with its top cell
print(f"layout_png: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(gds, True)
view.clear_layers()
view.max_hier()
for name, layer, datatype, colour in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()

# write a small picture with the layout's own aspect ratio
box = view.cellview(index).layout().top_cell().dbbox()
width = 900
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"layout_png: wrote {png}")
