#!/usr/bin/env python3
"""The drawn tank_caps cell, rendered from build/layout/tank_caps.gds (make layout) with the kit's
KLayout layer colours (the klayout and matplotlib modules).

usage: python3 doc/plots/plot_layout.py [GDS] [COMMIT]
Writes doc/plots/layout.png; the title names the commit whose script drew the GDS (default: HEAD).
Generated file: redraw, don't edit.
"""
import os
import subprocess
import sys

import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build/layout/tank_caps.gds")
commit = sys.argv[2] if len(sys.argv) > 2 else subprocess.run(
    ["git", "-C", root, "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
if not os.path.isfile(gds):
    sys.exit(f"plot_layout: no {gds}; run make layout first")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("no-stipple", "true")
view.set_config("text-visible", "true")
view.zoom_fit()

box = view.cellview(0).layout().top_cell().dbbox()
frame = db.DBox(box.left - 2, box.bottom - 2, box.right + 2, box.top + 2)
raw = os.path.join(tempfile.mkdtemp(prefix="plot_layout-"), "view.png")
width = 800
view.save_image_with_options(raw, width, int(width * frame.height() / frame.width()), 0, 0, 0, frame, False)

image = plt.imread(raw)
fig, ax = plt.subplots(figsize=(6.5, 6.5 * frame.height() / frame.width() + 0.6), dpi=110)
ax.imshow(image, extent=(frame.left, frame.right, frame.bottom, frame.top))
ax.set_xlabel("x (um)")
ax.set_ylabel("y (um)")
ax.set_title(f"tank_caps: layout/tank_caps.tcl at {commit} (make layout), {box.width():.1f} x {box.height():.1f} um\n"
             "bank bits 4 (bottom) to 0, varactors, coupling caps and Cf, outp half on the left",
             fontsize=8)
fig.tight_layout()
out = os.path.join(root, "doc/plots/layout.png")
fig.savefig(out)
print(f"plot_layout: {out} from {os.path.relpath(gds, root)} at {commit}, {box.width():.1f} x {box.height():.1f} um")
