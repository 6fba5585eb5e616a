"""Types out tile.spice, the subcircuit of the tile, from the tile description.

The LVS netlist build/netlist/tile.spice is this file behind the blocks' and leaf cells' netlists,
and is the SPICE netlist that the tile ships. Writes beside itself, or into the folder given as its
one argument.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows import tile  # noqa: E402
from buckle_rows.description import DEFAULT, load  # noqa: E402

OUT = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent

lines = ["* tile: the control block, the row decoder and a column slice for each bit of the word,",
         "* typed out by schematics/tile.py"]
(OUT / "tile.spice").write_text("\n".join(lines) + "\n" + tile.netlist(load(DEFAULT)))
