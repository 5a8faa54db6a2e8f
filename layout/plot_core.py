#!/usr/bin/env python3
import glob
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def plot(gds, png, size=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # the cell's own extent, so a tall block is not drawn into a square
    box = view.cellview(0).layout().top_cell().dbbox()
    margin = 0.03 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    scale = size / max(box.width(), box.height())
    view.save_image_with_options(png, int(box.width() * scale), int(box.height() * scale), 0, 0, 0, box, False)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    output = sys.argv[2] if len(sys.argv) > 2 else "doc"
    layouts = sorted(glob.glob(os.path.join(folder, "*.gds")))
    if not layouts:
        sys.exit("no layout in " + folder)
    for gds in layouts:
        cell = os.path.splitext(os.path.basename(gds))[0]
        plot(gds, os.path.join(output, cell + ".png"))


if __name__ == "__main__":
    main()
