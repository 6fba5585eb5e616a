HBT sense amplifier slice on a bias line shared by four slices

* SUPPLIES
* The measured slice's tail returns to ground through VTAIL on its VSSA port and the bias cell
* draws through VIREF, so both currents are read at ports and the deck runs unchanged on
* extracted cells. VSLICE sets the measured slice's VSS. The bias cell's VSSA and VSS meet at
* ground, as the tile joins them beside it.
VDD vdd 0 {vdd}
VIREF vdd vdd_ref 0
VTAIL vssa_dut 0 0
VSLICE vss_dut 0 0

* CONTROLS
* op and dc take the DC values (PD low, RE high). The transient wakes the bias with RE high,
* then turns RE off from 2.5 to 3.5 ns to time the slice alone.
VPD pd 0 DC 0 PULSE({vdd} 0 0.2n 50p 50p 1 2)
VRE re 0 DC {vdd} PWL(0 {vdd} 2.5n {vdd} 2.55n 0 3.5n 0 3.55n {vdd})

* COMMON DATA LINES
* VIN is in millivolts, so the offset measure needs no second line to scale it. In the
* transient it reverses at 5 ns, as a read of the opposite data would.
VCM cm 0 {vdd-0.05}
VIN vin 0 DC 30 PWL(0 30 5n 30 5.02n -30)
ECD cd_drive cm vin 0 0.5m
ECDB cdb_drive cm vin 0 -0.5m

RCD1 cd_drive cd1 1k
RCDB1 cdb_drive cdb1 1k
RCD2 cm cd2 1k
RCDB2 cm cdb2 1k
RCD3 cm cd3 1k
RCDB3 cm cdb3 1k
RCD4 cm cd4 1k
RCDB4 cm cdb4 1k

CCD1 cd1 0 20f
CCDB1 cdb1 0 20f
CCD2 cd2 0 20f
CCDB2 cdb2 0 20f
CCD3 cd3 0 20f
CCDB3 cdb3 0 20f
CCD4 cd4 0 20f
CCDB4 cdb4 0 20f

* BIAS AND SLICES
XBIAS pd nbias 0 vdd_ref 0 sense_bias
XS1 cd1 cdb1 so1 sob1 re nbias vssa_dut vdd vss_dut hbt_sense
XS2 cd2 cdb2 so2 sob2 re nbias 0 vdd 0 hbt_sense
XS3 cd3 cdb3 so3 sob3 re nbias 0 vdd 0 hbt_sense
XS4 cd4 cdb4 so4 sob4 re nbias 0 vdd 0 hbt_sense

* LATCHES
* Each slice's own extracted sense_latch loads SO and SOB, with SE low as while a read develops.
VSE se 0 0
XL1 so1 sob1 se q1 qb1 vdd vss_dut sense_latch
XL2 so2 sob2 se q2 qb2 vdd 0 sense_latch
XL3 so3 sob3 se q3 qb3 vdd 0 sense_latch
XL4 so4 sob4 se q4 qb4 vdd 0 sense_latch

.control
* SETTLED AT 30 MV
op
let so_diff = v(so1) - v(sob1)
let tail_ua = i(vtail) * 1e6
let gain_30mv = so_diff / (v(cd1) - v(cdb1))
let so_30mv_mv = so_diff * 1e3
let emitter_v = v(xs1.e)
let tail_rc_v = 2 * v(vdd) - v(so1) - v(sob1)
let ref_ua = i(viref) * 1e6
let vgs_ref_v = v(nbias)
echo "tail_ua = $&tail_ua"
echo "gain_30mv = $&gain_30mv"
echo "so_30mv_mv = $&so_30mv_mv"
echo "emitter_v = $&emitter_v"
echo "tail_rc_v = $&tail_rc_v"
echo "ref_ua = $&ref_ua"
echo "vgs_ref_v = $&vgs_ref_v"
set tail_settled = $&i(vtail)
set so_settled = $&so_diff

* SLICE VSS 20 MV ABOVE THE BIAS
* The quiet return stays at the bias cell's potential (design review F1).
alter vslice dc = 0.02
op
let tail_rc_vss20_v = 2 * v(vdd) - v(so1) - v(sob1)
echo "tail_rc_vss20_v = $&tail_rc_vss20_v"
alter vslice dc = 0

* QUIET RETURN OF THE FAR SLICE RAISED BY ITS LINE DROP
* 1.95 mV covers the drop of the tile's VSSA line at the far slice, 1.913 mV in our extraction
* of the drawn tile with the largest tail current (python3 -m buckle_rows.analysis.vssa_drop).
alter vtail dc = 1.95e-3
op
let tail_rc_vssa_drop_v = 2 * v(vdd) - v(so1) - v(sob1)
echo "tail_rc_vssa_drop_v = $&tail_rc_vssa_drop_v"
alter vtail dc = 0

* OFFSET
dc vin -25 25 0.1
let so_diff = v(so1) - v(sob1)
meas dc offset_mv when so_diff=0

* WAKE-UP AND SETTLING
* The tail current is read in the VSSA lead, so it also carries the displacement current of
* every capacitance to VSSA in the cell. SO - SOB, which the latch reads, is timed as well.
tran 5p 6.5n
let tail_fraction = i(vtail) / $tail_settled
let after_pd_ns = time * 1e9 - 0.225
meas tran wake_ns find after_pd_ns when tail_fraction=0.9 rise=1 to=2.5n
let after_re_ns = time * 1e9 - 3.525
let tail_error = abs(tail_fraction - 1)
meas tran settle_ns find after_re_ns when tail_error=0.1 cross=last from=3.525n
let so_error = abs((v(so1) - v(sob1)) / $so_settled - 1)
meas tran so_settle_ns find after_re_ns when so_error=0.1 cross=last from=3.525n to=5n
let after_step_ns = time * 1e9 - 5.01
let so_reversed = v(sob1) - v(so1)
meas tran reverse_ns find after_step_ns when so_reversed=0.1 rise=1 from=5.01n
.endc
.end
