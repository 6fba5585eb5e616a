"""Types out the read-path benches: the loads bench and the column-slice benches, whose start
holds a line for every storage node, and whose lone devices take the tile's sizes.

Writes beside itself, or into the folder given as its first argument; --tile names another
tile description.
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows.analysis.cd_step import DIFFERENTIAL  # noqa: E402
from buckle_rows.analysis.spice import kit_device, um  # noqa: E402
from buckle_rows.cells import column_slice  # noqa: E402
from buckle_rows.description import DEFAULT, load  # noqa: E402

ARGUMENTS = argparse.ArgumentParser()
ARGUMENTS.add_argument("out", nargs="?", type=pathlib.Path, default=pathlib.Path(__file__).parent)
ARGUMENTS.add_argument("--tile", type=pathlib.Path, default=DEFAULT)
OPTIONS = ARGUMENTS.parse_args()
OUT = OPTIONS.out
COLUMNS = range(column_slice.COLUMNS)
TILE = load(OPTIONS.tile)
ROWS = range(TILE.rows)
CELL = TILE.sizes["bitcell"]
DL_LOAD = TILE.sizes["dl_load"]
Y_SWITCH = TILE.sizes["y_switch"]
WRITE_SWITCH = TILE.sizes["write_switch"]
CD_LOAD = TILE.sizes["cd_load"]
SENSE = TILE.sizes["hbt_sense"]


def slice_line(name, wl, selected=0, vdd="vdd"):
    """The slice with word line ROW on wl(ROW), column `selected` switched to CD and no write,
    supplied from vdd."""
    nodes = {f"WL{row}": wl(row) for row in ROWS}
    nodes |= {f"{line}{column}": f"{line.lower()}{column}" for column in COLUMNS for line in ("DL", "DLB")}
    nodes |= {f"Y_B{column}": "0" if column == selected else "vdd" for column in COLUMNS}
    nodes |= {f"WS{column}": "0" for column in COLUMNS}
    nodes |= {"LOAD_B": "load_b", "CD": "cd", "CDB": "cdb", "SO": "so", "SOB": "sob", "RE": "re", "NBIAS": "nbias",
              "SE": "se", "Q": "q", "D": "d", "WE": "we", "CK": "ck", "VSSA": "0", "VDD": vdd, "VSS": "0"}
    return f"{name} " + " ".join(nodes[port] for port in column_slice.ports().split()) + " column_slice"


def start(stored):
    """Written cells and lines near their read levels, so the operating point starts close. The
    flop holds 0 with CK low: its master follows D = 0 and its slave keeps Q = 0 for the write driver."""
    lines = [".nodeset v(xdut.xflop.m)={vdd} v(xdut.xflop.mb)=0 v(xdut.xflop.s)=0 v(xdut.xflop.sb)={vdd}"]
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
VCK ck 0 0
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
VCK ck 0 0
VWE we 0 0
XBIAS pd nbias 0 vdd 0 sense_bias
{slice_line("XDUT", lambda row: "wl0" if row == 0 else "wl", vdd="vdd_slice")}
CQ q 0 10f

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


def lone(name, count, drain, gate, source, bulk, kind, width, length):
    """Repeated lone kit devices, one line each."""
    return [kit_device(f"{name}{index}", drain, gate, source, bulk, kind, width, length)
            for index in range(1, count + 1)]


def read_network(prefix):
    """The loads bench's read: an extracted bitcell reads 0 into DL through the extracted loads,
    Y switch and write switch, and VCELL and VYS give the chord resistances."""
    p = prefix
    return f"""\
VWL{p} {p}wl 0 {{vdd}}
VYB{p} {p}y_b 0 0
VWS{p} {p}ws 0 0
VWD{p} {p}wd 0 {{vdd}}
VCELL{p} {p}dl {p}bl 0
VCELLB{p} {p}dlb {p}blb 0
VYS{p} {p}cd {p}cd_y 0
VYSB{p} {p}cdb {p}cdb_y 0
XC{p} {p}bl {p}blb {p}wl vdd 0 bitcell
XDL{p} {p}dl {p}dlb load_b vdd dl_load
XY{p} {p}dl {p}dlb {p}cd_y {p}cdb_y {p}y_b vdd y_switch
XW{p} {p}dl {p}dlb {p}wd {p}wd {p}ws 0 write_switch
XCD{p} {p}cd {p}cdb vdd 0 cd_load
.nodeset v(xc{p}.q)=0 v(xc{p}.qb)={{vdd}}"""


def device_loads():
    """Lone kit devices as the read finds them on DL0 and on CD, each group on its own AC source.
    The npn13G2 units come twice: with the collector held, and with it following the base, so
    that their base-collector part can be told from the base-emitter part."""
    lines = ["VCDL c_dl 0 DC {vdd-0.1} AC 1", "VCCD c_cd 0 DC {vdd-0.07} AC 1", "VCDLEVEL c_dl_level 0 {vdd-0.1}",
             "VCCDLEVEL c_cd_level 0 {vdd-0.07}", "VCQ c_q 0 0.13", "VCSO c_so 0 {vdd-0.2}"]
    lines += ["* on DL0: the read cell's access device, the others off, the loads and their dummies, the Y",
              "* switch on and the write switch off"]
    lines += lone("DACCESSON", 1, "c_dl", "vdd", "c_q", "0", "nmos", CELL.access_width, CELL.length)
    lines += lone("DACCESS", TILE.rows - 1, "c_dl", "0", "0", "0", "nmos", CELL.access_width, CELL.length)
    lines += lone("DLOAD", DL_LOAD.fingers, "c_dl", "0", "vdd", "vdd", "pmos", DL_LOAD.width, DL_LOAD.length)
    lines += lone("DDUMMY", 2, "c_dl", "vdd", "vdd", "vdd", "pmos", DL_LOAD.width, DL_LOAD.length)
    lines += lone("DY", 1, "c_dl", "0", "c_cd_level", "vdd", "pmos", Y_SWITCH.width, Y_SWITCH.length)
    lines += lone("DWRITE", 1, "c_dl", "0", "vdd", "0", "nmos", WRITE_SWITCH.width, WRITE_SWITCH.length)
    lines += ["* on CD: the selected Y switch and three off, the loads and their dummies, and the bases"]
    lines += lone("CYON", 1, "c_cd", "0", "c_dl_level", "vdd", "pmos", Y_SWITCH.width, Y_SWITCH.length)
    lines += lone("CY", column_slice.COLUMNS - 1, "c_cd", "vdd", "c_dl_level", "vdd", "pmos", Y_SWITCH.width,
                  Y_SWITCH.length)
    lines += lone("CLOAD", CD_LOAD.fingers, "c_cd", "0", "vdd", "vdd", "pmos", CD_LOAD.width, CD_LOAD.length)
    lines += lone("CDUMMY", 2, "c_cd", "vdd", "vdd", "vdd", "pmos", CD_LOAD.width, CD_LOAD.length)
    lines += ["* the bases, on their own AC sources; the emitters sit on an AC ground fed by a round share",
              "* of the tail, 190 uA over the units",
              "VCHELD c_held 0 DC {vdd-0.07} AC 1", f"IHBT c_e 0 {190 / (2 * SENSE.rows):.4g}u", "CHBT c_e 0 1n",
              "VCFOLLOW c_follow 0 DC {vdd-0.07} AC 1", "VCFOLLOWC c_follow c_colf 0.13",
              f"IHBTF c_ef 0 {190 / (2 * SENSE.rows):.4g}u", "CHBTF c_ef 0 1n"]
    lines += [f"XQHELD{index} c_so c_held c_e 0 npn13G2 Nx=1" for index in range(1, SENSE.rows + 1)]
    lines += [f"XQFOLLOW{index} c_colf c_follow c_ef 0 npn13G2 Nx=1" for index in range(1, SENSE.rows + 1)]
    return "\n".join(lines)


CD_LEVELS = (0.030, 0.041)      # V of CD - CDB, architecture, section Control and timing
SO_LEVEL = 0.100                # V of SO - SOB


def read_times():
    """Measures of the read times of both reads. Each crossing is sought only where the read's
    peak passes the level, so that a level never reached prints nothing and voids nothing."""
    lines = []
    for start, word, origin, end, cd, so in (("rest", "wl0_at", "1n", "4n", "read", "so_read"),
                                             ("opposite", "wl15_at", "4n", "7n", "opposite", "so_opposite")):
        for level, signal, name in ((CD_LEVELS[0], cd, "cd30"), (CD_LEVELS[1], cd, "cd41"), (SO_LEVEL, so, "so100")):
            figure = f"{start}_{name}"
            lines += [f"meas tran {figure}_peak max {signal} from={origin} to={end}",
                      f"if {figure}_peak > {level:g}",
                      f"  meas tran {figure}_at when {signal}={level:g} rise=1 from={origin}",
                      f"  let {figure}_ps = ({figure}_at - {word}) * 1e12",
                      f'  echo "{figure}_ps = $&{figure}_ps"',
                      "end"]
    return "\n".join(lines)


SWING = f"""\
Read step on the common data line: a read from rest and a read of opposite data, column slice
* Typed out by benches/slice_benches.py.
* Column 0 is selected and the tail is on. Row 0 holds 0 and row 15 holds 1 in every column.
* Word line 0 rises at 1 ns, from rest. At 4 ns it falls as word line 15 rises: the read of
* opposite data of the Hitachi paper (A 7 ns/350 mW 16Kb Hi-BiCMOS Static RAM, section 3,
* Fig. 4). Each delay runs from the rising word line at 50% to a CD differential of
* {DIFFERENTIAL * 1e3:g} mV of the new data, the signal that the paper's sense amplifier detects.
* The word lines switch in 10 ps, so that the delay is the CD network's and not the edge's.
* The post step feeds the CD model with R1, R2, R3 and I of the loads bench's read network,
* the device capacitances of lone kit devices, and our extractor's wire capacitances.

VDD vdd 0 {{vdd}}
VLOAD load_b 0 0
VRE re 0 {{vdd}}
VPD pd 0 0
VD d 0 0
VCK ck 0 0
VWE we 0 0
VSE se 0 0
VWL wl 0 0
VWL0 wl0 0 PWL(0 0 1n 0 1.01n {{vdd}} 4n {{vdd}} 4.01n 0)
VWL15 wl{TILE.rows - 1} 0 PWL(0 0 4n 0 4.01n {{vdd}})
XBIAS pd nbias 0 vdd 0 sense_bias
{slice_line("XDUT", lambda row: {0: "wl0", TILE.rows - 1: f"wl{TILE.rows - 1}"}.get(row, "wl"))}

{TAILS}

* READ NETWORK OF THE LOADS BENCH
{read_network("r_")}
.ic v(xcr_.q)=0 v(xcr_.qb)={{vdd}}

* DEVICE CAPACITANCES
{device_loads()}

{chr(10).join(start(lambda row, column: 1 if row == TILE.rows - 1 else 0 if row == 0 else (row + column) % 2))}
{chr(10).join(line.replace(".nodeset", ".ic") for line in start(lambda row, column: 1 if row == TILE.rows - 1 else 0 if row == 0 else (row + column) % 2))}

.control
tran 2p 7n
let read = v(cdb) - v(cd)
let opposite = v(cd) - v(cdb)
let so_read = v(sob) - v(so)
meas tran wl0_at when v(wl0)={{vdd/2}} rise=1
meas tran rest_at when read={DIFFERENTIAL:g} rise=1 from=1n
meas tran swing_rest find read at=3.95n
meas tran so_settled find so_read at=3.95n
meas tran wl15_at when v(wl{TILE.rows - 1})={{vdd/2}} rise=1
meas tran opposite_at when opposite={DIFFERENTIAL:g} rise=1 from=4n
meas tran swing_opposite find opposite at=6.95n
let rest_ps = (rest_at - wl0_at) * 1e12
let opposite_ps = (opposite_at - wl15_at) * 1e12
let swing_rest_mv = swing_rest * 1e3
let swing_opposite_mv = swing_opposite * 1e3
let gain_settled = so_settled / swing_rest
echo "rest_ps = $&rest_ps"
echo "opposite_ps = $&opposite_ps"
echo "swing_rest_mv = $&swing_rest_mv"
echo "swing_opposite_mv = $&swing_opposite_mv"
echo "gain_settled = $&gain_settled"

* READ TIMES from the word line at 50% to CD - CDB at {CD_LEVELS[0] * 1e3:g} mV and {CD_LEVELS[1] * 1e3:g} mV of the new data
* ({CD_LEVELS[0] * 1e3:g} mV and 4.5 sigma of the worst offset) and to SO - SOB at {SO_LEVEL * 1e3:g} mV, the delay row's level
* (architecture, section Control and timing). A level that a read never reaches prints no figure.
let so_opposite = v(so) - v(sob)
{read_times()}

* READ NETWORK, settled with the slice's first read
meas tran icell find i(vcellr_) at=3.95n
meas tran iy find i(vysr_) at=3.95n
meas tran dl_level find v(r_dl) at=3.95n
meas tran cd_level find v(r_cd) at=3.95n
meas tran supply find v(vdd) at=3.95n
let cell_ua = icell * 1e6
let r1_kohm = (supply - dl_level) / (icell - iy) / 1e3
let r2_kohm = (cd_level - dl_level) / iy / 1e3
let r3_kohm = (supply - cd_level) / iy / 1e3
echo "cell_ua = $&cell_ua"
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
echo "r3_kohm = $&r3_kohm"

ac lin 1 1g 1g
let c_dl_device_ff = -imag(i(vcdl)) / (2 * pi * 1e9) * 1e15
let c_cd_device_ff = -imag(i(vccd)) / (2 * pi * 1e9) * 1e15
let c_bases_held_ff = -imag(i(vcheld)) / (2 * pi * 1e9) * 1e15
let c_bases_follow_ff = -imag(i(vcfollow)) / (2 * pi * 1e9) * 1e15
echo "c_dl_device_ff = $&c_dl_device_ff"
echo "c_cd_device_ff = $&c_cd_device_ff"
echo "c_bases_held_ff = $&c_bases_held_ff"
echo "c_bases_follow_ff = $&c_bases_follow_ff"
.endc
.end
"""

(OUT / "offset.sp").write_text(OFFSET)
(OUT / "offset_check.sp").write_text(CHECK)
(OUT / "current.sp").write_text(CURRENT)
(OUT / "swing.sp").write_text(SWING)
