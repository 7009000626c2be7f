* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
vpd pd 0 0

.save v(sync) v(dout) v(st3_a) v(errors) v(scored) v(col_uv) v(xdut.outp) v(xdut.outn) i(vsupply)
.save v(xdut.xcascade.o1p) v(xdut.xcascade.o1n) v(xdut.xcascade.o2p) v(xdut.xcascade.o2n)
.save v(xdut.xcascade.o3p) v(xdut.xcascade.o3n)
.save v(xdut.xcascade.g2p) v(xdut.xcascade.g2n) v(xdut.xcascade.xs2.s)

.control
let t_stop = 32*tclk*108 + 2u
tran 10n $&t_stop uic
let tconv = 32*tclk

* SCORE
meas tran t_done when v(st3_a)=0.5 rise=1 from=2u
let t_read = t_done + 0.5*tconv
meas tran bit_errors find v(errors) at=$&t_read
meas tran scored_conversions find v(scored) at=$&t_read

* POWER OVER THE SCORED CONVERSIONS
meas tran t_first when v(sync)=0.6 rise=6
meas tran t_last when v(sync)=0.6 rise=106
meas tran supply_current avg i(vsupply) from=$&t_first to=$&t_last
let power_uw = -1e6*supply_current*vdd
echo "power_uw = $&power_uw"

* BITS AND LATCH-INPUT COMMON MODE
let k = 6
let cm_low = 10
set bits = ( )
while k <= 105
  meas tran t_sync when v(sync)=0.6 rise=$&k
  let t_bit = t_sync + 31.5*tclk
  let t_latch = t_sync + 28*tclk - 1n
  meas tran bit find v(dout) at=$&t_bit
  meas tran cm_p find v(xdut.outp) at=$&t_latch
  meas tran cm_n find v(xdut.outn) at=$&t_latch
  let cm = (cm_p + cm_n)/2
  if cm < cm_low
    let cm_low = cm
  end
  if bit > vdd/2
    set bits = ( $bits 1 )
  else
    set bits = ( $bits 0 )
  end
  let k = k + 1
end
echo "bits: $bits"
echo "cm_latch_v = $&cm_low"

* STAGE GAINS
* Taken between a 0.7 and a 0.3 mV conversion at the end of each stage's
* window; stage 4 is compressed by the swing it reaches at this input.
meas tran t_a when v(sync)=0.6 rise=10
meas tran t_b when v(sync)=0.6 rise=11
let t_end = t_a + 19*tclk - 1n
meas tran amp_a find v(col_uv) at=$&t_end
meas tran a1p find v(xdut.xcascade.o1p) at=$&t_end
meas tran a1n find v(xdut.xcascade.o1n) at=$&t_end
let t_end = t_a + 22*tclk - 1n
meas tran a2p find v(xdut.xcascade.o2p) at=$&t_end
meas tran a2n find v(xdut.xcascade.o2n) at=$&t_end
let t_end = t_a + 25*tclk - 1n
meas tran a3p find v(xdut.xcascade.o3p) at=$&t_end
meas tran a3n find v(xdut.xcascade.o3n) at=$&t_end
let t_end = t_a + 28*tclk - 1n
meas tran a4p find v(xdut.outp) at=$&t_end
meas tran a4n find v(xdut.outn) at=$&t_end
let t_end = t_b + 19*tclk - 1n
meas tran amp_b find v(col_uv) at=$&t_end
meas tran b1p find v(xdut.xcascade.o1p) at=$&t_end
meas tran b1n find v(xdut.xcascade.o1n) at=$&t_end
let t_end = t_b + 22*tclk - 1n
meas tran b2p find v(xdut.xcascade.o2p) at=$&t_end
meas tran b2n find v(xdut.xcascade.o2n) at=$&t_end
let t_end = t_b + 25*tclk - 1n
meas tran b3p find v(xdut.xcascade.o3p) at=$&t_end
meas tran b3n find v(xdut.xcascade.o3n) at=$&t_end
let t_end = t_b + 28*tclk - 1n
meas tran b4p find v(xdut.outp) at=$&t_end
meas tran b4n find v(xdut.outn) at=$&t_end
let step1 = (a1p - a1n) - (b1p - b1n)
let step2 = (a2p - a2n) - (b2p - b2n)
let step3 = (a3p - a3n) - (b3p - b3n)
let step4 = (a4p - a4n) - (b4p - b4n)
let gain1 = abs(step1/(1e-6*(amp_a - amp_b)))
let gain2 = abs(step2/step1)
let gain3 = abs(step3/step2)
let gain4 = abs(step4/step3)
echo "gain1 = $&gain1"
echo "gain2 = $&gain2"
echo "gain3 = $&gain3"
echo "gain4 = $&gain4"

* EVENT MEMORY
* event_conv is EVENT_CONV of bench_ctl.sv, counted from 0 at the first sync, so it is seen at
* sync rise event_conv + 1. The conversions read are event_conv - 2 (300 uV), event_conv - 1
* (700 uV), the event and event_conv + 1 (700 uV), each at the end of stage 2's window.
let event_conv = 55
let offsets = vector(4) - 2
let unread = 1e30
let event_amp = vector(4)
let event_diff = vector(4)
let event_ok = 1
let n = 0
while n < 4
  let conversion = event_conv + offsets[n]
  let rise = conversion + 1
  let t_sync = -1
  meas tran t_sync when v(sync)=0.6 rise=$&rise
  let t_end = t_sync + 22*tclk - 1n
  let amp_read = unread
  let o2p_read = unread
  let o2n_read = unread
  meas tran amp_read find v(col_uv) at=$&t_end
  meas tran o2p_read find v(xdut.xcascade.o2p) at=$&t_end
  meas tran o2n_read find v(xdut.xcascade.o2n) at=$&t_end
  if t_sync < 0 or amp_read >= unread or o2p_read >= unread or o2n_read >= unread
    echo "Error: conversion $&conversion cannot be read for the event memory"
    let event_ok = 0
  end
  let event_amp[n] = amp_read
  let event_diff[n] = o2p_read - o2n_read
  let n = n + 1
end

* Input-referred shift of the step after the event against the same step without one, with
* the slope from the input to the stage-2 outputs taken between the two normal conversions.
if event_ok
  let amp_event = event_amp[2]
  let amp_step = event_amp[1] - event_amp[0]
  let diff_step = event_diff[1] - event_diff[0]
  if amp_event < 10000
    echo "Error: conversion $&event_conv holds $&amp_event uV, not the 20 mV event"
  else
    if abs(amp_step) < 1 or diff_step = 0
      echo "Error: the two conversions before the event give no stage-2 slope"
    else
      let o2_slope = diff_step/amp_step
      let event_shift_uv = (event_amp[3] - event_amp[1]) - (event_diff[3] - event_diff[1])/o2_slope
      echo "event_shift_uv = $&event_shift_uv"
    end
  end
end

* STAGE-2 LOW LEVEL
* Lowest of both stage-2 gates and the pair's source over stage 2's window, cycles 16 to 21,
* in every scored conversion
let stage2_low_v = unread
let low_missing = 0
let k = 6
while k <= 105
  let t_sync = -1
  meas tran t_sync when v(sync)=0.6 rise=$&k
  let t_from = t_sync + 16*tclk
  let t_to = t_sync + 22*tclk
  let low_gp = unread
  let low_gn = unread
  let low_source = unread
  meas tran low_gp min v(xdut.xcascade.g2p) from=$&t_from to=$&t_to
  meas tran low_gn min v(xdut.xcascade.g2n) from=$&t_from to=$&t_to
  meas tran low_source min v(xdut.xcascade.xs2.s) from=$&t_from to=$&t_to
  if t_sync < 0 or low_gp >= unread or low_gn >= unread or low_source >= unread
    let low_missing = low_missing + 1
  else
    if low_gp < stage2_low_v
      let stage2_low_v = low_gp
    end
    if low_gn < stage2_low_v
      let stage2_low_v = low_gn
    end
    if low_source < stage2_low_v
      let stage2_low_v = low_source
    end
  end
  let k = k + 1
end
if low_missing > 0
  echo "Error: stage 2's gates or source cannot be read in $&low_missing scored conversions"
else
  echo "stage2_low_v = $&stage2_low_v"
end
.endc
