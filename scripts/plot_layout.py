#!/usr/bin/env python3
"""Render the AND plane's GDS to doc/and_plane.png.

Run with the Python that has the klayout module ($PYTHON_EXE):
    $PYTHON_EXE scripts/plot_layout.py [GDS] [PNG]
The picture shows every drawn layer up to metal 2 in the kit's colours,
with the port labels, at about 25 pixels per um.
"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")
PIXELS_PER_UM = 25


def render(gds, png):
    if not os.path.exists(gds):
        sys.exit(f"plot_layout: {gds} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # size the picture from the plane's outline, with room for the labels
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 1.0)
    view.zoom_box(box)
    width = int(box.width() * PIXELS_PER_UM)
    height = int(box.height() * PIXELS_PER_UM)
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, width, height)
    print(f"plot_layout: wrote {png}, {width} x {height} pixels, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    render(sys.argv[1] if len(sys.argv) > 1 else "build/gds/amiplan_and_plane.gds",
           sys.argv[2] if len(sys.argv) > 2 else "doc/and_plane.png")
