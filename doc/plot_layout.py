#!/usr/bin/env python3
"""Renders a drawn block into a small PNG for the datasheet: python3 doc/plot_layout.py GDS CELL PNG."""
import os
import sys

import klayout.lay as lay

# the caps' plates and the upper metals cover the arrays, so only their outlines are drawn
OUTLINED = {(36, 0), (129, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)}  # MIM, Vmim, Metal4, Via4, Metal5, TopVia1, TopMetal1

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py GDS CELL PNG")
    gds, cell, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"no such file: {gds}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell):
        sys.exit(f"no cell {cell} in {gds}")
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.load_layer_props(LAYER_PROPERTIES)
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        if (properties.source_layer, properties.source_datatype) in OUTLINED:
            properties.dither_pattern = 1
        view.set_layer_properties(layer, properties)
        layer.next()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 900, 700)


if __name__ == "__main__":
    main()
