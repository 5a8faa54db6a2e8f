#!/usr/bin/env python3
import glob
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def plot(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    box = box.enlarged(box.width() * 0.03, box.height() * 0.03)
    height = max(200, int(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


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
