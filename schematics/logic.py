"""Types out one schematic a logic cell (inv_1.sch, nand2.sch, ...) with the devices and sizes that the layout draws.

Writes beside itself, or into the folder given as its one argument.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows.cells import logic  # noqa: E402
from buckle_rows.primitives import rules  # noqa: E402
import typed  # noqa: E402

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def inverter(sizes, output, data, length, prefix=""):
    """One nMOS and one pMOS a finger."""
    found = []
    for finger in range(1, sizes.fingers + 1):
        found.append((f"MN{prefix}{finger}", NMOS, output, data, "VSS", "VSS", sizes.nmos_width, length))
        found.append((f"MP{prefix}{finger}", PMOS, output, data, "VDD", "VDD", sizes.pmos_width, length))
    return found


def devices(name, sizes):
    """(name, model, drain, gate, source, bulk, w, l) of every finger, as the layout places them."""
    if name in logic.NETWORKS:
        network = logic.NETWORKS[name]
        found = []
        for kind, model, nets, width, bulk in (("N", NMOS, network.nmos, sizes.nmos_width, "VSS"),
                                               ("P", PMOS, network.pmos, sizes.pmos_width, "VDD")):
            for index, data in enumerate(network.inputs):
                found.append((f"M{kind}{data}", model, nets[index], data, nets[index + 1], bulk, width, sizes.length))
        return found
    if name == "delay":
        first = logic.GateSizes(sizes.nmos_width, sizes.pmos_width, sizes.length, 1)
        return inverter(first, "X", "A", sizes.length, "L") + inverter(sizes, "Y", "X", rules.GATE_LENGTH)
    if isinstance(sizes, logic.BufferSizes):
        stages = [logic.GateSizes(sizes.nmos_width, sizes.pmos_width, sizes.length, fingers)
                  for fingers in (sizes.first, sizes.second)]
        return inverter(stages[0], "X", "A", sizes.length, "1_") + inverter(stages[1], "Y", "X", sizes.length, "2_")
    return inverter(sizes, "Y", "A", sizes.length)


def fingers(count):
    return f"{count} finger" + ("s" if count > 1 else "")


def title(name, sizes):
    widths = f"nMOS {sizes.nmos_width:g}, pMOS {sizes.pmos_width:g}"
    if name == "delay":
        what = (f"Delay stage: an inverter at L = {sizes.length:g} (X = not A) and {fingers(sizes.fingers)} at "
                f"L = {rules.GATE_LENGTH:g} (Y = not X); {widths}")
    elif isinstance(sizes, logic.BufferSizes):
        what = (f"Buffer: an inverter of {fingers(sizes.first)} (X = not A) driving one of {fingers(sizes.second)} "
                f"(Y = not X); {widths} / {sizes.length:g} a finger")
    elif name in logic.NETWORKS:
        what = f"{name.upper()}: Y = {name[:-1].upper()}({', '.join(logic.NETWORKS[name].inputs)}); {widths} / {sizes.length:g}"
    else:
        what = f"Inverter of {fingers(sizes.fingers)}; {widths} / {sizes.length:g} a finger"
    return f"{what}, typed out by schematics/logic.py"


def schematic(name, sizes, out):
    text = typed.text(title(name, sizes), [], devices(name, sizes), logic.CELLS[name].PORTS, per_row=8)
    (out / f"{name}.sch").write_text(text)


if __name__ == "__main__":
    folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent
    for cell in logic.CELLS.values():
        schematic(cell.name, cell.SIZES, folder)
