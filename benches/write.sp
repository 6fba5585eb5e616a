Write through the write driver, one write switch and a data line of 16 bitcells

* ONE COLUMN
* The selected cell xc0 starts with Q at q0 and the other cells alternate. The extracted cells
* carry about 15 fF of each data line, and CDL adds the rest of a column with its periphery, so
* the line is about 30 fF. The three unselected write switches of the slice hang off the write
* lines with their data lines at VDD, and CWD stands for the Metal3 tracks across the slice.
.subckt column d we ws wl load_b vdd q0=0
XD d we wd wdb vdd 0 write_driver
XW dl dlb wd wdb ws 0 write_switch
XU1 vdd vdd wd wdb 0 0 write_switch
XU2 vdd vdd wd wdb 0 0 write_switch
XU3 vdd vdd wd wdb 0 0 write_switch
XL dl dlb load_b vdd dl_load
CDL dl 0 15f
CDLB dlb 0 15f
CWD wd 0 3f
CWDB wdb 0 3f
XC0 dl dlb wl vdd 0 bitcell
XC1 dl dlb 0 vdd 0 bitcell
XC2 dl dlb 0 vdd 0 bitcell
XC3 dl dlb 0 vdd 0 bitcell
XC4 dl dlb 0 vdd 0 bitcell
XC5 dl dlb 0 vdd 0 bitcell
XC6 dl dlb 0 vdd 0 bitcell
XC7 dl dlb 0 vdd 0 bitcell
XC8 dl dlb 0 vdd 0 bitcell
XC9 dl dlb 0 vdd 0 bitcell
XC10 dl dlb 0 vdd 0 bitcell
XC11 dl dlb 0 vdd 0 bitcell
XC12 dl dlb 0 vdd 0 bitcell
XC13 dl dlb 0 vdd 0 bitcell
XC14 dl dlb 0 vdd 0 bitcell
XC15 dl dlb 0 vdd 0 bitcell
.ic v(dl)={vdd} v(dlb)={vdd} v(wd)={vdd} v(wdb)={vdd}
.ic v(xc0.q)={q0} v(xc0.qb)={vdd-q0}
.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)={vdd} v(xc7.qb)=0 v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)={vdd} v(xc15.qb)=0
.ends

* CONTROLS
* WE, WS and the selected word line rise together, and the word line stays high for 1 ns.
* LOAD_B is high for the whole write.
VDD vdd 0 {vdd}
VLOAD load_b 0 {vdd}
VWE we 0 PWL(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)
VWS ws 0 PWL(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)
VWL wl 0 PWL(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)
VD1 d1 0 {vdd}
VD0 d0 0 0

* WRITES
* X1 writes a 1 over a 0 and so pulls WDB low, X0 the reverse through WD. In XH1 and XH0 the
* bench holds the storage node that would rise, so the cell never flips and its pull-up feeds
* the low write line until the end of the pulse.
X1 d1 we ws wl load_b vdd column q0=0
X0 d0 we ws wl load_b vdd column q0={vdd}
XH1 d1 we ws wl load_b vdd column q0=0
XH0 d0 we ws wl load_b vdd column q0={vdd}
VH1 xh1.xc0.q 0 0
VH0 xh0.xc0.qb 0 0

* LONE DEVICES
* A kit nMOS of the driver's kind with 50 mV across it, and the cell's pull-up with 0.8 V across
* it, about what it sees in the held fight. They are the hand model of the write test.
VLN lone_n 0 0.05
XLN lone_n vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
VLP lone_p 0 {vdd-0.8}
XLP lone_p 0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

.control
tran 2p 1.2n
let lone_nmos_rwl = -0.05 / i(vln) * (1 / 0.13) / 1e3
let lone_pullup = i(vlp) * 1e6
meas tran lone_nmos_rwl_kohm find lone_nmos_rwl at=0.1n
meas tran lone_pullup_ua find lone_pullup at=0.1n

let after_wl_ns = time * 1e9 - 0.225
let to_end_ns = 1 - after_wl_ns

* The later of the two writes: each side's difference rises through 0 when its cell flips,
* and the smaller of the two crosses when both have.
let rise1 = v(x1.xc0.q) - v(x1.xc0.qb)
let rise0 = v(x0.xc0.qb) - v(x0.xc0.q)
let later = (rise1 + rise0 - abs(rise1 - rise0)) / 2
meas tran flip_ns find after_wl_ns when later=0 rise=1
meas tran margin_ns find to_end_ns when later=0 rise=1

let held1 = v(xh1.wdb)
let held0 = v(xh0.wd)
let held = (held1 + held0 + abs(held1 - held0)) / 2
meas tran wd_low_v find held at=1.2n
.endc
.end
