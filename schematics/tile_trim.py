"""Types out tile_trim.spice, the subcircuit of the trimmed tile, from the tile description.

The trimmed tile keeps only the rows of buckle_rows/trim.py, for the read and pattern benches.
The LVS netlist build/netlist/tile_trim.spice is this file behind the blocks' and leaf cells'
netlists. Writes beside itself, or into the folder given as its one argument.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows import tile  # noqa: E402
from buckle_rows.description import DEFAULT, load  # noqa: E402
from buckle_rows.trim import KEPT  # noqa: E402

OUT = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent

lines = [f"* tile_trim: the tile with rows {', '.join(map(str, KEPT))} only, typed out by schematics/tile_trim.py"]
(OUT / "tile_trim.spice").write_text("\n".join(lines) + "\n" + tile.netlist(load(DEFAULT), name="tile_trim", kept=KEPT))
