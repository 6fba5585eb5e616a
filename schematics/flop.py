"""Types out flop.sch with the devices and sizes that the layout draws.

Writes beside itself, or into the folder given as its one argument.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows.cells import flop  # noqa: E402
import typed  # noqa: E402

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def inverter(name, data, output, n, p, length, fingers=1):
    found = []
    for finger in range(1, fingers + 1):
        suffix = str(finger) if fingers > 1 else ""
        found += [(f"MN{name}{suffix}", NMOS, output, data, "VSS", "VSS", n, length),
                  (f"MP{name}{suffix}", PMOS, output, data, "VDD", "VDD", p, length)]
    return found


def latch(name, data, node, storage, open_n, open_p, sizes):
    """Transmission gate from data to node, open while open_n is high, and the clocked inverter
    from storage back to node, driving while it is shut. The clock devices sit next to the rails."""
    length = sizes.length
    return [(f"MNT{name}", NMOS, node, open_n, data, "VSS", sizes.gate_nmos, length),
            (f"MPT{name}", PMOS, node, open_p, data, "VDD", sizes.gate_pmos, length),
            (f"MNF{name}", NMOS, node, storage, f"N{name}", "VSS", sizes.latch_nmos, length),
            (f"MNC{name}", NMOS, f"N{name}", open_p, "VSS", "VSS", sizes.latch_nmos, length),
            (f"MPF{name}", PMOS, node, storage, f"P{name}", "VDD", sizes.latch_pmos, length),
            (f"MPC{name}", PMOS, f"P{name}", open_n, "VDD", "VDD", sizes.latch_pmos, length)]


def devices(sizes):
    """(name, model, drain, gate, source, bulk, w, l) of every finger, as the layout places them."""
    length = sizes.length
    found = inverter("CK1", "CK", "CKB", sizes.clock_nmos, sizes.clock_pmos, length)
    found += inverter("CK2", "CKB", "CKI", sizes.clock_nmos, sizes.clock_pmos, length)
    found += inverter("D", "D", "DB", sizes.latch_nmos, sizes.latch_pmos, length)
    found += latch("M", "DB", "M", "MB", "CKB", "CKI", sizes)
    found += inverter("M", "M", "MB", sizes.storage_nmos, sizes.storage_pmos, length)
    found += latch("S", "MB", "S", "SB", "CK", "CKB", sizes)
    found += inverter("S", "S", "SB", sizes.storage_nmos, sizes.storage_pmos, length)
    found += inverter("Q", "SB", "Q", sizes.output_nmos, sizes.output_pmos, length, sizes.output_fingers)
    return found


def schematic(sizes, out):
    title = ("Rising-edge D flop: transmission-gate master (open while CK is low) and slave (open while CK "
             "is high), clocked-inverter feedback, typed out by schematics/flop.py")
    notes = ["CKB and CKI are the flop's own clock inverters. The master takes CKB and CKI, the slave CK and CKB.",
             "Q follows D through DB, M, MB, S and SB."]
    (out / "flop.sch").write_text(typed.text(title, notes, devices(sizes), flop.PORTS, per_row=8))


if __name__ == "__main__":
    schematic(flop.SIZES, pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent)
