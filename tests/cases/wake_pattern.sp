* Wake-up pattern with a sequencer stand-in that stops for a power-down and resumes off the old grid
.param mode_sel=3 tclk=40.69n tconv={32*tclk} t0={4*tclk}
.param t_stop={t0+5*tconv+2*tclk} t_wake={t0+26*tconv+7*tclk}
.model bench_ctl d_cosim simulation="$ROOT/build/bench_ctl/bench_ctl.so" delay=1n

* SEQUENCER STAND-IN
* Conversion 5 is cut short at cycle 2 and sync returns 20 conversions and 7 cycles later.
aclk 0 clk clock_osc
vsync_run sync_run 0 pulse(0 1 {t0+1n} 0.1n 0.1n {tclk-0.2n} {tconv})
vsync_wake sync_wake 0 pulse(0 1 {t_wake+1n} 0.1n 0.1n {tclk-0.2n} {tconv})
bsync sync_a 0 v = time < t_stop ? v(sync_run) : v(sync_wake)
vdout dout_a 0 0
vmode1 mode1_a 0 {floor(mode_sel/2)}
vmode0 mode0_a 0 {mode_sel-2*floor(mode_sel/2)}
ain [sync_a dout_a mode1_a mode0_a] [sync dout mode1 mode0] logic_adc

* BENCH CONTROLLER
abench [mode1 mode0 dout sync clk]
+ [ra15 ra14 ra13 ra12 ra11 ra10 ra9 ra8 ra7 ra6 ra5 ra4 ra3 ra2 ra1 ra0
+ ca15 ca14 ca13 ca12 ca11 ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+ st31 st30 st29 st28 st27 st26 st25 st24 st23 st22 st21 st20 st19 st18 st17 st16
+ st15 st14 st13 st12 st11 st10 st9 st8 st7 st6 st5 st4 st3 st2 st1 st0] bench_ctl

adac [ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 ca9 ca10 ca11 ca12 ca13 ca14 ca15
+ ra0 ra1 ra2 ra3 ra4 ra5 ra6 ra7 ra8 ra9 ra10 ra11 ra12 ra13 ra14 ra15
+ st16 st17 st18 st19 st20 st21 st22 st23 st24 st25 st26 st27 st28 st29 st30 st31
+ st0 st1 st2 st3]
+ [ca0_a ca1_a ca2_a ca3_a ca4_a ca5_a ca6_a ca7_a ca8_a ca9_a ca10_a ca11_a ca12_a ca13_a ca14_a ca15_a
+ ra0_a ra1_a ra2_a ra3_a ra4_a ra5_a ra6_a ra7_a ra8_a ra9_a ra10_a ra11_a ra12_a ra13_a ra14_a ra15_a
+ st16_a st17_a st18_a st19_a st20_a st21_a st22_a st23_a st24_a st25_a st26_a st27_a st28_a st29_a st30_a st31_a
+ st0_a st1_a st2_a st3_a] unit_dac

* CODES
bcol col_uv 0 v = 1*v(ca0_a)
+ +2*v(ca1_a) +4*v(ca2_a) +8*v(ca3_a) +16*v(ca4_a) +32*v(ca5_a) +64*v(ca6_a)
+ +128*v(ca7_a) +256*v(ca8_a) +512*v(ca9_a) +1024*v(ca10_a) +2048*v(ca11_a) +4096*v(ca12_a)
+ +8192*v(ca13_a) +16384*v(ca14_a) -32768*v(ca15_a)
bref ref_uv 0 v = 1*v(ra0_a)
+ +2*v(ra1_a) +4*v(ra2_a) +8*v(ra3_a) +16*v(ra4_a) +32*v(ra5_a) +64*v(ra6_a)
+ +128*v(ra7_a) +256*v(ra8_a) +512*v(ra9_a) +1024*v(ra10_a) +2048*v(ra11_a) +4096*v(ra12_a)
+ +8192*v(ra13_a) +16384*v(ra14_a) -32768*v(ra15_a)
bstat stat_sum 0 v = v(st16_a) + v(st17_a) + v(st18_a) + v(st19_a) + v(st20_a) + v(st21_a)
+ + v(st22_a) + v(st23_a) + v(st24_a) + v(st25_a) + v(st26_a) + v(st27_a) + v(st28_a)
+ + v(st29_a) + v(st30_a) + v(st31_a) + v(st3_a)

.model logic_adc adc_bridge in_low=0.5 in_high=0.5
.model unit_dac dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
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
