Read-path loads: data-line loads, Y switch and CD loads around one read current

* READ
* The extracted bitcell holds Q low and draws its read current from DL, with LOAD_B and Y_B
* low and the write switch off on write lines at VDD. VCELL reads the cell current and VYS
* the part that comes through the Y switch from CD, so the three chord resistances follow
* from the node voltages and two port currents.
VDD vdd 0 {vdd}
VWL wl 0 {vdd}
VLOAD load_b 0 0
VYB y_b 0 0
VWS ws 0 0
VWD wd 0 {vdd}
VCELL dl bl 0
VCELLB dlb blb 0
VYS cd cd_y 0
VYSB cdb cdb_y 0
XC bl blb wl vdd 0 bitcell
XDL dl dlb load_b vdd dl_load
XY dl dlb cd_y cdb_y y_b vdd y_switch
XW dl dlb wd wd ws 0 write_switch
XCD cd cdb vdd 0 cd_load
.nodeset v(xc.q)=0 v(xc.qb)={vdd}

* EQUAL CURRENTS
* A second set of the same cells, each data line sinking the cell's read current. Its CD
* differential comes from mismatch alone, and half of it is the midpoint of a read of 0 and
* a read of 1 (design review P2).
FDL dl2 0 VCELL 1
FDLB dlb2 0 VCELL 1
XDL2 dl2 dlb2 load_b vdd dl_load
XY2 dl2 dlb2 cd2 cdb2 y_b vdd y_switch
XW2 dl2 dlb2 wd wd ws 0 write_switch
XCD2 cd2 cdb2 vdd 0 cd_load

* LONE DEVICES
* One load finger and one Y switch device of the kit, at a fixed bias near the read's:
* the load with its gate at 0 and 50 mV across it, the switch with its source at 1.15 V,
* its drain at 1.12 V and its well at VDD. Their resistance times W/L is the hand model
* of the loads bench's test.
VLOADD load_d 0 {vdd-0.05}
XLOAD load_d 0 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1
VSWS sw_s 0 1.15
VSWD sw_d 0 1.12
XSW sw_d 0 sw_s vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 m=1

.control
op
let icell = i(vcell)
let iy = i(vys)
let cell_ua = icell * 1e6
let r1_kohm = (v(vdd) - v(dl)) / (icell - iy) / 1e3
let r2_kohm = (v(cd) - v(dl)) / iy / 1e3
let r3_kohm = (v(vdd) - v(cd)) / iy / 1e3
let dl_v = v(dl)
let cd_v = v(cd)
let swing_mv = (v(cdb) - v(cd)) * 1e3
let offset_mv = (v(cd2) - v(cdb2)) / 2 * 1e3
let lone_load_rwl_kohm = 0.05 / i(vloadd) * (1 / 0.3) / 1e3
let lone_switch_rwl_kohm = 0.03 / i(vswd) * (2.3 / 0.13) / 1e3
echo "cell_ua = $&cell_ua"
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
echo "r3_kohm = $&r3_kohm"
echo "dl_v = $&dl_v"
echo "cd_v = $&cd_v"
echo "swing_mv = $&swing_mv"
echo "offset_mv = $&offset_mv"
echo "lone_load_rwl_kohm = $&lone_load_rwl_kohm"
echo "lone_switch_rwl_kohm = $&lone_switch_rwl_kohm"
.endc
.end
