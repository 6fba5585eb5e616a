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

HEADER = "v {xschem version=3.4.8RC file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

parser = argparse.ArgumentParser(description="Type out the schematics of the column cells.")
parser.add_argument("out", nargs="?", default=str(pathlib.Path(__file__).parent), help="folder for CELL.sch")
parser.add_argument("--tile", default=str(DEFAULT), help="tile description (default: %(default)s)")
args = parser.parse_args()
try:
    TILE = load(args.tile)
except DescriptionError as error:
    sys.exit(f"error: {error}")
OUT = pathlib.Path(args.out)


def um(value):
    return f"{value:g}u"


def schematic(name, title, notes, devices, ports):
    """Each device gets a label on every pin; devices are (name, model, drain, gate, source, bulk, w, l)."""
    lines = [f"T {{{title}, typed out by schematics/column_cells.py}} -260 -440 0 0 0.4 0.4 {{}}"]
    lines += [f"T {{{note}}} -260 {-410 + 30 * index} 0 0 0.3 0.3 {{}}" for index, note in enumerate(notes)]
    for index, (device, model, drain, gate, source, bulk, width, length) in enumerate(devices):
        x, y = -100 + 220 * (index % 4), -180 + 200 * (index // 4)
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={device}\nl={um(length)}\nw={um(width)}\n"
                     f"ng=1\nm=1\nmodel={model}\nspiceprefix=X\n}}")
        top, bottom = (source, drain) if model.endswith("pmos") else (drain, source)  # the kit symbols' pins
        for pin_x, pin_y, turn, flip, net in ((x + 20, y - 30, 3, 1, top), (x + 20, y + 30, 1, 0, bottom),
                                              (x - 20, y, 0, 0, gate), (x + 20, y, 0, 1, bulk)):
            lines.append(f"C {{devices/lab_pin.sym}} {pin_x} {pin_y} {turn} {flip} {{name=l{len(lines)} lab={net}}}")
    for index, port in enumerate(ports.split()):
        lines.append(f"C {{devices/iopin.sym}} -240 {-300 + 20 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    (OUT / f"{name}.sch").write_text(HEADER + "\n".join(lines) + "\n")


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
