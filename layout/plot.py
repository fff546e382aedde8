"""Renders each drawn block's GDS from build/layout into a small PNG in doc/. Run: make plots"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 900


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width()) + 20
    view.save_image(str(png), WIDTH, min(max(height, 150), 1200))


def main(cells):
    for cell in cells:
        gds = Path("build/layout") / f"{cell}.gds"
        if not gds.is_file():
            sys.exit(f"plot: {gds} is missing; run make layout first")
        render(gds, Path("doc") / f"layout_{cell}.png")


if __name__ == "__main__":
    main(sys.argv[1:])
