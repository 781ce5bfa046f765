"""Draw fantail_ota's layout from its GDS into a small PNG."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds", nargs="?", default="build/layout/fantail_ota.gds")
parser.add_argument("png", nargs="?", default="doc/fantail_ota_layout.png")
parser.add_argument("--width", type=int, default=1000)
parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"),
                    help="area to draw, in um; the whole cell by default")
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds)
layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(layer_properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# drawing layers only; markers and cut arrays clutter a small picture
shown = ("nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "li1.drawing",
         "met1.drawing", "met2.drawing", "met3.drawing", "met4.drawing", "met4.label")
for layer in view.each_layer():
    layer.visible = layer.name.split(" ")[0] in shown

box = db.DBox(*args.window) if args.window else view.active_cellview().cell.dbbox()
height = int(args.width * box.height() / box.width())
view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
print(f"{args.png}: {box.width():.1f} x {box.height():.1f} um")
