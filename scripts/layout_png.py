import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser(description="draw the top cell of a GDS file into a PNG in the kit's layer colours")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1200)
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
for key, value in {"background-color": "#ffffff", "grid-visible": "false", "text-visible": "true",
                   "default-text-size": "1.2", "apply-text-trans": "false", "text-color": "#000000"}.items():
    view.set_config(key, value)
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(args.png, args.width, round(args.width * box.height() / box.width()) + 40)
