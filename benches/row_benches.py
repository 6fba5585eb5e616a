"""Types out the benches of the row periphery: the word line of one row from its row gate.

The word line's resistance between bitcells comes from our extractor on the drawn bitcell, so
build/gds/bitcell.gds must exist (make). Writes beside itself, or into the folder given as its
first argument; --tile names another tile description.
"""

import argparse
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows.analysis import extract  # noqa: E402
from buckle_rows.analysis.spice import kit_device  # noqa: E402
from buckle_rows.cells.bitcell import WL_BOTTOM, WL_TOP  # noqa: E402
from buckle_rows.description import DEFAULT, load  # noqa: E402

ARGUMENTS = argparse.ArgumentParser()
ARGUMENTS.add_argument("out", nargs="?", type=pathlib.Path, default=pathlib.Path(__file__).parent)
ARGUMENTS.add_argument("--tile", type=pathlib.Path, default=DEFAULT)
ARGUMENTS.add_argument("--gds", type=pathlib.Path, default=pathlib.Path("build/gds/bitcell.gds"))
EDGE = 0.05                 # um of word line taken as each end's terminal


def cell_resistance(gds, tile):
    """Ohm of the bitcell's word line from edge to edge."""
    wires = extract.extract(str(gds), "bitcell")
    width = tile.sizes["bitcell"].cell_width
    return wires.resistance(("metal1", db.DBox(0, WL_BOTTOM, EDGE, WL_TOP)),
                            ("metal1", db.DBox(width - EDGE, WL_BOTTOM, width, WL_TOP)))


def row(resistance, columns, prefix="", word="wl", data=True):
    """The bitcells of one row on a ladder of their word line's resistance, tapped at each cell's
    middle; the bit lines sit at VDD, as after a precharge."""
    lines = [f"R{prefix}W0 {word} {prefix}t1 {resistance / 2:.4g}"]
    for index in range(1, columns + 1):
        lines.append(f"X{prefix}B{index} vdd vdd {prefix}t{index} vdd 0 bitcell")
        if index < columns:
            lines.append(f"R{prefix}W{index} {prefix}t{index} {prefix}t{index + 1} {resistance:.4g}")
    if data:
        for index in range(1, columns + 1):
            high, low = ("{vdd}", "0") if index % 2 else ("0", "{vdd}")
            lines.append(f".ic v(x{prefix}b{index}.q)={high} v(x{prefix}b{index}.qb)={low}")
    return "\n".join(lines)


def wordline(resistance, tile):
    driver = tile.sizes["word_driver"]
    far = f"t{tile.columns}"
    pmos = "\n".join(kit_device(f"LONE{finger}", "lone_d", "0", "vdd", "vdd", "pmos", driver.pmos_width,
                                driver.length, varied=False) for finger in range(1, driver.last + 1))
    return f"""\
Word line of one row, from WLEN through the row gate and the word driver to the far bitcell
* Typed out by benches/row_benches.py.
* WLEN comes from one of our inverters, and the row gate's two predecoded inputs are high, so
* that the word driver sees the row gate's own edge. The word line runs over {tile.columns} extracted
* bitcells on a ladder of {resistance:.3f} ohm a cell from our extractor, tapped at each cell's middle.

VDD vdd 0 {{vdd}}
VIN in 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.55n 0 2.5n 0 2.55n {{vdd}})
XWLEN in wlen vdd 0 inv_2
XGATE vdd vdd wlen gate vdd 0 nand3
XDRIVER gate wl vdd 0 word_driver

{row(resistance, tile.columns)}

* THE LOAD ALONE, for its capacitance
VLOAD cload 0 DC {{vdd}} AC 1
{row(resistance, tile.columns, prefix="c", word="cload", data=False)}

* THE LAST STAGE'S PULL-UP, its fingers alone at VGS = VDS = -VDD
VLONE lone_d 0 0
{pmos}

.control
tran 0.5p 4n
meas tran wlen_at when v(wlen)={{vdd/2}} rise=1
meas tran near_at when v(wl)={{vdd/2}} rise=1
meas tran far_at when v({far})={{vdd/2}} rise=1
meas tran far_10 when v({far})={{0.1*vdd}} rise=1
meas tran far_90 when v({far})={{0.9*vdd}} rise=1
meas tran wlen_fall when v(wlen)={{vdd/2}} fall=1
meas tran far_fall when v({far})={{vdd/2}} fall=1
let delay_ps = (far_at - wlen_at) * 1e12
let rise_ps = (far_90 - far_10) * 1e12
let lag_ps = (far_at - near_at) * 1e12
let off_ps = (far_fall - wlen_fall) * 1e12
echo "delay_ps = $&delay_ps"
echo "rise_ps = $&rise_ps"
echo "lag_ps = $&lag_ps"
echo "off_ps = $&off_ps"

op
let pullup_ua = i(vlone) * 1e6
echo "pullup_ua = $&pullup_ua"
ac lin 1 1g 1g
let load_ff = -imag(i(vload)) / (2 * pi * 1e9) * 1e15
echo "load_ff = $&load_ff"
.endc
.end
"""


def main():
    options = ARGUMENTS.parse_args()
    tile = load(options.tile)
    (options.out / "wordline.sp").write_text(wordline(cell_resistance(options.gds, tile), tile))


if __name__ == "__main__":
    main()
