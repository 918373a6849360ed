import os
import sys
import pya

# the four drawn cells side by side, from the GDS that the layout script writes;
# klayout passes folder and output with -rd
cells = ["csa_amp", "csa_network", "pz_network", "ota_p"]

layout = pya.Layout()
top = layout.create_cell("core")
x = 0.0
for name in cells:
    path = os.path.join(folder, name + ".gds")
    if not os.path.exists(path):
        sys.exit(f"layout.py: {path} is missing; run make layout first")
    source = pya.Layout()
    source.read(path)
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 20.0
combined = os.path.join(folder, "core.gds")
layout.write(combined)

view = pya.LayoutView()
view.load_layout(combined, 0)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(output, 1200, 500)
