"""Types out control.spice, the instances of the control block, from the cell list that its layout draws.

The LVS netlist build/netlist/control.spice is this file behind the leaf cells' netlists.
Writes beside itself, or into the folder given as its one argument.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows.cells import control  # noqa: E402
from buckle_rows.description import DEFAULT, load  # noqa: E402

OUT = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent

lines = ["* control: clock buffer, input flops, column decoder, WLEN, write pulses, SE and the sense bias,",
         "* typed out by schematics/control.py"]
(OUT / "control.spice").write_text("\n".join(lines) + "\n" + control.netlist(load(DEFAULT).sizes["control"]))
