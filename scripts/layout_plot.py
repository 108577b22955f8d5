#!/usr/bin/env python3
"""Picture of rx_ctrl's routed layout from a flow run folder.

usage: $PYTHON_EXE scripts/layout_plot.py RUNDIR OUT.png

RUNDIR is the flow bench's run folder (its WORK_HOME). Runs under the Python
that carries the klayout module. The cells' active area is drawn in grey under
the routing layers M1 to M6.
"""

import os
import sys

import klayout.lay as lay

SIZE = 640

# GDS layer and colour, bottom first
LAYERS = [
    (11, "#c8c8c8"),
    (19, "#6a6aff"),
    (20, "#ff4040"),
    (30, "#20b020"),
    (40, "#e0a000"),
    (50, "#b040d0"),
    (60, "#00a0c0"),
]


def main():
    if len(sys.argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run, out = sys.argv[1:]
    gds = os.path.join(run, "results", "asap7", "rx_ctrl", "base", "6_final.gds")
    if not os.path.isfile(gds):
        print(f"layout plot: {gds} is missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/0"
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 0
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, SIZE, SIZE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
