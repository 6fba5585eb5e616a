bitcell read current from a precharged bit line
* The cell holds Q low, so BL discharges through the access device and the pull-down.
* Both bit lines and the word line sit at VDD, as at the start of a read.

vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xc bl blb wl vdd 0 bitcell

.ic v(xc.q)=0 v(xc.qb)={vdd}

.control
tran 10p 2n
meas tran bl_current find i(vbl) at=2n
meas tran q_end find v(xc.q) at=2n
let read_current_ua = -bl_current * 1e6
let q_mv = q_end * 1e3
echo "read_current_ua = $&read_current_ua"
echo "q_mv = $&q_mv"
.endc
.end
