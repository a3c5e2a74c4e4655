"""Generates doc/plots/core.png: the drawn core (railfilt, diffstage, dualpre) from the GDS files that
layout/core.py writes into build/layout/, side by side at one scale, coloured by the kit's layer table.

Run from the project's root after make layout (make core-plot does both):
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2 -r doc/plot_core.py
"""
import os

import pya

CELLS = ["dualpre", "diffstage", "railfilt"]
OUT = os.path.join("doc", "plots", "core.png")
LYP = os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp")

core = pya.Layout()
core.dbu = 0.001
top = core.create_cell("core")
x = 0.0
for name in CELLS:
    path = os.path.join("build", "layout", name + ".gds")
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing: run make layout first")
    part = pya.Layout()
    part.read(path)
    cell = core.create_cell(name)
    cell.copy_tree(part.top_cell())
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 30.0
combined = os.path.join("build", "layout", "core-plot.gds")
core.write(combined)

view = pya.LayoutView()
view.load_layout(combined, True)
view.load_layer_props(LYP)
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(OUT, 1400, 420)
print(f"{OUT}: {os.path.getsize(OUT) // 1024} kB")
