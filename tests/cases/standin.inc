* The case deck gives the bench_ctl model line and may override these defaults with a later .param.
.param vdd=1.2 tclk=40.69n tconv={32*tclk} t0={4*tclk} mode_sel=0
.param cmp_offset=0 cmp_invert=0 cmp_wrong_low=0 phase_step=0 phase_centre=3 memory=0
.param latch_gain=2e-3 swing_pos=0.3 swing_neg=0.3 t_lost=1
.csparam tclk={tclk}
.csparam vdd={vdd}

* SEQUENCER STAND-IN
* Rising clk edges fall on multiples of tclk and sync rises 1 ns after the edge that starts
* cycle 0. From t_lost on one clk pulse is missing and sync, with the capture of dout, comes one
* cycle late, as when the sequencer misses an edge. t_lost should be a quarter cycle before an
* edge and away from a sync pulse.
vclk clk_free 0 pulse(0 {vdd} 0 0.1n 0.1n {tclk/2-0.1n} {tclk})
bclk clk 0 v = (time > t_lost && time < t_lost + tclk) ? 0 : v(clk_free)
vsync_early sync_early 0 pulse(0 {vdd} {t0+1n} 0.1n 0.1n {tclk-0.2n} {tconv})
vsync_late sync_late 0 pulse(0 {vdd} {t0+tclk+1n} 0.1n 0.1n {tclk-0.2n} {tconv})
bsync sync 0 v = time < t_lost ? v(sync_early) : v(sync_late)
vcapture_early capture_early 0 pulse(0 1 {t0+31*tclk+2n} 0.1n 0.1n {tclk/2} {tconv})
vcapture_late capture_late 0 pulse(0 1 {t0+32*tclk+2n} 0.1n 0.1n {tclk/2} {tconv})
bcapture capture_a 0 v = time < t_lost ? v(capture_early) : v(capture_late)
vmode2 mode2_a 0 {floor(mode_sel/4)}
vmode1 mode1_a 0 {floor(mode_sel/2)-2*floor(mode_sel/4)}
vmode0 mode0_a 0 {mode_sel-2*floor(mode_sel/2)}
ain [clk sync capture_a mode2_a mode1_a mode0_a] [clk_d sync_d capture mode2 mode1 mode0] logic_adc

* CHANNEL STAND-IN
* The threshold on col_amp - ref_amp is cmp_offset, moved by phase_step a ripple phase away
* from phase_centre while the ripple is on. Stage 1 keeps the share memory of the last
* conversion's input, which a delay line of one conversion brings back.
bdiff diff 0 v = 1e-3*(v(col_uv) - v(ref_uv))
rline_in diff diff_line 50
tline diff_line 0 diff_prev_line 0 z0=50 td={tconv}
rline_out diff_prev_line 0 50
bthreshold threshold 0 v = cmp_offset + phase_step*(v(phase) - phase_centre)*v(st4_a)
bexcess excess 0 v = 1e3*(v(diff) + memory*(2*v(diff_prev_line) - v(diff))) - v(threshold)

* The decision is taken at the pixel transfer and reaches dout at the end of cycle 30, as the
* channel does. cmp_invert and cmp_wrong_low flip it on purpose.
bdecide decide_a 0 v = v(excess) > 0 ? 1 : 0
bflip flip_a 0 v = cmp_invert + ((abs(v(col_uv) - 300) < 0.5) ? cmp_wrong_low : 0)
banswer answer_a 0 v = (v(decide_a) + v(flip_a)) - 2*floor((v(decide_a) + v(flip_a))/2)
aanswer [answer_a] [answer] logic_adc
asample answer st1 null null decision decision_b dff
acapture decision capture null null dout_d dout_b dff
adout [dout_d] [dout] dout_dac

* The latch inputs follow the excess with a slope of latch_gain (V/uV), compressed towards
* swing_pos and swing_neg.
.subckt standin_latch excess
bswing swing 0 v = latch_gain*v(excess) > 0 ? swing_pos : swing_neg
blatch latch 0 v = v(swing)*tanh(latch_gain*v(excess)/v(swing))
boutp outp 0 v = 0.6 + 0.5*v(latch)
boutn outn 0 v = 0.6 - 0.5*v(latch)
.ends standin_latch
xdut excess standin_latch

.include ../../bench/bench_ctl.spice

.model logic_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model dout_dac dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model dff d_dff
