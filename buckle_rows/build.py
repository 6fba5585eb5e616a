import argparse
import pathlib
import sys

from . import fill
from . import tile as tile_module
from .trim import KEPT
from .cells import ASSEMBLIES, CELLS, draw_leaf
from .description import DEFAULT, DescriptionError, load
from .primitives.draw import new_layout, write_gds

TILES = {"tile": None, "tile_trim": KEPT}      # the whole tile, and the trimmed one with its kept rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m buckle_rows.build", description="Write the GDS of cells.")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    parser.add_argument("--tile", default=str(DEFAULT), help="tile description (default: %(default)s)")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    args = parser.parse_args(argv)
    known = sorted(CELLS) + sorted(ASSEMBLIES) + sorted(TILES)
    names = args.cells or known
    unknown = [name for name in names if name not in known]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; cells are {', '.join(known)}")
    try:
        tile = load(args.tile)
    except DescriptionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Every cell is drawn before the first file is written, so that a cell that cannot be
    # drawn leaves no half-built folder behind.
    drawn = []
    for name in names:
        layout = new_layout()
        if name in TILES:
            canvas = tile_module.draw(layout, tile, name=name, kept=TILES[name])
            # only the finished tile is filled, since the density rules judge it alone
            if TILES[name] is None:
                fill.fill(canvas.cell)
        elif name in ASSEMBLIES:
            canvas = ASSEMBLIES[name](layout, tile.sizes, rows=tile.rows)
        else:
            canvas = draw_leaf(name, layout, tile.sizes)
        drawn.append((name, layout, canvas))

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, layout, canvas in drawn:
        write_gds(layout, canvas.cell, out / f"{name}.gds")
        box = canvas.cell.dbbox()
        print(f"{name}: {box.width():.3f} x {box.height():.3f} um -> {out / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
