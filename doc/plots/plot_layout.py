#!/usr/bin/env python3
"""Draws doc/plots/ota_layout.png from build/layout/ota.gds (make layout) in the kit's colours.

Run it with the Python that has the klayout module:
    $PYTHON_EXE doc/plots/plot_layout.py build/layout/ota.gds doc/plots/ota_layout.png
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(source, target):
    if not Path(source).is_file():
        sys.exit(f"error: no layout {source}; run make layout first")
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not colours.is_file():
        sys.exit(f"error: no layer colours at {colours}")
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(str(colours))
    # the device generators' own pin names would hide the devices at this scale
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 760, 800)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    main(*sys.argv[1:3])
