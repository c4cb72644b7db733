#!/usr/bin/env python3
"""Render a GDS cell to a PNG with the kit's layer colours (run with the klayout module's Python)."""
import argparse
import os
import sys

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900)
args = parser.parse_args()

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.exists(properties):
    sys.exit(f"no layer properties at {properties}")

view = lay.LayoutView()
view.load_layout(args.gds)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(200, int(args.width * box.height() / box.width()))
view.save_image(args.png, args.width, height)
print(f"{args.png}: {box.width():.1f} x {box.height():.1f} um")
