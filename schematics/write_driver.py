"""Types out write_driver.sch with the devices and sizes that the layout draws.

Writes beside itself, or into the folder given as its one argument.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows.cells import write_driver  # noqa: E402

HEADER = "v {xschem version=3.4.8RC file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def um(value):
    return f"{value:g}u"


def devices(sizes):
    """(name, model, drain, gate, source, bulk, w, l) of every finger, as the layout places them."""
    found = []
    length = sizes.length
    for output, data in (("WDB", "D"), ("WD", "DB")):
        # Each series pair has its own middle node, since the strip never joins them.
        for stack in range(1, sizes.stacks + 1):
            middle = f"{output}_M{stack}"
            found.append((f"MN{output}_{data}{stack}", NMOS, output, data, middle, "VSS", sizes.nmos_width, length))
            found.append((f"MN{output}_WE{stack}", NMOS, middle, "WE", "VSS", "VSS", sizes.nmos_width, length))
        for stack in range(1, sizes.stacks + 1):
            found.append((f"MP{output}_{data}{stack}", PMOS, output, data, "VDD", "VDD", sizes.pmos_width, length))
            found.append((f"MP{output}_WE{stack}", PMOS, output, "WE", "VDD", "VDD", sizes.pmos_width, length))
    found.append(("MNINV", NMOS, "DB", "D", "VSS", "VSS", sizes.inverter_nmos, length))
    found.append(("MPINV", PMOS, "DB", "D", "VDD", "VDD", sizes.inverter_pmos, length))
    return found


def schematic(sizes, out):
    title = (f"Write driver: WD = NAND(WE, not D), WDB = NAND(WE, D); nMOS {sizes.stacks} x "
             f"{sizes.nmos_width:g}/{sizes.length:g} a device, pMOS {sizes.stacks} x "
             f"{sizes.pmos_width:g}/{sizes.length:g}, typed out by schematics/write_driver.py")
    lines = [f"T {{{title}}} -260 -440 0 0 0.4 0.4 {{}}"]
    for index, (device, model, drain, gate, source, bulk, width, length) in enumerate(devices(sizes)):
        x, y = -100 + 220 * (index % 8), -180 + 200 * (index // 8)
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={device}\nl={um(length)}\nw={um(width)}\n"
                     f"ng=1\nm=1\nmodel={model}\nspiceprefix=X\n}}")
        top, bottom = (source, drain) if model == PMOS else (drain, source)  # the kit symbols' pins
        for pin_x, pin_y, turn, flip, net in ((x + 20, y - 30, 3, 1, top), (x + 20, y + 30, 1, 0, bottom),
                                              (x - 20, y, 0, 0, gate), (x + 20, y, 0, 1, bulk)):
            lines.append(f"C {{devices/lab_pin.sym}} {pin_x} {pin_y} {turn} {flip} {{name=l{len(lines)} lab={net}}}")
    for index, port in enumerate(write_driver.PORTS.split()):
        lines.append(f"C {{devices/iopin.sym}} -240 {-300 + 20 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    (out / "write_driver.sch").write_text(HEADER + "\n".join(lines) + "\n")


if __name__ == "__main__":
    schematic(write_driver.SIZES, pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent)
