* Wake-up pattern with a sequencer stand-in that stops for a power-down and resumes off the old grid
.param mode_sel=3 tclk=40.69n tconv={32*tclk} t0={4*tclk}
.param t_stop={t0+5*tconv+2*tclk} t_wake={t0+26*tconv+7*tclk}
.model bench_ctl d_cosim simulation="$ROOT/build/bench_ctl/bench_ctl.so" delay=1n

* SEQUENCER STAND-IN
* Conversion 5 is cut short at cycle 2 and sync returns 20 conversions and 7 cycles later.
aclk 0 clk_d clock_osc
vsync_run sync_run 0 pulse(0 1 {t0+1n} 0.1n 0.1n {tclk-0.2n} {tconv})
vsync_wake sync_wake 0 pulse(0 1 {t_wake+1n} 0.1n 0.1n {tclk-0.2n} {tconv})
bsync sync_a 0 v = time < t_stop ? v(sync_run) : v(sync_wake)
vdout dout_a 0 0
vmode2 mode2_a 0 {floor(mode_sel/4)}
vmode1 mode1_a 0 {floor(mode_sel/2)-2*floor(mode_sel/4)}
vmode0 mode0_a 0 {mode_sel-2*floor(mode_sel/2)}
ain [sync_a dout_a mode2_a mode1_a mode0_a] [sync_d dout_d mode2 mode1 mode0] logic_adc

* BENCH CONTROLLER
.include $ROOT/bench/bench_ctl.spice
bstat stat_sum 0 v = v(st16_a) + v(st17_a) + v(st18_a) + v(st19_a) + v(st20_a) + v(st21_a)
+ + v(st22_a) + v(st23_a) + v(st24_a) + v(st25_a) + v(st26_a) + v(st27_a) + v(st28_a)
+ + v(st29_a) + v(st30_a) + v(st31_a) + v(st3_a) + v(st4_a) + v(kind) + v(at_edge)

.model logic_adc adc_bridge in_low=0.5 in_high=0.5
.model clock_osc d_osc cntl_array=[-1 1] freq_array=[{1/tclk} {1/tclk}] duty_cycle=0.5
+ init_phase=180 rise_delay=1p fall_delay=1p

.control
save col_uv ref_uv stat_sum st0_a st1_a st2_a
tran 50n 40u
let tclk = 40.69n
let tconv = 32*tclk
let t0 = 4*tclk
let t_wake = t0 + 26*tconv + 7*tclk

* COLUMN CODES
let k = 0
while k < 6
  let t_read = t0 + k*tconv + 20*tclk
  meas tran col_run$&k find v(col_uv) at=$&t_read
  let k = k + 1
end
let k = 0
while k < 3
  let t_read = t_wake + k*tconv + 20*tclk
  meas tran col_wake$&k find v(col_uv) at=$&t_read
  let t_read = t_wake + k*tconv + 31.5*tclk
  meas tran col_score$&k find v(col_uv) at=$&t_read
  let k = k + 1
end

* PIXEL WHILE POWERED DOWN
let t_from = t0 + 6*tconv + 2*tclk
meas tran gap_reset_min min v(st0_a) from=$&t_from to=$&t_wake
meas tran gap_reset_max max v(st0_a) from=$&t_from to=$&t_wake
meas tran gap_transfer_max max v(st1_a) from=$&t_from to=$&t_wake
meas tran gap_window_max max v(st2_a) from=$&t_from to=$&t_wake

* PIXEL TIMING AFTER WAKE-UP
meas tran wake_window_rise when v(st2_a)=0.5 rise=1 from=$&t_wake
meas tran wake_reset_rise when v(st0_a)=0.5 rise=1 from=$&t_wake
meas tran wake_reset_fall when v(st0_a)=0.5 fall=1 from=$&t_wake

* REFERENCE AND STATUS
meas tran ref_min min v(ref_uv) from=100n to=40u
meas tran ref_max max v(ref_uv) from=100n to=40u
meas tran stat_max max v(stat_sum) from=100n to=40u
.endc
.end
