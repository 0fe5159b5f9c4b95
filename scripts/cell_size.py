"""Print the bounding box of each drawn cell: CELL,WIDTH_UM,HEIGHT_UM (run with the klayout module)."""

import sys

import klayout.db as db


def main(paths):
    if not paths:
        sys.exit("usage: cell_size.py GDS [GDS ...]")
    print("cell,width_um,height_um")
    for path in paths:
        layout = db.Layout()
        layout.read(path)
        top = layout.top_cell()
        box = top.dbbox()
        if box.empty():
            sys.exit(f"cell_size: {path} has an empty top cell")
        print(f"{top.name},{box.width():.3f},{box.height():.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
