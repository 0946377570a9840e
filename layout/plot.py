"""Writes doc/vddda23_layout.png from build/gds/vddda23.gds with the kit's layer colours.

    python3 layout/plot.py [GDS] [PNG]
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

root = Path(__file__).resolve().parents[1]
gds = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build/gds/vddda23.gds"
png = Path(sys.argv[2]) if len(sys.argv) > 2 else root / "doc/vddda23_layout.png"
colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = lay.LayoutView()
index = view.load_layout(str(gds))
view.load_layer_props(str(colours))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# the pcells' device names on TEXT, HeatTrans and Substrate hide the rows
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current().dup()
    if properties.source_layer in (40, 51, 63):
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()

# 1000 pixels high keeps the file small and the rows legible
box = view.cellview(index).layout().top_cell().dbbox()
view.save_image(str(png), round(1000 * box.width() / box.height()) + 40, 1040)
print(f"wrote {png.relative_to(root) if png.is_relative_to(root) else png}")
