Sense latch strobed by SE, with SO and SOB driven about 1.0 V through collector-sized loads

* SUPPLY
VDD vdd 0 {vdd}

* STROBE
* SE rises at 0.1 ns and again at 4 ns. The search runs stop at 2.5 ns, before SE falls,
* so they see the first strobe alone.
VSE se 0 PWL(0 0 0.1n 0 0.15n {vdd} 2.6n {vdd} 2.65n 0 4n 0 4.05n {vdd})

* INPUTS
* VDIFF holds SO - SOB in volts. For the delay run VSTEP turns +100 mV into -100 mV while SE
* is low. The 2 kilohm loads stand for the rppd collector loads of hbt_sense, through which
* the strobe's kickback returns.
VCM cm 0 1.0
VDIFF diff 0 DC 0
VSTEP vin diff PWL(0 0 2.7n 0 2.72n -0.2)
ESO so_drive cm vin 0 0.5
ESOB sob_drive cm vin 0 -0.5
RSO so_drive so 2k
RSOB sob_drive sob 2k

* LATCH AND ITS LOAD
XL so sob se q qb vdd 0 sense_latch
CQ q 0 5f
CQB qb 0 5f
.ic v(q)=0 v(qb)={vdd}

.control
* DELAY
* Q starts low, rises on the first strobe (+100 mV) and falls on the second (-100 mV).
alter vdiff dc = 0.1
tran 5p 5.5n
let half = v(vdd)[0] / 2
set half = "$&half"
meas tran rise_s trig v(se) val=$half rise=1 targ v(q) val=$half rise=1
meas tran fall_s trig v(se) val=$half rise=2 targ v(q) val=$half fall=1
let delay_rise_ns = rise_s * 1e9
let delay_fall_ns = fall_s * 1e9
if delay_rise_ns > delay_fall_ns
  let delay_ns = delay_rise_ns
else
  let delay_ns = delay_fall_ns
end
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"

* SUPPLY while SE is high, from 0.45 to 1.35 ns after it rises, as in the current bench's
* read window
let latch_ua = -i(vdd) * 1e6
meas tran supply_ua avg latch_ua from=0.575n to=1.475n
* and the charge of one whole strobe, SE rising and falling and the precharge after it
meas tran strobe_charge integ latch_ua from=0 to=4n
let charge_fc = strobe_charge * 1e9
echo "charge_fc = $&charge_fc"

* OFFSET SEARCH
* Every run starts from Q low and strobes once, and Q at 2.5 ns is the decision. The ends of
* the bracket must decide 1 and 0; a sample that decides alike at both has no offset.
set low = -0.040
set high = 0.040
alter vdiff dc = $high
tran 10p 2.5n
meas tran q_high find v(q) at=2.5n
set q_high = "$&q_high"
alter vdiff dc = $low
tran 10p 2.5n
meas tran q_low find v(q) at=2.5n
set q_low = "$&q_low"
if $q_high > $half and $q_low < $half
  repeat 11
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter vdiff dc = $middle
    tran 10p 2.5n
    meas tran q_middle find v(q) at=2.5n
    if q_middle > $half
      set high = "$middle"
    else
      set low = "$middle"
    end
  end
  let offset_mv = ($low + $high) / 2 * 1e3
  echo "offset_mv = $&offset_mv"
end
.endc
.end
