Rising-edge D flop: clock to Q, setup and hold, and the FO4 delay of inv_1 beside it

* SUPPLY
VDD vdd 0 {vdd}

* CLOCK
* 50 ps ramps; CK crosses 50% rising at 0.525, 2.525 and 4.525 ns. A run to 4 ns sees the
* first two rising edges: the first loads the old data, the second is the one timed.
VCK ck 0 PWL(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0 2.5n 0 2.55n {vdd} 3.5n {vdd} 3.55n 0 4.5n 0 4.55n {vdd})

* DATA
* D is a until t1, b until t2 and a again after, with 50 ps ramps centred on t1 and t2.
.param a=0 b={vdd} t1=1.5n t2=3.5n
VD d 0 PWL(0 {a} {t1-25p} {a} {t1+25p} {b} {t2-25p} {b} {t2+25p} {a})

* FLOP AND ITS LOAD
XF d ck q vdd 0 flop
CQ q 0 10f

* FO4 CHAIN OF INV_1 (0.40/0.13 and 0.60/0.13 um)
* The second stage is timed; the first gives it an FO4 input edge and the third is its load.
VFO fo0 0 PWL(0 0 0.5n 0 0.55n {vdd} 2.5n {vdd} 2.55n 0)
XN1 fo1 fo0 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XP1 fo1 fo0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN2 fo2 fo1 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=4
XP2 fo2 fo1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=4
XN3 fo3 fo2 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=16
XP3 fo3 fo2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16
XN4 fo4 fo3 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=64
XP4 fo4 fo3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=64

.control
* CLOCK TO Q
* Q loads 0 on the first edge, rises on the second and falls on the third.
tran 5p 6n
let half = v(vdd)[0] / 2
let top = v(vdd)[0]
set half = "$&half"
set top = "$&top"
meas tran rise_s trig v(ck) val=$half rise=2 targ v(q) val=$half rise=1 td=2n
meas tran fall_s trig v(ck) val=$half rise=3 targ v(q) val=$half fall=1 td=4n
let clock_to_q_rise_ns = rise_s * 1e9
let clock_to_q_fall_ns = fall_s * 1e9
if clock_to_q_rise_ns > clock_to_q_fall_ns
  let clock_to_q_ns = clock_to_q_rise_ns
else
  let clock_to_q_ns = clock_to_q_fall_ns
end
echo "clock_to_q_rise_ns = $&clock_to_q_rise_ns"
echo "clock_to_q_fall_ns = $&clock_to_q_fall_ns"
echo "clock_to_q_ns = $&clock_to_q_ns"

* FO4
meas tran fo4_fall_s trig v(fo1) val=$half rise=1 targ v(fo2) val=$half fall=1
meas tran fo4_rise_s trig v(fo1) val=$half fall=1 targ v(fo2) val=$half rise=1
let fo4_ns = (fo4_fall_s + fo4_rise_s) / 2 * 1e9
echo "fo4_ns = $&fo4_ns"

* SEARCHES
* Each run loads a on the first edge and passes when Q holds b at 3.9 ns, 1.4 ns after the
* timed edge. The bracket's ends must fail and pass; twelve halvings then leave 0.24 ps.
* Setup is the time from D at 50% to CK at 50%, hold from CK at 50% to D at 50%.

* SETUP, CAPTURING 1
alterparam a = 0
alterparam b = $top
alterparam t2 = 8n
set fail = -0.3e-9
set pass = 0.7e-9
set offset = $pass
let moved = 2.525e-9 - ($offset)
set moved = "$&moved"
alterparam t1 = $moved
reset
tran 5p 4n
meas tran q_end find v(q) at=3.9n
let verdict = (q_end - $half) * 1
set pass_end = "$&verdict"
set offset = $fail
let moved = 2.525e-9 - ($offset)
set moved = "$&moved"
alterparam t1 = $moved
reset
tran 5p 4n
meas tran q_end find v(q) at=3.9n
let verdict = (q_end - $half) * 1
set fail_end = "$&verdict"
if $pass_end > 0 and $fail_end < 0
  repeat 12
    let middle = ($fail + $pass) / 2
    set offset = "$&middle"
    let moved = 2.525e-9 - ($offset)
    set moved = "$&moved"
    alterparam t1 = $moved
    reset
    tran 5p 4n
    meas tran q_end find v(q) at=3.9n
    let verdict = (q_end - $half) * 1
    if verdict > 0
      set pass = "$offset"
    else
      set fail = "$offset"
    end
  end
  let setup_one_ns = ($fail + $pass) / 2 * 1e9
  echo "setup_one_ns = $&setup_one_ns"
  set setup_one_ns = "$&setup_one_ns"
end

* SETUP, CAPTURING 0
alterparam a = $top
alterparam b = 0
alterparam t2 = 8n
set fail = -0.3e-9
set pass = 0.7e-9
set offset = $pass
let moved = 2.525e-9 - ($offset)
set moved = "$&moved"
alterparam t1 = $moved
reset
tran 5p 4n
meas tran q_end find v(q) at=3.9n
let verdict = (q_end - $half) * -1
set pass_end = "$&verdict"
set offset = $fail
let moved = 2.525e-9 - ($offset)
set moved = "$&moved"
alterparam t1 = $moved
reset
tran 5p 4n
meas tran q_end find v(q) at=3.9n
let verdict = (q_end - $half) * -1
set fail_end = "$&verdict"
if $pass_end > 0 and $fail_end < 0
  repeat 12
    let middle = ($fail + $pass) / 2
    set offset = "$&middle"
    let moved = 2.525e-9 - ($offset)
    set moved = "$&moved"
    alterparam t1 = $moved
    reset
    tran 5p 4n
    meas tran q_end find v(q) at=3.9n
    let verdict = (q_end - $half) * -1
    if verdict > 0
      set pass = "$offset"
    else
      set fail = "$offset"
    end
  end
  let setup_zero_ns = ($fail + $pass) / 2 * 1e9
  echo "setup_zero_ns = $&setup_zero_ns"
  set setup_zero_ns = "$&setup_zero_ns"
end

* HOLD OF 1, D FALLING AFTER THE EDGE
alterparam a = 0
alterparam b = $top
alterparam t1 = 1.5n
set fail = -0.5e-9
set pass = 0.5e-9
set offset = $pass
let moved = 2.525e-9 + ($offset)
set moved = "$&moved"
alterparam t2 = $moved
reset
tran 5p 4n
meas tran q_end find v(q) at=3.9n
let verdict = (q_end - $half) * 1
set pass_end = "$&verdict"
set offset = $fail
let moved = 2.525e-9 + ($offset)
set moved = "$&moved"
alterparam t2 = $moved
reset
tran 5p 4n
meas tran q_end find v(q) at=3.9n
let verdict = (q_end - $half) * 1
set fail_end = "$&verdict"
if $pass_end > 0 and $fail_end < 0
  repeat 12
    let middle = ($fail + $pass) / 2
    set offset = "$&middle"
    let moved = 2.525e-9 + ($offset)
    set moved = "$&moved"
    alterparam t2 = $moved
    reset
    tran 5p 4n
    meas tran q_end find v(q) at=3.9n
    let verdict = (q_end - $half) * 1
    if verdict > 0
      set pass = "$offset"
    else
      set fail = "$offset"
    end
  end
  let hold_one_ns = ($fail + $pass) / 2 * 1e9
  echo "hold_one_ns = $&hold_one_ns"
  set hold_one_ns = "$&hold_one_ns"
end

* HOLD OF 0, D RISING AFTER THE EDGE
alterparam a = $top
alterparam b = 0
alterparam t1 = 1.5n
set fail = -0.5e-9
set pass = 0.5e-9
set offset = $pass
let moved = 2.525e-9 + ($offset)
set moved = "$&moved"
alterparam t2 = $moved
reset
tran 5p 4n
meas tran q_end find v(q) at=3.9n
let verdict = (q_end - $half) * -1
set pass_end = "$&verdict"
set offset = $fail
let moved = 2.525e-9 + ($offset)
set moved = "$&moved"
alterparam t2 = $moved
reset
tran 5p 4n
meas tran q_end find v(q) at=3.9n
let verdict = (q_end - $half) * -1
set fail_end = "$&verdict"
if $pass_end > 0 and $fail_end < 0
  repeat 12
    let middle = ($fail + $pass) / 2
    set offset = "$&middle"
    let moved = 2.525e-9 + ($offset)
    set moved = "$&moved"
    alterparam t2 = $moved
    reset
    tran 5p 4n
    meas tran q_end find v(q) at=3.9n
    let verdict = (q_end - $half) * -1
    if verdict > 0
      set pass = "$offset"
    else
      set fail = "$offset"
    end
  end
  let hold_zero_ns = ($fail + $pass) / 2 * 1e9
  echo "hold_zero_ns = $&hold_zero_ns"
  set hold_zero_ns = "$&hold_zero_ns"
end

* WORST OF BOTH DATA VALUES, only where both searches found an edge
if $?setup_one_ns
  if $?setup_zero_ns
    if $setup_one_ns > $setup_zero_ns
      let setup_ns = $setup_one_ns
    else
      let setup_ns = $setup_zero_ns
    end
    echo "setup_ns = $&setup_ns"
  end
end
if $?hold_one_ns
  if $?hold_zero_ns
    if $hold_one_ns > $hold_zero_ns
      let hold_ns = $hold_one_ns
    else
      let hold_ns = $hold_zero_ns
    end
    echo "hold_ns = $&hold_ns"
  end
end
.endc
.end
