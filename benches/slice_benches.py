"""Types out the column-slice benches (offset.sp), whose start holds a line for every storage node.

Writes beside itself, or into the folder given as its one argument.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows.cells import column_slice  # noqa: E402

OUT = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent
COLUMNS = range(column_slice.COLUMNS)
ROWS = range(column_slice.SIZES.rows)


def slice_line(name, wl, selected=0):
    """The slice with every word line on wl, column `selected` switched to CD and no write."""
    nodes = {f"WL{row}": wl(row) for row in ROWS}
    nodes |= {f"{line}{column}": f"{line.lower()}{column}" for column in COLUMNS for line in ("DL", "DLB")}
    nodes |= {f"Y_B{column}": "0" if column == selected else "vdd" for column in COLUMNS}
    nodes |= {f"WS{column}": "0" for column in COLUMNS}
    nodes |= {"LOAD_B": "load_b", "CD": "cd", "CDB": "cdb", "SO": "so", "SOB": "sob", "RE": "re", "NBIAS": "nbias",
              "VDD": "vdd", "VSS": "0"}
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
XS1 cm cm so1 sob1 re nbias vdd 0 hbt_sense
XS2 cm cm so2 sob2 re nbias vdd 0 hbt_sense
XS3 cm cm so3 sob3 re nbias vdd 0 hbt_sense"""

OFFSET = f"""\
Offset of the read path: column slice with equal read currents and a steered null
* Typed out by benches/slice_benches.py.
* Column 0 is selected and no word line is high. A reference bitcell, reading from a bit
* line held at the data lines' level, sets the read current, which FDL and FDLB draw from
* both data lines of the column. Steering current from DLB0 to DL0 then nulls SO - SOB. Half the CD differential at equal currents is the midpoint of a read of 0 and
* a read of 1 (design review P2), so the offset is the null less that half.

VDD vdd 0 {{vdd}}
VLOAD load_b 0 0
VRE re 0 {{vdd}}
VPD pd 0 0
VWL wl 0 0
XBIAS pd nbias vdd 0 sense_bias
{slice_line("XDUT", lambda row: "wl")}

{TAILS}

* READ CURRENT AND ITS STEERING
* One DC sweep of VSTEP walks through every case, so each point starts from the one before:
* steps 0 to 40 move 1.25 uA steps from DLB0 to DL0 around equal currents (step 20),
* step 41 reads from DL0 alone and step 42 from DLB0 alone.
VREFWL refwl 0 {{vdd}}
VREFBL refbl_s 0 {{vdd-0.1}}
VREF refbl_s refbl 0
XREF refbl vdd refwl vdd 0 bitcell
.nodeset v(xref.q)=0 v(xref.qb)={{vdd}}
VSTEP step 0 0
BDL dl0 0 I = i(vref) * (v(step) > 41.5 ? 0 : 1) - (v(step) < 40.5 ? (v(step) - 20) * 1.25u : 0)
BDLB dlb0 0 I = i(vref) * ((v(step) > 40.5 && v(step) < 41.5) ? 0 : 1) + (v(step) < 40.5 ? (v(step) - 20) * 1.25u : 0)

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
let cd_offset_mid_mv = cd_null_mv - (read_dl_mv + read_dlb_mv) / 2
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

(OUT / "offset.sp").write_text(OFFSET)
