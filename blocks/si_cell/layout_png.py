"""Picture of the si_cell layout: build/gds/si_cell.gds -> docs/si_cell/layout.png.

Run from the repository root (the Makefile does):
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r blocks/si_cell/layout_png.py
Layer colours come from the kit's sg13g2.lyp; the picture is stamped with the GDS it shows
and that file's time, so the figure names the run that made it.
"""
import os
import sys
import time

import klayout.db as db
import klayout.lay as lay

GDS = os.environ.get("SI_CELL_GDS", "build/gds/si_cell.gds")
PNG = os.environ.get("SI_CELL_PNG", "docs/si_cell/layout.png")
LYP = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
WIDTH = 1600
# kit texts, markers, pin boxes and the MIM's via field are left out; the capacitor layers are
# drawn hollow so the devices under them stay visible
HIDE = {(63, 0), (51, 0), (40, 0), (189, 0), (8, 2), (10, 2), (5, 2), (129, 0)}
HOLLOW = {(134, 0), (126, 0), (67, 0), (36, 0)}     # TopMetal2 (the vss shield), TopMetal1, Metal5, MIM
SOLID = {(10, 0): 0x3050ff}               # Metal2 tracks, in a stronger colour than the kit's

if not os.path.exists(GDS):
    sys.stderr.write(f"layout_png.py: no {GDS}; run 'make {GDS}' first\n")
    sys.exit(1)

view = lay.LayoutView()
view.load_layout(GDS, True)
if os.path.exists(LYP):
    view.load_layer_props(LYP)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    key = (lp.source_layer, lp.source_datatype)
    if key in HIDE:
        lp.visible = False
    if key in HOLLOW:
        lp.dither_pattern = 1
        lp.width = 2
    if key in SOLID:
        lp.fill_color = lp.frame_color = SOLID[key]
        lp.dither_pattern = 5
    view.set_layer_properties(it, lp)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.5")
view.set_config("text-color", "#000000")
view.zoom_fit()

cell = view.active_cellview().layout().top_cell()
bb = cell.dbbox()
height = int(WIDTH * bb.height() / bb.width()) + 40
stamp = time.strftime("%Y-%m-%d %H:%M", time.localtime(os.path.getmtime(GDS)))
title = (f"{cell.name}: {bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2"
         f"  ({GDS}, {stamp})")
ant = lay.Annotation()
ant.p1 = db.DPoint(bb.left, bb.bottom - 0.6)
ant.p2 = db.DPoint(bb.left, bb.bottom - 0.6)
ant.fmt = title
ant.style = lay.Annotation.StyleLine
ant.outline = lay.Annotation.OutlineDiag
view.insert_annotation(ant)
view.zoom_box(bb.enlarged(0.5, 1.5))
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, WIDTH, height)
print(f"{PNG}: {title}")
