#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
FINAL_GDS = Path("results/sky130hd/jalcar_ctrl/base/6_final.gds")


def plot(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    box = view.cellview(0).layout().top_cell().dbbox()
    margin = 0.02 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("work", type=Path, help="work area of flow/run_flow.sh")
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=800)
    arguments = parser.parse_args(argv)

    gds = arguments.work / FINAL_GDS
    for path in (gds, LAYER_PROPERTIES):
        if not path.is_file():
            print(f"plot_routed: {path} is missing", file=sys.stderr)
            return 1
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    plot(gds, arguments.png, arguments.width)
    if not arguments.png.is_file():
        print(f"plot_routed: KLayout wrote no {arguments.png}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
