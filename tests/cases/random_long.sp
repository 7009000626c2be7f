* Random photon sequence over 2000 conversions, which go on drawing after done
.param mode_sel=5 tclk=40.69n tconv={32*tclk} t0={4*tclk} n_conv=2000
.csparam tclk={tclk}
.csparam n_conv={n_conv}
.model bench_ctl d_cosim simulation="$ROOT/build/bench_ctl/bench_ctl.so" delay=1n

* SEQUENCER STAND-IN
aclk 0 clk_d clock_osc
vsync sync_a 0 pulse(0 1 {t0+1n} 0.1n 0.1n {tclk-0.2n} {tconv})
vdout dout_a 0 0
vmode2 mode2_a 0 {floor(mode_sel/4)}
vmode1 mode1_a 0 {floor(mode_sel/2)-2*floor(mode_sel/4)}
vmode0 mode0_a 0 {mode_sel-2*floor(mode_sel/2)}
ain [sync_a dout_a mode2_a mode1_a mode0_a] [sync_d dout_d mode2 mode1 mode0] logic_adc

* BENCH CONTROLLER
.include $ROOT/bench/bench_ctl.spice

.model logic_adc adc_bridge in_low=0.5 in_high=0.5
.model clock_osc d_osc cntl_array=[-1 1] freq_array=[{1/tclk} {1/tclk}] duty_cycle=0.5
+ init_phase=180 rise_delay=1p fall_delay=1p

.save v(col_uv)

.control
let t_stop = 4*tclk + (n_conv + 1)*32*tclk
tran 200n $&t_stop
let t0 = 4*tclk
let empty = 0
let electrons = 0
let n = 1
while n le n_conv
  let t_mid = t0 + (32*n + 16)*tclk
  meas tran col_read find v(col_uv) at=$&t_mid
  let count = floor(col_read/1000 + 0.5)
  let electrons = electrons + count
  if count lt 0.5
    let empty = empty + 1
  end
  let n = n + 1
end
echo "empty_conversions = $&empty"
echo "electron_total = $&electrons"
.endc
.end
