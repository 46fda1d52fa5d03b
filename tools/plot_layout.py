#!/usr/bin/env python3
"""Renders the drawn buffer leaves side by side as a PNG for the README."""
import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

CELLS = ["ref_ota", "booster_n", "booster_p"]
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout", type=pathlib.Path)
    parser.add_argument("--out", default="doc/img/ref_buffer_layout.png", type=pathlib.Path)
    args = parser.parse_args()

    # one layout holding the three leaves in a row, 10 um apart
    layout = db.Layout()
    top = layout.create_cell("ref_buffer_leaves")
    x = 0.0
    for name in CELLS:
        source = db.Layout()
        source.read(str(args.gds / f"{name}.gds"))
        leaf = layout.create_cell(name)
        leaf.copy_tree(source.top_cell())
        box = leaf.dbbox()
        top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 10.0

    scratch = args.out.with_suffix(".gds")
    layout.write(str(scratch))
    view = lay.LayoutView()
    view.load_layout(str(scratch))
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(args.out), 1200, 560)
    scratch.unlink()


if __name__ == "__main__":
    main()
