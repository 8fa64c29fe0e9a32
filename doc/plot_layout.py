#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py    layout pictures of the drawn blocks
# ----------------------------------------------------------------------------
"""Draws build/layout/CELL.gds into doc/CELL_layout.png with the kit's colours.

Run with a Python that has the klayout module ($PYTHON_EXE here):
    $PYTHON_EXE doc/plot_layout.py lcvco_core lcvco_band lcvco_var
"""

import os
import pathlib
import sys

import klayout.lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
COLOURS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 800


def picture(cell):
    source = ROOT / "build" / "layout" / f"{cell}.gds"
    if not source.is_file():
        sys.exit(f"plot_layout: no {source}; run make layout first")
    view = klayout.lay.LayoutView()
    view.load_layout(str(source))
    view.load_layer_props(str(COLOURS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    target = ROOT / "doc" / f"{cell}_layout.png"
    view.save_image(str(target), WIDTH, height)
    print(f"{target}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    for name in sys.argv[1:] or ["lcvco_core", "lcvco_band", "lcvco_var"]:
        picture(name)
