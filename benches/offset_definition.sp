offset definition: CD differential at the null with and without the loads' error
* A stand-in for the read path: ideal load resistors with a 2% mismatch and equal cell
* currents feed CD and CDB of one extracted slice. The null is found twice on the same
* mismatch sample, first with CD steered by a differential current through the loads, then
* with the loads shorted and CD forced. Both nulls give the pair alone; only the difference
* from the CD differential at equal currents carries the loads' error.

VDD vdd 0 {vdd}
VPD pd 0 0
VRE re 0 {vdd}
XBIAS pd nbias 0 vdd 0 sense_bias
XS cd cdb so sob re nbias 0 vdd 0 hbt_sense

* LOADS AND CELL CURRENTS
VCD top_cd 0 {vdd}
VCDB top_cdb 0 {vdd}
RL top_cd cd 2k
RLB top_cdb cdb 2.04k
ICELL cd 0 50u
ICELLB cdb 0 50u
IDIFF cdb cd 0

.control
* STEERED: IDIFF moves current from CD's load to CDB's
dc idiff -20u 20u 0.05u
let so_diff = v(so) - v(sob)
let cd_diff = (v(cd) - v(cdb)) * 1e3
meas dc null_steered_mv find cd_diff when so_diff=0
meas dc cd_equal_mv find cd_diff at=0
set steered = $&null_steered_mv
set equal = $&cd_equal_mv
let common = v(vdd)[0] - 0.1
let low = common - 0.025
let high = common + 0.025

* FORCED: loads shorted, CD swept against CDB at the same common mode
alter rl = 1m
alter rlb = 1m
alter icell dc = 0
alter icellb dc = 0
alter vcdb dc = $&common
dc vcd $&low $&high 0.1m
let so_diff = v(so) - v(sob)
let cd_diff = (v(cd) - v(cdb)) * 1e3
meas dc null_forced_mv find cd_diff when so_diff=0
let path_offset_mv = $steered - $equal
echo "path_offset_mv = $&path_offset_mv"
.endc
.end
