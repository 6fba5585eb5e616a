Row decoder: the 16 addresses clocked in turn, one word line a cycle and none while WLEN is low

* SUPPLY
VDD vdd 0 {vdd}

* CLOCK AND WLEN
* 5 ns cycles with 50 ps ramps. CK crosses 50% rising at 1 + 5n ns for cycle n = 0 to 15 and
* falling 2.5 ns later. WLEN rises 1.2 ns after CK, once the flops and the predecoders have
* settled, and falls with CK.
VCK ck 0 PULSE(0 {vdd} 0.975n 50p 50p 2.45n 5n)
VWLEN wlen 0 PULSE(0 {vdd} 2.175n 50p 50p 1.25n 5n)

* ADDRESS
* Cycle n samples address n. Each bit changes 0.5 ns after the edge before, while WLEN is low.
VA2 a2 0 PULSE(0 {vdd} 1.475n 50p 50p 4.95n 10n)
VA3 a3 0 PULSE(0 {vdd} 6.475n 50p 50p 9.95n 20n)
VA4 a4 0 PULSE(0 {vdd} 16.475n 50p 50p 19.95n 40n)
VA5 a5 0 PULSE(0 {vdd} 36.475n 50p 50p 39.95n 80n)

* DECODER AND ITS LOADS
* Each word line carries a row of 16 bitcells, about 25 fF: 0.9 fF of extracted wiring a cell
* and its two access gates, estimated.
XDEC a2 a3 a4 a5 ck wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
CWL0 wl0 0 25f
CWL1 wl1 0 25f
CWL2 wl2 0 25f
CWL3 wl3 0 25f
CWL4 wl4 0 25f
CWL5 wl5 0 25f
CWL6 wl6 0 25f
CWL7 wl7 0 25f
CWL8 wl8 0 25f
CWL9 wl9 0 25f
CWL10 wl10 0 25f
CWL11 wl11 0 25f
CWL12 wl12 0 25f
CWL13 wl13 0 25f
CWL14 wl14 0 25f
CWL15 wl15 0 25f

.control
tran 5p 81n
let top = v(vdd)[0]
let half = top / 2
let tenth = top / 10

* WINDOWS OF CYCLE n, from its CK edge at edge = 1 + 5n ns
* Selected: WLEN's rise to 0.5 ns after its fall, where the addressed line alone must pass 50%.
* Quiet: 0.5 ns after the last WLEN fall (from the start for cycle 0) until WLEN rises, where no
* line may pass 10%. The 0.5 ns lets the last word line fall behind WLEN.
let errors = 0
let glitch = 0
let unselected = 0
let selected = top
let delay = 0
let cycle = 0
while cycle < 16
  let edge = 1e-9 + cycle * 5e-9
  let rise = edge + 1.2e-9
  let quiet = (time ge edge - 2e-9) * (time lt rise)
  let high = (time ge rise) * (time lt edge + 3e-9)
  let row = 0
  while row < 16
    set index = "$&row"
    let line = v(wl$index)
    let peak = vecmax(line * quiet)
    if peak > glitch
      let glitch = peak
    end
    if peak > tenth
      let errors = errors + 1
    end
    let peak = vecmax(line * high)
    if row eq cycle
      if peak < half
        let errors = errors + 1
      end
      if peak < selected
        let selected = peak
      end
      let crossing = vecmin(time + 1 * (1 - (line gt half) * high)) - rise
      if crossing > delay
        let delay = crossing
      end
    else
      if peak > half
        let errors = errors + 1
      end
      if peak > unselected
        let unselected = peak
      end
    end
    let row = row + 1
  end
  let cycle = cycle + 1
end

* AFTER THE LAST CYCLE
let quiet = time ge 79e-9
let row = 0
while row < 16
  set index = "$&row"
  let peak = vecmax(v(wl$index) * quiet)
  if peak > glitch
    let glitch = peak
  end
  if peak > tenth
    let errors = errors + 1
  end
  let row = row + 1
end

let decoder_errors = errors
let decoder_glitch_mv = glitch * 1e3
let decoder_unselected_mv = unselected * 1e3
let decoder_selected_v = selected
let wlen_to_wl_ns = delay * 1e9
echo "decoder_errors = $&decoder_errors"
echo "decoder_glitch_mv = $&decoder_glitch_mv"
echo "decoder_unselected_mv = $&decoder_unselected_mv"
echo "decoder_selected_v = $&decoder_selected_v"
echo "wlen_to_wl_ns = $&wlen_to_wl_ns"
.endc
.end
