import argparse

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900)
parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
args = parser.parse_args()

# layer, colour and fill for the layers that show the floor plan
layers = [
    ((64, 20), 0x8fd18f, 9),   # nwell
    ((65, 20), 0x2e9e2e, 0),   # diffusion
    ((65, 44), 0x2e9e2e, 0),   # tap
    ((66, 20), 0xd23c3c, 0),   # poly
    ((67, 20), 0xa07ad8, 9),   # li
    ((68, 20), 0x3d6fd8, 9),   # metal 1
    ((69, 20), 0xd89a3d, 9),   # metal 2
    ((70, 20), 0x3dbcd8, 9),   # metal 3
    ((71, 20), 0x8c8c8c, 9),   # metal 4
    ((89, 44), 0x555555, 5),   # mim top plate
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(args.gds)
view.max_hier()
view.clear_layers()
cellview = view.cellview(0)
for (layer, datatype), colour, pattern in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)

if args.window:
    box = db.DBox(*args.window)
else:
    box = cellview.cell.dbbox().enlarged(2, 2)
height = int(args.width * box.height() / box.width())
view.zoom_box(box)
view.save_image(args.png, args.width, height)
