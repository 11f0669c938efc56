#!/usr/bin/env python3
"""PNG of the routed logic from the flow's final GDS, routing layers only, drawn with KLayout's Python module."""

import argparse

import klayout.db as db
import klayout.lay as lay

# ASAP7 GDS layer, colour
LAYERS = [(19, 0x808080), (20, 0x3060ff), (30, 0xe03030), (40, 0x20a040), (50, 0xff9000),
          (60, 0xa040c0), (70, 0x00b0c0)]

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--size", type=int, default=600)
parser.add_argument("--label", required=True,
                    help="the run's name for the title, e.g. 'sign-off run of commit 359f8cf, routed layout'")
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(args.gds, False)
view.clear_layers()
for layer, colour in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/0@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0 if layer > 19 else 2
    node.transparent = False
    view.insert_layer(view.end_layers(), node)
view.max_hier()

# KLayout draws no caption of its own, so the title is a ruler's label on a line just above the
# block, and the view is widened to show it.
box = view.active_cellview().cell.dbbox()
view.set_config("ruler-color", "#000000")
title = lay.Annotation()
title.style = lay.Annotation.StyleLine
title.outline = lay.Annotation.OutlineDiag
title.p1 = db.DPoint(box.left, box.top + 0.03 * box.height())
title.p2 = db.DPoint(box.right, box.top + 0.03 * box.height())
title.fmt = args.label
title.main_position = lay.Annotation.PositionCenter
title.main_yalign = lay.Annotation.AlignBottom
view.insert_annotation(title)
view.zoom_box(box.enlarged(0.02 * box.width(), 0.08 * box.height()))
view.save_image(args.png, args.size, args.size)
