# ============================================================================
# plot.py    Small PNG views of the drawn cells
# ============================================================================
"""python3 layout/plot.py GDS PNG [PIXELS]"""
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# implant, marker and fill layers hide the devices at this size
HIDDEN = {(7, 0), (14, 0), (28, 0), (111, 0), (189, 4), (8, 25), (10, 25), (67, 25),
          (30, 25), (126, 25), (134, 25), (51, 0), (52, 0), (235, 4)}


def render(gds, png, pixels=640):
    if not os.path.exists(gds):
        sys.exit(f"plot: no {gds}")
    if not os.path.exists(LAYER_PROPERTIES):
        sys.exit(f"plot: no layer properties {LAYER_PROPERTIES}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.zoom_fit()
    box = view.box()
    height = max(1, round(pixels * box.height() / box.width()))
    view.save_image(png, pixels, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot.py GDS PNG [PIXELS]")
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 640)
