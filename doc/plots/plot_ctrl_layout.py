#!/usr/bin/env python3
"""ctrl placed and routed by the stock OpenROAD flow, rendered from build/flow's 6_final.gds (make flow)
with the kit's KLayout layer colours (the klayout and matplotlib modules).

usage: python3 doc/plots/plot_ctrl_layout.py [GDS] [COMMIT]
Writes doc/plots/ctrl_layout.png; the title names the commit whose flow made the GDS (default: HEAD).
Generated file: redraw, don't edit.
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

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build/flow/results/sky130hd/ctrl/base/6_final.gds")
commit = sys.argv[2] if len(sys.argv) > 2 else subprocess.run(
    ["git", "-C", root, "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
if not os.path.isfile(gds):
    sys.exit(f"plot_ctrl_layout: no {gds}; run make flow first")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
# the routing and the power grid over the cells' outlines; the cells' insides would hide them
view.min_hier_levels = 0
view.max_hier_levels = 1
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("no-stipple", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.cellview(0).layout().top_cell().dbbox()
frame = db.DBox(box.left - 2, box.bottom - 2, box.right + 2, box.top + 2)
raw = os.path.join(tempfile.mkdtemp(prefix="plot_ctrl_layout-"), "view.png")
width = 800
view.save_image_with_options(raw, width, int(width * frame.height() / frame.width()), 0, 0, 0, frame, False)

image = plt.imread(raw)
fig, ax = plt.subplots(figsize=(6.0, 6.0 * frame.height() / frame.width() + 0.6), dpi=90)
ax.imshow(image, extent=(frame.left, frame.right, frame.bottom, frame.top))
ax.set_xlabel("x (um)")
ax.set_ylabel("y (um)")
ax.set_title(f"ctrl: ORFS on sky130hd at {commit} (make flow), {box.width():.1f} x {box.height():.1f} um\n"
             "routing and power grid over the cells' outlines",
             fontsize=8)
fig.tight_layout()
out = os.path.join(root, "doc/plots/ctrl_layout.png")
fig.savefig(out)
# a palette of 64 colours keeps the committed file small
Image.open(out).convert("RGB").quantize(64).save(out, optimize=True)
print(f"plot_ctrl_layout: {out} from {os.path.relpath(gds, root)} at {commit}, "
      f"{box.width():.1f} x {box.height():.1f} um")
