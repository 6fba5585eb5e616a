"""Types out the column-slice benches (offset.sp), whose start holds a line for every storage node.

Writes beside itself, or into the folder given as its one argument.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows.cells import column_slice  # noqa: E402
from buckle_rows.description import DEFAULT, load  # noqa: E402

OUT = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent
COLUMNS = range(column_slice.COLUMNS)
TILE = load(DEFAULT)
ROWS = range(TILE.rows)
CELL = TILE.sizes["bitcell"]


def um(value):
    return f"{value:g}u"


def slice_line(name, wl, selected=0, vdd="vdd"):
    """The slice with word line ROW on wl(ROW), column `selected` switched to CD and no write,
    supplied from vdd."""
    nodes = {f"WL{row}": wl(row) for row in ROWS}
    nodes |= {f"{line}{column}": f"{line.lower()}{column}" for column in COLUMNS for line in ("DL", "DLB")}
    nodes |= {f"Y_B{column}": "0" if column == selected else "vdd" for column in COLUMNS}
    nodes |= {f"WS{column}": "0" for column in COLUMNS}
    nodes |= {"LOAD_B": "load_b", "CD": "cd", "CDB": "cdb", "SO": "so", "SOB": "sob", "RE": "re", "NBIAS": "nbias",
              "SE": "se", "Q": "q", "D": "d", "WE": "we", "VSSA": "0", "VDD": vdd, "VSS": "0"}
    return f"{name} " + " ".join(nodes[port] for port in column_slice.ports().split()) + " column_slice"


def start(stored):
    """Written cells and lines near their read levels, so the operating point starts close."""
    lines = []
    for row in ROWS:
        for column in COLUMNS:
            high, low = ("{vdd}", "0") if stored(row, column) else ("0", "{vdd}")
            lines.append(f".nodeset v(xdut.xb{row}_{column}.q)={high} v(xdut.xb{row}_{column}.qb)={low}")
    lines += [f".nodeset v(dl{column})={{vdd-0.1}} v(dlb{column})={{vdd-0.1}}" for column in COLUMNS]
    lines.append(".nodeset v(cd)={vdd-0.07} v(cdb)={vdd-0.07} v(so)={vdd-0.2} v(sob)={vdd-0.2}")
    return lines


TAILS = """\
* THREE MORE TAILS ON THE BIAS LINE, their bases at the read level
VCM cm 0 {vdd-0.07}
XS1 cm cm so1 sob1 re nbias 0 vdd 0 hbt_sense
XS2 cm cm so2 sob2 re nbias 0 vdd 0 hbt_sense
XS3 cm cm so3 sob3 re nbias 0 vdd 0 hbt_sense"""

OFFSET = f"""\
Offset of the read path: column slice with equal read currents and a steered null
* Typed out by benches/slice_benches.py.
* Column 0 is selected and no word line is high. A read stack at the data lines' level sets
* the read current, which BDL and BDLB draw from both data lines of the column. Current
* steered from DLB0 to DL0 then nulls SO - SOB. Half the CD differential at equal currents
* is the midpoint of a read of 0 and a read of 1 (design review P2), so the offset is the
* null less that half.

VDD vdd 0 {{vdd}}
VLOAD load_b 0 0
VRE re 0 {{vdd}}
VPD pd 0 0
VWL wl 0 0
VD d 0 0
VWE we 0 0
VSE se 0 0
XBIAS pd nbias 0 vdd 0 sense_bias
{slice_line("XDUT", lambda row: "wl")}

{TAILS}

* READ CURRENT AND ITS STEERING
* One DC sweep of VSTEP walks through every case, so each point starts from the one before:
* steps 0 to 40 move 1.25 uA steps from DLB0 to DL0 around equal currents (step 20),
* step 41 reads from DL0 alone and step 42 from DLB0 alone.
* The read current comes from the cell's read stack, its access and pull-down devices at the
* bitcell's sizes with both gates high, because a whole cell with its word line high can
* settle at its metastable point in an operating point.
VREFBL refbl_s 0 {{vdd-0.1}}
VREF refbl_s refbl 0
XACCESS refbl vdd refq 0 sg13_lv_nmos w={um(CELL.access_width)} l={um(CELL.length)} ng=1 m=1
XPULLDOWN refq vdd 0 0 sg13_lv_nmos w={um(CELL.pulldown_width)} l={um(CELL.length)} ng=1 m=1
VSTEP step 0 0
BDL dl0 0 I = i(vref) * (v(step) > 41.5 ? 0 : 1) - (v(step) < 40.5 ? (v(step) - 20) * 1.25u : 0)
BDLB dlb0 0 I = i(vref) * ((v(step) > 40.5 && v(step) < 41.5) ? 0 : 1)
+ + (v(step) < 40.5 ? (v(step) - 20) * 1.25u : 0)

* LONE TAIL DEVICE, one finger of the mirror with its gate on NBIAS, in saturation
BLONEG lone_g 0 V = v(nbias)
VLONED lone_d 0 0.2
XLONE lone_d lone_g 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1

{chr(10).join(start(lambda row, column: 0))}

.control
save all @n.xlone.nsg13_lv_nmos[vdss]
dc vstep 0 42 1
let cd_diff_mv = (v(cd) - v(cdb)) * 1e3
let so_diff = v(so) - v(sob)

* NULL, where SO - SOB is linear over each 2 mV step of CD - CDB
meas dc cd_equal_mv find cd_diff_mv at=20
meas dc cd_null_mv find cd_diff_mv when so_diff=0 from=0 to=40
let cd_offset_mv = cd_null_mv - cd_equal_mv / 2
echo "cd_offset_mv = $&cd_offset_mv"

* SECOND METHOD: the null less the midpoint of a read on each line
meas dc read_dl_mv find cd_diff_mv at=41
meas dc read_dlb_mv find cd_diff_mv at=42
let midpoint_mv = (read_dl_mv + read_dlb_mv) / 2
let cd_offset_mid_mv = cd_null_mv - midpoint_mv
echo "cd_offset_mid_mv = $&cd_offset_mid_mv"

* CD LEVEL AND TAIL HEADROOM AT EQUAL CURRENTS (design review T6)
meas dc cd_level_v find v(cd) at=20
let headroom = v(xdut.xsense.t) - @n.xlone.nsg13_lv_nmos[vdss]
meas dc tail_headroom find headroom at=20
let tail_headroom_mv = tail_headroom * 1e3
echo "tail_headroom_mv = $&tail_headroom_mv"
.endc
.end
"""

CURRENT = f"""\
Supply current of one column slice over a read cycle at 200 MHz
* Typed out by benches/slice_benches.py.
* The cells start written (Q low in every cell of row 0, alternating elsewhere). The cycle
* starts at 0: RE turns the tail on at 0.1 ns, word line 0 rises at 0.2 ns, SE fires at
* 1.0 ns, and the word line falls at the falling clock edge (2.5 ns), RE and SE 0.1 ns
* later. VSLICE feeds the measured slice alone; the bias and the three other tails on its
* NBIAS line have their own supply.

VDD vdd 0 {{vdd}}
VSLICE vdd vdd_slice 0
VLOAD load_b 0 0
VPD pd 0 0
VRE re 0 PWL(0 0 0.1n 0 0.15n {{vdd}} 2.6n {{vdd}} 2.65n 0)
VWL0 wl0 0 PWL(0 0 0.2n 0 0.25n {{vdd}} 2.5n {{vdd}} 2.55n 0)
VWL wl 0 0
VSE se 0 PWL(0 0 1.0n 0 1.05n {{vdd}} 2.6n {{vdd}} 2.65n 0)
VD d 0 0
VWE we 0 0
XBIAS pd nbias 0 vdd 0 sense_bias
{slice_line("XDUT", lambda row: "wl0" if row == 0 else "wl", vdd="vdd_slice")}
{"CQ q 0 5f" if "Q" in column_slice.ports().split() else "* no latch yet, so no Q"}

{TAILS}

{chr(10).join(line.replace(".nodeset", ".ic") for line in start(lambda row, column: 0 if row == 0 else (row + column) % 2))}

.control
tran 10p 5n
let slice_ua = i(vslice) * 1e6
meas tran average_ua avg slice_ua from=0 to=5n
let slice_supply_ma = average_ua / 1e3
echo "slice_supply_ma = $&slice_supply_ma"
meas tran read_ua avg slice_ua from=1.5n to=2.4n
meas tran idle_ua avg slice_ua from=4n to=5n
.endc
.end
"""

# The check of the offset bench finds the null a second way, with the current steered between
# CD and CDB at equal read currents, so that it shares no source with the first null.
CHECK = OFFSET.replace(
    "Offset of the read path: column slice with equal read currents and a steered null",
    "Offset of the read path, checked: the null found again by current steered on CD").replace(
    ".control\n", """* NULL BY CD
ISTEERCD cdb cd DC 0

.control
""").replace(
    ".endc", """
* NULL BY CD, at equal read currents
set null_dl = $&cd_null_mv
set midpoint = $&midpoint_mv
alter vstep dc = 20
dc isteercd -25u 25u 1.25u
let cd_diff_mv = (v(cd) - v(cdb)) * 1e3
let so_diff = v(so) - v(sob)
meas dc cd_null_cd_mv find cd_diff_mv when so_diff=0
let cd_offset_cd_mv = cd_null_cd_mv - $midpoint
echo "cd_offset_cd_mv = $&cd_offset_cd_mv"
.endc""")

(OUT / "offset.sp").write_text(OFFSET)
(OUT / "offset_check.sp").write_text(CHECK)
(OUT / "current.sp").write_text(CURRENT)
