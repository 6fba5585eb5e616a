"""Types out word_driver.sch with the devices and sizes that the layout draws.

Writes beside itself, or into the folder given as its one argument.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows.cells import word_driver  # noqa: E402
import typed  # noqa: E402

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def devices(sizes):
    """(name, model, drain, gate, source, bulk, w, l) of every finger, stage by stage."""
    found = []
    nets = ["A", "N1", "N2", "WL"]
    for stage, fingers in enumerate((sizes.first, sizes.second, sizes.last), 1):
        gate, drain = nets[stage - 1], nets[stage]
        for finger in range(1, fingers + 1):
            found.append((f"MN{stage}_{finger}", NMOS, drain, gate, "VSS", "VSS", sizes.nmos_width, sizes.length))
            found.append((f"MP{stage}_{finger}", PMOS, drain, gate, "VDD", "VDD", sizes.pmos_width, sizes.length))
    return found


def schematic(sizes, out):
    title = (f"Word driver: three inverters of {sizes.first}, {sizes.second} and {sizes.last} fingers, nMOS "
             f"{sizes.nmos_width:g}/{sizes.length:g} and pMOS {sizes.pmos_width:g}/{sizes.length:g} a finger, "
             "typed out by schematics/word_driver.py")
    (out / "word_driver.sch").write_text(typed.text(title, [], devices(sizes), word_driver.PORTS, per_row=8))


if __name__ == "__main__":
    schematic(word_driver.SIZES, pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent)
