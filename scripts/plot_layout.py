# ============================================================================
# scripts/plot_layout.py : PNG of the drawn core for the documents
# ============================================================================

"""Render build/layout/droq_core.gds to doc/droq_core_layout.png.

Runs under the Python that carries the klayout module ($PYTHON_EXE), with
the kit's layer colours. Only the layers that show the floorplan are drawn,
so the picture stays small.
"""

import os
import sys

import klayout.lay as lay

LAYERS = {
    "nwell.drawing": "64/20",
    "diff.drawing": "65/20",
    "poly.drawing": "66/20",
    "met1.drawing": "68/20",
    "met2.drawing": "69/20",
    "met3.drawing": "70/20",
    "capm.drawing": "89/44",
    "met4.drawing": "71/20",
}


def main(arguments):
    if len(arguments) != 3:
        print("usage: plot_layout.py LAYOUT.gds LAYERS.lyp OUT.png", file=sys.stderr)
        return 2
    layout, properties, output = arguments
    for path in (layout, properties):
        if not os.path.isfile(path):
            print(f"missing input: {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(layout, True)
    view.load_layer_props(properties)
    shown = set(LAYERS.values())
    for layer in view.each_layer():
        source = layer.source.split("@")[0]
        layer.visible = source in shown
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, 900, 560)
    print(f"wrote {output} ({os.path.getsize(output)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
