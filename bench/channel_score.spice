* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
vpd pd 0 0

.save v(sync) v(dout) v(st3_a) v(errors) v(scored) v(col_uv) v(xdut.outp) v(xdut.outn) i(vsupply)
.save v(xdut.xcascade.o1p) v(xdut.xcascade.o1n) v(xdut.xcascade.o2p) v(xdut.xcascade.o2n)
.save v(xdut.xcascade.o3p) v(xdut.xcascade.o3n)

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
.endc
