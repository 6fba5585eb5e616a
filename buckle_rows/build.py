import argparse
import pathlib
import sys

from .cells import CELLS
from .primitives.draw import new_layout, write_gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m buckle_rows.build", description="Write the GDS of cells.")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    args = parser.parse_args(argv)
    names = args.cells or sorted(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; cells are {', '.join(sorted(CELLS))}")
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        layout = new_layout()
        canvas = CELLS[name].draw(layout)
        write_gds(layout, canvas.cell, out / f"{name}.gds")
        box = canvas.cell.dbbox()
        print(f"{name}: {box.width():.3f} x {box.height():.3f} um -> {out / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
