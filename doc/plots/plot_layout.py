#!/usr/bin/env python3
"""A layout rendered with the kit's KLayout layer colours (the klayout and matplotlib modules):
the drawn tank_caps from build/layout/tank_caps.gds (make layout), or ctrl placed and routed from
build/flow's 6_final.gds (make flow).

usage: python3 doc/plots/plot_layout.py [tank_caps | ctrl] [GDS] [COMMIT]
Writes doc/plots/layout.png or doc/plots/ctrl_layout.png; the title names the commit whose script
or flow made the GDS (default: HEAD). Generated file: redraw, don't edit.
"""
import os
import subprocess
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CELLS = {
    "tank_caps": {
        "gds": "build/layout/tank_caps.gds", "png": "layout.png", "make": "make layout",
        "title": "tank_caps: layout/tank_caps.tcl at {commit} (make layout), {size}\n"
                 "bank bits 4 (bottom) to 0, varactors, coupling caps and Cf, outp half on the left",
        "levels": None, "no_stipple": True, "text": True, "inches": 6.5, "dpi": 110, "palette": False},
    "ctrl": {
        "gds": "build/flow/results/sky130hd/ctrl/base/6_final.gds", "png": "ctrl_layout.png",
        "make": "make flow",
        "title": "ctrl: ORFS on sky130hd at {commit} (make flow), {size}\n"
                 "routing and power grid over the cells' outlines",
        # the routing and the power grid over the cells' outlines; the cells' insides would hide them
        "levels": (0, 1), "no_stipple": False, "text": False, "inches": 6.0, "dpi": 90, "palette": True},
}

args = sys.argv[1:]
name = args.pop(0) if args and args[0] in CELLS else "tank_caps"
cell = CELLS[name]
root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
gds = args[0] if args else os.path.join(root, cell["gds"])
commit = args[1] if len(args) > 1 else subprocess.run(
    ["git", "-C", root, "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
if not os.path.isfile(gds):
    sys.exit(f"plot_layout: no {gds}; run {cell['make']} first")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
if cell["levels"]:
    view.min_hier_levels, view.max_hier_levels = cell["levels"]
else:
    view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("no-stipple", "true" if cell["no_stipple"] else "false")
view.set_config("text-visible", "true" if cell["text"] else "false")
view.zoom_fit()

box = view.cellview(0).layout().top_cell().dbbox()
frame = db.DBox(box.left - 2, box.bottom - 2, box.right + 2, box.top + 2)
raw = os.path.join(tempfile.mkdtemp(prefix="plot_layout-"), "view.png")
width = 800
view.save_image_with_options(raw, width, int(width * frame.height() / frame.width()), 0, 0, 0, frame, False)

image = plt.imread(raw)
inches = cell["inches"]
fig, ax = plt.subplots(figsize=(inches, inches * frame.height() / frame.width() + 0.6), dpi=cell["dpi"])
ax.imshow(image, extent=(frame.left, frame.right, frame.bottom, frame.top))
ax.set_xlabel("x (um)")
ax.set_ylabel("y (um)")
size = f"{box.width():.1f} x {box.height():.1f} um"
ax.set_title(cell["title"].format(commit=commit, size=size), fontsize=8)
fig.tight_layout()
out = os.path.join(root, "doc/plots", cell["png"])
fig.savefig(out)
if cell["palette"]:
    # a palette of 64 colours keeps the committed file small
    Image.open(out).convert("RGB").quantize(64).save(out, optimize=True)
print(f"plot_layout: {out} from {os.path.relpath(gds, root)} at {commit}, {size}")
