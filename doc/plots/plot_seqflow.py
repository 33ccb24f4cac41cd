# Picture of the routed sequencer: klayout -zz -r doc/plots/plot_seqflow.py -rd gds=... -rd out=...
import os

import pya

gds = globals().get("gds", "build/seqflow/results/ihp-sg13g2/sm_seq/base/6_final.gds")
out = globals().get("out", "doc/plots")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# The TopMetal ring and stripes (GDS layers 125, 126, 133 and 134) would cover the cells
HIDDEN = {125, 126, 133, 134}

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
for entry in view.each_layer():
    if entry.source_layer in HIDDEN or entry.source_layer < 0:
        entry.visible = False

# The placed cells sit in the middle of the core
layout = view.active_cellview().layout()
top = layout.top_cell()
cells = pya.DBox()
for instance in top.each_inst():
    if not instance.cell.name.startswith(("sg13g2_fill", "VIA_")):
        cells += instance.dbbox()
box = cells.enlarged(3.0, 3.0)

path = os.path.join(out, "sm_seq_routed.png")
view.zoom_box(box)
view.save_image_with_options(path, 560, int(560 * box.height() / box.width()), 0, 0, 0, box, False)
print(f"wrote {path}")
