"""Writes a small PNG of each drawn cell from its GDS (generated files, see make layout-png).

The MIM caps and the straps above metal 2 are drawn as outlines, so the devices and
the wiring under them stay visible.
"""

import argparse
import os
import sys

import klayout.lay as lay

# met3, met4 and capm as outlines; via3 is left out (the cap's cut array would fill it)
OUTLINED = ("70/20", "71/20", "89/44")
HIDDEN = ("70/44", "71/44")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--outdir", default="doc")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for gds in args.gds:
        cell = os.path.splitext(os.path.basename(gds))[0]
        view = lay.LayoutView()
        view.load_layout(gds, True)
        if os.path.exists(layers):
            view.load_layer_props(layers)
        entry = view.begin_layers()
        while not entry.at_end():
            props = entry.current()
            source = props.source.split("@")[0]
            if source in OUTLINED or source in HIDDEN:
                props.dither_pattern = 1
                props.visible = source not in HIDDEN
                view.set_layer_properties(entry, props)
            entry.next()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.max_hier()
        view.zoom_fit()
        box = view.active_cellview().cell.dbbox()
        height = max(200, int(args.width * box.height() / max(box.width(), 1e-3)))
        out = os.path.join(args.outdir, f"layout_{cell}.png")
        view.save_image(out, args.width, height)
        size = os.path.getsize(out)
        print(f"{out}: {args.width} x {height} px, {size // 1024} kB")
        if size > 200 * 1024:
            print(f"{out} is over 200 kB", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
