Poira input-referred noise: column .noise and sampled kT/C estimated from a transient
.include ../spice/cta_cascade.spice
.include ../spice/poira_column.spice
.include pixel.spice
.include bias_source.spice
.param tclk=40.69n mode_sel=0 t_release=200n t_clk_stop=1 ref_sink=0
.include harness.spice

* Clock edge that starts conversion 8, the first sync comes 32 edges after t=0
.param t_last={tclk/2 + 32*tclk + 7*32*tclk}
.csparam tclk={tclk}
.csparam t_last={t_last}
.csparam vdd={vdd}

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
vpd pd 0 0

* TEMPERATURE
btemp kelvin 0 v = temper + 273.15

* CHARGE PROBES
* Each probe puts a known charge on one node of conversion 8 in a cycle where the node and its
* neighbours float. Conversion 8 is spoilt by it and is used for nothing else. The stage-1 gates
* get no probe, because both fires start from the same gate reset and its kT/C cancels.
.param q_g2=3f q_o1=11f q_g3=0.5f q_o2=0.8f q_g4=0.2f q_o3=0.25f q_o4=0.2f
.param c_g2={t_last+12*tclk+14n} c_o1={t_last+13*tclk+14n}
.param c_g3={t_last+14*tclk+14n} c_o2={t_last+15*tclk+14n} c_g4={t_last+16*tclk+14n}
.param c_o3={t_last+17*tclk+14n} c_o4={t_last+20*tclk+14n}
iprobe_g2 0 xdut.xcascade.g2p pwl(0 0 {c_g2} 0 {c_g2+1n} {q_g2/4n} {c_g2+4n} {q_g2/4n} {c_g2+5n} 0)
iprobe_o1 0 xdut.xcascade.o1p pwl(0 0 {c_o1} 0 {c_o1+1n} {q_o1/4n} {c_o1+4n} {q_o1/4n} {c_o1+5n} 0)
iprobe_g3 0 xdut.xcascade.g3p pwl(0 0 {c_g3} 0 {c_g3+1n} {q_g3/4n} {c_g3+4n} {q_g3/4n} {c_g3+5n} 0)
iprobe_o2 0 xdut.xcascade.o2p pwl(0 0 {c_o2} 0 {c_o2+1n} {q_o2/4n} {c_o2+4n} {q_o2/4n} {c_o2+5n} 0)
iprobe_g4 0 xdut.xcascade.g4p pwl(0 0 {c_g4} 0 {c_g4+1n} {q_g4/4n} {c_g4+4n} {q_g4/4n} {c_g4+5n} 0)
iprobe_o3 0 xdut.xcascade.o3p pwl(0 0 {c_o3} 0 {c_o3+1n} {q_o3/4n} {c_o3+4n} {q_o3/4n} {c_o3+5n} 0)
iprobe_o4 0 xdut.outp pwl(0 0 {c_o4} 0 {c_o4+1n} {q_o4/4n} {c_o4+4n} {q_o4/4n} {c_o4+5n} 0)
.csparam q_g2={q_g2}
.csparam q_o1={q_o1}
.csparam q_g3={q_g3}
.csparam q_o2={q_o2}
.csparam q_g4={q_g4}
.csparam q_o3={q_o3}
.csparam q_o4={q_o4}

* COLUMN LINE FOR .NOISE
* The sink takes an ideal 1 uA, so the bench bias source adds no noise. Noiseless 1 nS
* transconductors hold the floating diffusion and the gate nodes at the levels the transient
* gives, and leave them floating in the column band as they are when sampled. The sink's hold
* inputs (vnoise_track and its complement) are set for each case to what the channel's hold line
* does across the two fires in the transient: low all through, the held gates, which a stronger
* transconductor holds at their transient level against the leakage at ff; high at any time, the
* gates following.
inoise_bias array noise_ibias 1u
xnoise_pixel noise_col array 0 0 0 0 pixel
xnoise_sink noise_ibias noise_col array 0 noise_track noise_track_b noise_sink_src array 0 column_sink
vnoise_track noise_track 0 0
vnoise_track_b noise_track_b 0 {vdd}
cnoise_wire noise_col 0 20f
xnoise_caps noise_col noise_ref noise_gp noise_gn input_caps
vnoise_ref noise_ref 0 dc 0.6 ac 1
gnoise_fd xnoise_pixel.fd 0 xnoise_pixel.fd noise_fd_level 1n
vnoise_fd noise_fd_level 0 1.1
gnoise_gp noise_gp 0 noise_gp noise_gate_level 1n
gnoise_gn noise_gn 0 noise_gn noise_gate_level 1n
vnoise_gate noise_gate_level 0 0.2
gnoise_hold xnoise_sink.gate_out 0 xnoise_sink.gate_out noise_hold_level 100n
vnoise_hold noise_hold_level 0 0.4

.control
save v(sync) v(col) v(ref) v(kelvin) v(xpixel.fd) v(xdut.drx1_n) v(xdut.drn1_n) v(xdut.xsink.gate_out) v(xdut.dio1_p)
save v(xdut.g1p) v(xdut.g1n) v(xdut.xcascade.o1p) v(xdut.xcascade.o1n)
save v(xdut.xcascade.g2p) v(xdut.xcascade.g2n) v(xdut.xcascade.xs2.s) v(xdut.xcascade.o2p) v(xdut.xcascade.o2n)
save v(xdut.xcascade.g3p) v(xdut.xcascade.g3n) v(xdut.xcascade.xs3.s) v(xdut.xcascade.o3p) v(xdut.xcascade.o3n)
save v(xdut.xcascade.g4p) v(xdut.xcascade.g4n) v(xdut.xcascade.xs4.s) v(xdut.outp) v(xdut.outn)
let t_stop = t_last + 31*tclk
tran 10n $&t_stop uic
set failed = 0

* CONVERSIONS
* 0 is the first after the release of rst_n, 6 and 7 follow five warm-up conversions, 8 carries
* the charge probes
meas tran t_0 when v(sync)=0.6 rise=1
meas tran t_a when v(sync)=0.6 rise=6
meas tran t_b when v(sync)=0.6 rise=7
meas tran t_c when v(sync)=0.6 rise=8
let lag = t_c - t_last
if lag < 0 or lag > 8n
  echo "Error: conversion 8 starts $&lag s after the probe schedule"
  set failed = 1
end

* SINK HOLD LINE
* The highest level of the hold line from a cycle before fire 1 to a cycle after fire 2 tells
* whether the sink's output gates stay held through both samples of conversion 0, and of
* conversions 6 and 7, the later ones.
let track_conversion0 = -1
let track_a = -1
let track_b = -1
let t_from = t_0 + 9*tclk
let t_to = t_0 + 18*tclk
meas tran track_conversion0 max v(xdut.dio1_p) from=$&t_from to=$&t_to
foreach conv a b
  let t_from = t_$conv + 9*tclk
  let t_to = t_$conv + 18*tclk
  meas tran track_$conv max v(xdut.dio1_p) from=$&t_from to=$&t_to
end
if track_conversion0 < 0 or track_a < 0 or track_b < 0
  echo "Error: the sink's hold line was not read"
  set failed = 1
end
let track_steady = max(track_a, track_b)
let hold_conversion0 = vdd*(track_conversion0 gt vdd/2)
let hold_steady = vdd*(track_steady gt vdd/2)
let hold_b_conversion0 = vdd - hold_conversion0
let hold_b_steady = vdd - hold_steady
set hold_conversion0 = $&hold_conversion0
set hold_steady = $&hold_steady
set hold_b_conversion0 = $&hold_b_conversion0
set hold_b_steady = $&hold_b_steady
echo "sink hold line at the fires, highest: conversion 0 $&track_conversion0 V, later $&track_steady V"

* INPUT AND STAGE GATES
* The input is the settled fall of col against ref from fire 1 to just before the pixel reset.
* Stage 1 keeps the change of its gates from fire 1 to fire 2. The column has not settled when
* stage 1 fires the second time, and the gains to the stage gates carry that loss.
foreach conv a b
  let t_read = t_$conv + 10*tclk - 2n
  meas tran col_fire1 find v(col) at=$&t_read
  meas tran ref_fire1 find v(ref) at=$&t_read
  meas tran gate1p_fire1 find v(xdut.g1p) at=$&t_read
  meas tran gate1n_fire1 find v(xdut.g1n) at=$&t_read
  let t_read = t_$conv + 19*tclk - 2n
  meas tran col_settled find v(col) at=$&t_read
  meas tran ref_settled find v(ref) at=$&t_read
  let in_$conv = col_fire1 - ref_fire1 - col_settled + ref_settled
  let t_read = t_$conv + 16*tclk - 2n
  meas tran gate1p_fire2 find v(xdut.g1p) at=$&t_read
  meas tran gate1n_fire2 find v(xdut.g1n) at=$&t_read
  let gate1_$conv = gate1p_fire2 - gate1n_fire2 - gate1p_fire1 + gate1n_fire1
  let t_read = t_$conv + 19*tclk - 2n
  meas tran gate2p find v(xdut.xcascade.g2p) at=$&t_read
  meas tran gate2n find v(xdut.xcascade.g2n) at=$&t_read
  let gate2_$conv = gate2p - gate2n
  let t_read = t_$conv + 22*tclk - 2n
  meas tran gate3p find v(xdut.xcascade.g3p) at=$&t_read
  meas tran gate3n find v(xdut.xcascade.g3n) at=$&t_read
  let gate3_$conv = gate3p - gate3n
  let t_read = t_$conv + 25*tclk - 2n
  meas tran gate4p find v(xdut.xcascade.g4p) at=$&t_read
  meas tran gate4n find v(xdut.xcascade.g4n) at=$&t_read
  let gate4_$conv = gate4p - gate4n
  let t_read = t_$conv + 28*tclk - 2n
  meas tran latchp find v(xdut.outp) at=$&t_read
  meas tran latchn find v(xdut.outn) at=$&t_read
  let latch_$conv = latchp - latchn
end
let step_in = in_a - in_b
let gain1 = abs((gate1_a - gate1_b)/step_in)
let gain2 = abs((gate2_a - gate2_b)/step_in)
let gain3 = abs((gate3_a - gate3_b)/step_in)
let gain4 = abs((gate4_a - gate4_b)/step_in)
let gain_latch = abs((latch_a - latch_b)/step_in)
if abs(step_in) < 20u
  echo "Error: conversions 6 and 7 differ by $&step_in V at the input"
  set failed = 1
end
if col_fire1 < 0.2 or ref_fire1 < 0.2 or gain1 < 0.3 or gain1 > 1.1 or gain2 < 2*gain1 or gain3 < 2*gain2 or gain4 < 2*gain3
  echo "Error: the columns or the cascade are not working, col $&col_fire1 V, ref $&ref_fire1 V"
  set failed = 1
end

* CAPACITANCE OF FLOATING NODES
let t_probe = t_last + 12*tclk + 12n
meas tran g2_before find v(xdut.xcascade.g2p) at=$&t_probe
let t_probe = t_last + 12*tclk + 24n
meas tran g2_after find v(xdut.xcascade.g2p) at=$&t_probe
let cg2 = q_g2/(g2_after - g2_before)
let t_probe = t_last + 13*tclk + 12n
meas tran o1_before find v(xdut.xcascade.o1p) at=$&t_probe
let t_probe = t_last + 13*tclk + 24n
meas tran o1_after find v(xdut.xcascade.o1p) at=$&t_probe
let co1 = q_o1/(o1_after - o1_before)
let t_probe = t_last + 14*tclk + 12n
meas tran g3_before find v(xdut.xcascade.g3p) at=$&t_probe
let t_probe = t_last + 14*tclk + 24n
meas tran g3_after find v(xdut.xcascade.g3p) at=$&t_probe
let cg3 = q_g3/(g3_after - g3_before)
let t_probe = t_last + 15*tclk + 12n
meas tran o2_before find v(xdut.xcascade.o2p) at=$&t_probe
let t_probe = t_last + 15*tclk + 24n
meas tran o2_after find v(xdut.xcascade.o2p) at=$&t_probe
let co2 = q_o2/(o2_after - o2_before)
let t_probe = t_last + 16*tclk + 12n
meas tran g4_before find v(xdut.xcascade.g4p) at=$&t_probe
let t_probe = t_last + 16*tclk + 24n
meas tran g4_after find v(xdut.xcascade.g4p) at=$&t_probe
let cg4 = q_g4/(g4_after - g4_before)
let t_probe = t_last + 17*tclk + 12n
meas tran o3_before find v(xdut.xcascade.o3p) at=$&t_probe
let t_probe = t_last + 17*tclk + 24n
meas tran o3_after find v(xdut.xcascade.o3p) at=$&t_probe
let co3 = q_o3/(o3_after - o3_before)
let t_probe = t_last + 20*tclk + 12n
meas tran o4_before find v(xdut.outp) at=$&t_probe
let t_probe = t_last + 20*tclk + 24n
meas tran o4_after find v(xdut.outp) at=$&t_probe
let co4 = q_o4/(o4_after - o4_before)

* TRANSFERRED CHARGE
* Charge that leaves the two drain-side nodes of a stage between the start of its transfer
* and the opening of its drain switches, in conversion 7. Stage 1 fires twice into the same
* outputs, through the crossed switches and then through the straight ones.
let start_fire1 = t_b + 10*tclk - 2n
let start_fire2 = t_b + 16*tclk - 2n
foreach fire 1 2
  let t_start = start_fire$fire
  let t_end = t_start + 2*tclk
  meas tran o1_start find v(xdut.xcascade.o1p) at=$&t_start
  meas tran o1n_start find v(xdut.xcascade.o1n) at=$&t_start
  meas tran o1_end find v(xdut.xcascade.o1p) at=$&t_end
  meas tran o1n_end find v(xdut.xcascade.o1n) at=$&t_end
  let charge1_fire$fire = co1*(o1_start - o1_end + o1n_start - o1n_end)
end
let t_start = t_b + 19*tclk - 2n
let t_end = t_b + 22*tclk - 2n
meas tran o2_start find v(xdut.xcascade.o2p) at=$&t_start
meas tran o2n_start find v(xdut.xcascade.o2n) at=$&t_start
meas tran o2_end find v(xdut.xcascade.o2p) at=$&t_end
meas tran o2n_end find v(xdut.xcascade.o2n) at=$&t_end
let charge2 = co2*(o2_start - o2_end + o2n_start - o2n_end)
let t_start = t_b + 22*tclk - 2n
let t_end = t_b + 25*tclk - 2n
meas tran o3_start find v(xdut.xcascade.o3p) at=$&t_start
meas tran o3n_start find v(xdut.xcascade.o3n) at=$&t_start
meas tran o3_end find v(xdut.xcascade.o3p) at=$&t_end
meas tran o3n_end find v(xdut.xcascade.o3n) at=$&t_end
let charge3 = co3*(o3_start - o3_end + o3n_start - o3n_end)
let t_start = t_b + 25*tclk - 2n
let t_end = t_b + 28*tclk - 2n
meas tran o4_start find v(xdut.outp) at=$&t_start
meas tran o4n_start find v(xdut.outn) at=$&t_start
meas tran o4_end find v(xdut.outp) at=$&t_end
meas tran o4n_end find v(xdut.outn) at=$&t_end
let charge4 = co4*(o4_start - o4_end + o4n_start - o4n_end)

* SUBTHRESHOLD SLOPE
* During the diode reset of conversion 7 the gate node discharges through its own transfer
* device, bulk at vss, with I ~ exp((Vg - n*Vs)/(n*UT)). Two one-cycle windows give the current
* ratio from the gate slope and n*UT = dVg/(ln(I1/I2) + dVs/UT). The stage-2 windows end with
* cycle 7, because the stage-1 outputs float from cycle 8 and the gate slope then no longer
* follows the current alone.
* Stage 1 is left out, because its source floats during its diode reset. Its current then falls
* mainly with the source, and n*UT comes out as the small difference of two near terms.
* The pairs share device type and length, so the largest slope between UT and 2.5*UT is used
* for every stage. Stages 3 and 4 reach the end of their decay at some corners and give no
* usable slope there.
meas tran kelvin find v(kelvin) at=$&t_b
let ut = 1.380649e-23*kelvin/1.602176634e-19
let t_read = t_b + 4*tclk
meas tran gate_earlya_2 find v(xdut.xcascade.g2p) at=$&t_read
meas tran source_earlya_2 find v(xdut.xcascade.xs2.s) at=$&t_read
let t_read = t_b + 5*tclk
meas tran gate_earlyb_2 find v(xdut.xcascade.g2p) at=$&t_read
meas tran source_earlyb_2 find v(xdut.xcascade.xs2.s) at=$&t_read
let t_read = t_b + 6.8*tclk
meas tran gate_latea_2 find v(xdut.xcascade.g2p) at=$&t_read
meas tran source_latea_2 find v(xdut.xcascade.xs2.s) at=$&t_read
let t_read = t_b + 7.8*tclk
meas tran gate_lateb_2 find v(xdut.xcascade.g2p) at=$&t_read
meas tran source_lateb_2 find v(xdut.xcascade.xs2.s) at=$&t_read
let t_read = t_b + 5*tclk
meas tran gate_earlya_3 find v(xdut.xcascade.g3p) at=$&t_read
meas tran source_earlya_3 find v(xdut.xcascade.xs3.s) at=$&t_read
let t_read = t_b + 6*tclk
meas tran gate_earlyb_3 find v(xdut.xcascade.g3p) at=$&t_read
meas tran source_earlyb_3 find v(xdut.xcascade.xs3.s) at=$&t_read
let t_read = t_b + 12.8*tclk
meas tran gate_latea_3 find v(xdut.xcascade.g3p) at=$&t_read
meas tran source_latea_3 find v(xdut.xcascade.xs3.s) at=$&t_read
let t_read = t_b + 13.8*tclk
meas tran gate_lateb_3 find v(xdut.xcascade.g3p) at=$&t_read
meas tran source_lateb_3 find v(xdut.xcascade.xs3.s) at=$&t_read
let t_read = t_b + 5*tclk
meas tran gate_earlya_4 find v(xdut.xcascade.g4p) at=$&t_read
meas tran source_earlya_4 find v(xdut.xcascade.xs4.s) at=$&t_read
let t_read = t_b + 6*tclk
meas tran gate_earlyb_4 find v(xdut.xcascade.g4p) at=$&t_read
meas tran source_earlyb_4 find v(xdut.xcascade.xs4.s) at=$&t_read
let t_read = t_b + 14.8*tclk
meas tran gate_latea_4 find v(xdut.xcascade.g4p) at=$&t_read
meas tran source_latea_4 find v(xdut.xcascade.xs4.s) at=$&t_read
let t_read = t_b + 15.8*tclk
meas tran gate_lateb_4 find v(xdut.xcascade.g4p) at=$&t_read
meas tran source_lateb_4 find v(xdut.xcascade.xs4.s) at=$&t_read
let nut = 0
foreach k 2 3 4
  let rate_early = gate_earlya_$k - gate_earlyb_$k
  let rate_late = gate_latea_$k - gate_lateb_$k
  let gate_step = (gate_earlya_$k + gate_earlyb_$k - gate_latea_$k - gate_lateb_$k)/2
  let source_step = (source_earlya_$k + source_earlyb_$k - source_latea_$k - source_lateb_$k)/2
  let slope$k = 0
  if rate_early > 0 and rate_late > 0
    let slope$k = gate_step/(ln(rate_early/rate_late) + source_step/ut)
  end
  if slope$k > ut and slope$k < 2.5*ut and slope$k > nut
    let nut = slope$k
  end
end
if nut = 0
  echo "Error: no stage gives a subthreshold slope between UT and 2.5*UT"
  set failed = 1
end

* COLUMN
* Fire 1 and fire 2 sample the column, and the stage-1 outputs keep the difference.
meas tran t_fire1 when v(xdut.drx1_n)=0.6 fall=1 td=$&t_b
meas tran t_fire2 when v(xdut.drn1_n)=0.6 fall=1 td=$&t_b
let t_level = t_b + 10*tclk - 2n
meas tran fd_level find v(xpixel.fd) at=$&t_level
meas tran gate_level find v(xdut.g1p) at=$&t_level
let t_level = t_b + 13*tclk
meas tran hold_level find v(xdut.xsink.gate_out) at=$&t_level
let dt = t_fire2 - t_fire1
echo "sample spacing $&dt s, floating diffusion $&fd_level V, stage-1 gate $&gate_level V, sink gate $&hold_level V"

* READINGS
echo "gains to the stage gates: $&gain1 $&gain2 $&gain3 $&gain4, to the latch: $&gain_latch"
echo "gate capacitances (F): $&cg2 $&cg3 $&cg4"
echo "drain capacitances (F): $&co1 $&co2 $&co3 $&co4"
echo "transferred charge (C): $&charge1_fire1 $&charge1_fire2 $&charge2 $&charge3 $&charge4"
echo "n*UT (V): $&slope2 $&slope3 $&slope4, used $&nut, UT $&ut"
echo "" > noise_parts.txt
echo "" > noise_spectra.txt
echo "" > noise_spectra_conversion0.txt
if $failed = 0
  * A value that cannot be read stays at -1, which the sum refuses.
  foreach part gain1 gain2 gain3 gain4 gain_latch cg2 cg3 cg4 co2 co3 co4 charge1_fire1 charge1_fire2 charge2 charge3 charge4 nut kelvin dt
    let value = -1
    let value = $part
    echo "$part $&value" >> noise_parts.txt
  end
else
  echo "Error: a measurement failed or is out of range, no noise parts are written"
end

* SPECTRA
* The pixel's own devices are summed apart, because the bench pixel's noise is not the channel's.
* The later conversions come first, then conversion 0, each from a .noise of its own; each
* .noise makes a plot of spectra and one of totals, so the spectra are in noise1 and noise3.
reset
alter vnoise_fd dc = fd_level
alter vnoise_gate dc = gate_level
alter vnoise_hold dc = hold_level
set wr_singlescale
set wr_vecnames
* Case 1 is the later conversions, case 2 conversion 0 (an if compares numbers, not words).
foreach case 1 2
  if $case = 1
    alter vnoise_track dc = $hold_steady
    alter vnoise_track_b dc = $hold_b_steady
    set spectrum_plot = noise1
    set spectra_file = noise_spectra.txt
  else
    alter vnoise_track dc = $hold_conversion0
    alter vnoise_track_b dc = $hold_b_conversion0
    set spectrum_plot = noise3
    set spectra_file = noise_spectra_conversion0.txt
  end
  noise v(noise_col) vnoise_ref dec 50 1k 10G 1
  setplot $spectrum_plot
  let pixel_power = onoise_n.xnoise_pixel.xmrst.nsg13_lv_nmos^2 + onoise_n.xnoise_pixel.xmsf.nsg13_lv_nmos^2
  let pixel_power = pixel_power + onoise_n.xnoise_pixel.xmsel.nsg13_lv_nmos^2
  let pixel_power = pixel_power + onoise_r.xnoise_pixel.rinject^2 + onoise_r.xnoise_pixel.rrst_drive^2
  let pixel_spectrum = sqrt(pixel_power)
  if $failed = 0
    wrdata $spectra_file onoise_spectrum pixel_spectrum
  end
end
.endc
.end
