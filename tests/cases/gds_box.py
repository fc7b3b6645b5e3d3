# ------------------------------------------------------------------------------
# gds_box.py     top cell and bounding box of a GDS
# ------------------------------------------------------------------------------
"""Prints 'CELL LEFT BOTTOM RIGHT TOP' in um for the one top cell of a GDS
file; a file that cannot be read or holds no single top cell exits 1."""

import sys

import klayout.db as db


def main(argv):
    if len(argv) != 2:
        print("usage: gds_box.py GDS", file=sys.stderr)
        return 1
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except RuntimeError as error:
        print(f"gds_box: {argv[1]}: {error}", file=sys.stderr)
        return 1
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"gds_box: {argv[1]} holds {len(tops)} top cells, not one", file=sys.stderr)
        return 1
    box = tops[0].dbbox()
    print(f"{tops[0].name} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
