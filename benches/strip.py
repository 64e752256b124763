"""Outline of the drawn signal strip, from the leaf cells' GDS, abutted from the top in the order given.

python3 benches/strip.py GDS [GDS ...] prints each cell's width and height and the strip's in um.
"""

import os
import sys

import klayout.db


class StripError(ValueError):
    pass


def outline(path):
    """Width and height in um of the file's one top cell."""
    if not os.path.exists(path):
        raise StripError(f"{path}: no layout; run make layout")
    layout = klayout.db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise StripError(f"{path}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StripError(f"{path}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty():
        raise StripError(f"{path}: the top cell is empty")
    return box.width(), box.height()


def strip(paths):
    """Each cell's (name, width, height), the strip's widest cell and its summed height."""
    if not paths:
        raise StripError("no cells given")
    cells = []
    for path in paths:
        name = os.path.splitext(os.path.basename(path))[0]
        width, height = outline(path)
        cells.append((name, width, height))
    return cells, max(width for _, width, _ in cells), sum(height for _, _, height in cells)


def main(paths):
    cells, width, height = strip(paths)
    for name, cell_width, cell_height in cells:
        print(f"{name}_width_um = {cell_width:.3f}")
        print(f"{name}_height_um = {cell_height:.3f}")
    print(f"width_um = {width:.3f}")
    print(f"height_um = {height:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except StripError as error:
        print(f"strip: {error}", file=sys.stderr)
        sys.exit(1)
