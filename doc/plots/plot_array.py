# Picture of the drawn array for the documents: klayout -zz -r doc/plots/plot_array.py -rd gds=... -rd out=...
import os

import pya

gds = globals().get("gds", "build/layout/sm_array.gds")
out = globals().get("out", "doc/plots")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Marker, text and implant layers drawn by Magic would hide the devices
HIDDEN = {"pSD.drawing", "nSD.drawing", "nSD.block", "Substrate.drawing", "TEXT.drawing"}

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
for entry in view.each_layer():
    if entry.name in HIDDEN or entry.source_layer < 0:
        entry.visible = False
top = view.active_cellview().layout().top_cell().dbbox()

# The lower left corner of the array: precharge row, tap column and two by two cells.
# The whole array at this size shows only a moire of its bitlines.
box = pya.DBox(top.left, top.bottom, top.left + 6.9, top.bottom + 14.4)
path = os.path.join(out, "sm_array_corner.png")
view.zoom_box(box)
view.save_image_with_options(path, 480, 1000, 0, 0, 0, box, False)
print(f"wrote {path}")
