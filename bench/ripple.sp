Poira ripple: threshold shift under 30 mVpp square supply ripple
.include ../spice/cta_cascade.spice
.include ../spice/poira_column.spice
.include pixel.spice
.include bias_source.spice
.include ripple.spice
.param tclk=40.69n mode_sel=2 t_release=200n t_clk_stop=1 t_ripple0=0
.include harness.spice
.csparam tclk={tclk}

* SUPPLY
* 43 ripple periods fit one conversion, so each phase stays locked to the conversions.
vsupply supply 0 {vdd}
xripple supply vdd st5_a st6_a st4_a ripple_supply
vpd pd 0 0

.save v(st3_a) v(result_uv) v(tag)

.control
tran 5n 72u
let tconv = 32*tclk

* THRESHOLDS
* After done the controller shows the no-ripple threshold (tag 1) and the four
* phase thresholds (tags 2 to 5), one a conversion.
meas tran t_done when v(st3_a)=0.5 rise=1 from=2u
let t_read = t_done + 1.5*tconv
meas tran base_uv find v(result_uv) at=$&t_read
meas tran base_tag find v(tag) at=$&t_read
let t_read = t_done + 2.5*tconv
meas tran phase0_uv find v(result_uv) at=$&t_read
let t_read = t_done + 3.5*tconv
meas tran phase1_uv find v(result_uv) at=$&t_read
let t_read = t_done + 4.5*tconv
meas tran phase2_uv find v(result_uv) at=$&t_read
let t_read = t_done + 5.5*tconv
meas tran phase3_uv find v(result_uv) at=$&t_read
meas tran phase3_tag find v(tag) at=$&t_read
let shift_uv = abs(phase0_uv - base_uv)
if abs(phase1_uv - base_uv) > shift_uv
  let shift_uv = abs(phase1_uv - base_uv)
end
if abs(phase2_uv - base_uv) > shift_uv
  let shift_uv = abs(phase2_uv - base_uv)
end
if abs(phase3_uv - base_uv) > shift_uv
  let shift_uv = abs(phase3_uv - base_uv)
end
echo "shift_uv = $&shift_uv"
.endc
.end
