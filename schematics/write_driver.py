"""Types out write_driver.sch with the devices and sizes that the layout draws.

Writes beside itself, or into the folder given as its one argument.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows.cells import write_driver  # noqa: E402
import typed  # noqa: E402

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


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
    (out / "write_driver.sch").write_text(typed.text(title, [], devices(sizes), write_driver.PORTS, per_row=8))


if __name__ == "__main__":
    schematic(write_driver.SIZES, pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent)
