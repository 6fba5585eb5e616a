"""Types out dl_load.sch, y_switch.sch, write_switch.sch and cd_load.sch with the sizes of a tile description.

Writes beside itself, or into the folder given as its argument. --tile picks the description
(default tiles/tile_16x16_m4.py).
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows.cells import cd_load, dl_load, write_switch, y_switch  # noqa: E402
from buckle_rows.description import DEFAULT, DescriptionError, load  # noqa: E402
import typed  # noqa: E402


parser = argparse.ArgumentParser(description="Type out the schematics of the column cells.")
parser.add_argument("out", nargs="?", default=str(pathlib.Path(__file__).parent), help="folder for CELL.sch")
parser.add_argument("--tile", default=str(DEFAULT), help="tile description (default: %(default)s)")
args = parser.parse_args()
try:
    TILE = load(args.tile)
except DescriptionError as error:
    sys.exit(f"error: {error}")
OUT = pathlib.Path(args.out)


def schematic(name, title, notes, devices, ports):
    (OUT / f"{name}.sch").write_text(typed.text(f"{title}, typed out by schematics/column_cells.py", notes, devices, ports))


def load_pair(sides, gate, sizes):
    """A B B A: two fingers a side and the two end dummies, which are off devices on side A."""
    pmos = "sg13_lv_pmos"
    devices = []
    for side, net in zip("AB", sides):
        devices += [(f"M{side}{finger + 1}", pmos, net, gate, "VDD", "VDD", sizes.width, sizes.length)
                    for finger in range(sizes.fingers)]
    devices += [(f"MD{index + 1}", pmos, sides[0], "VDD", "VDD", "VDD", sizes.width, sizes.length) for index in range(2)]
    return devices


def switch_pair(sizes, model, gate, bulk, tracks):
    return [(f"M{side}", model, line, gate, track, bulk, sizes.width, sizes.length)
            for side, line, track in zip("AB", ("DL", "DLB"), tracks)]


sizes = TILE.sizes["dl_load"]
schematic("dl_load", f"DL loads: sg13_lv_pmos {sizes.fingers} x {sizes.width:g}/{sizes.length:g} a side, gate LOAD_B",
          ["The end dummies of the A B B A strip share their drain with DL and have their gates on VDD."],
          load_pair(("DL", "DLB"), "LOAD_B", sizes), dl_load.PORTS)

sizes = TILE.sizes["cd_load"]
schematic("cd_load", f"CD loads: sg13_lv_pmos {sizes.fingers} x {sizes.width:g}/{sizes.length:g} a side, gate on VSS",
          ["The end dummies of the A B B A strip share their drain with CD and have their gates on VDD."],
          load_pair(("CD", "CDB"), "VSS", sizes), cd_load.PORTS)

sizes = TILE.sizes["y_switch"]
schematic("y_switch", f"Y switch: sg13_lv_pmos {sizes.width:g}/{sizes.length:g}, gate Y_B", [],
          switch_pair(sizes, "sg13_lv_pmos", "Y_B", "VDD", ("CD", "CDB")), y_switch.PORTS)

sizes = TILE.sizes["write_switch"]
schematic("write_switch", f"Write switch: sg13_lv_nmos {sizes.width:g}/{sizes.length:g}, gate WS", [],
          switch_pair(sizes, "sg13_lv_nmos", "WS", "VSS", ("WD", "WDB")), write_switch.PORTS)
