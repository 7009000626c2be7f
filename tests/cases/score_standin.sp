* Channel bench scoring against a stand-in channel with known answers
* low_conv, low_cm, flip_conv and the parameters on the line before come from the test.
.param vdd=1.2 tclk=40.69n tconv={32*tclk} t_sync0={3*tclk}
.param event_conv=55 memory_uv=0 gain_o2=40e-6
+ g2p_rest=0.5 g2p_low=0 g2p_conv=200 g2p_cycle=18
+ g2n_rest=0.45 g2n_low=0 g2n_conv=200 g2n_cycle=18
+ source_rest=0.3 source_low=0 source_conv=200 source_cycle=18
.param low_conv=50 low_cm=0.4 flip_conv=40
.csparam tclk={tclk}
.csparam vdd={vdd}

* DIP TIMES
* A dip fills the middle of its cycle, 0.2 to 0.8 tclk after the cycle starts.
.param t_g2p={t_sync0 + g2p_conv*tconv + (g2p_cycle + 0.2)*tclk}
.param t_g2n={t_sync0 + g2n_conv*tconv + (g2n_cycle + 0.2)*tclk}
.param t_source={t_sync0 + source_conv*tconv + (source_cycle + 0.2)*tclk}

* STAND-IN STAGE 2
.subckt standin_stage2 conv
vdip dip 0 pwl(0 0 {t_source} 0 {t_source + 1n} 1 {t_source + 0.6*tclk} 1 {t_source + 0.6*tclk + 1n} 0)
bs s 0 v = source_rest + (source_low - source_rest)*v(dip)
.ends standin_stage2

* STAND-IN CASCADE
* Stage k holds (gain product) x (column step less 500 uV) as its difference. Stage 2 holds
* gain_o2 (V/uV) instead, and reads memory_uv less in the conversion after event_conv.
.subckt standin_cascade col_uv conv
bo1p o1p 0 v = 0.8 + 0.5*5e-6*(v(col_uv) - 500)
bo1n o1n 0 v = 0.8 - 0.5*5e-6*(v(col_uv) - 500)
bo2_in o2_in 0 v = v(col_uv) - 500 - (abs(v(conv) - event_conv - 1) < 0.5 ? memory_uv : 0)
bo2p o2p 0 v = 0.8 + 0.5*gain_o2*v(o2_in)
bo2n o2n 0 v = 0.8 - 0.5*gain_o2*v(o2_in)
bo3p o3p 0 v = 0.8 + 0.5*340e-6*(v(col_uv) - 500)
bo3n o3n 0 v = 0.8 - 0.5*340e-6*(v(col_uv) - 500)

vg2p_dip g2p_dip 0 pwl(0 0 {t_g2p} 0 {t_g2p + 1n} 1 {t_g2p + 0.6*tclk} 1 {t_g2p + 0.6*tclk + 1n} 0)
vg2n_dip g2n_dip 0 pwl(0 0 {t_g2n} 0 {t_g2n + 1n} 1 {t_g2n + 0.6*tclk} 1 {t_g2n + 0.6*tclk + 1n} 0)
bg2p g2p 0 v = g2p_rest + (g2p_low - g2p_rest)*v(g2p_dip)
bg2n g2n 0 v = g2n_rest + (g2n_low - g2n_rest)*v(g2n_dip)
xs2 conv standin_stage2
.ends standin_cascade

* STAND-IN CHANNEL
* Its latch-input common mode is 0.8 V, except low_cm in conversion low_conv, and its bit is
* wrong in conversion flip_conv. A 600 kOhm load draws 2 uA from vdd.
.subckt standin_channel vdd dout sync col_uv
vsync sync 0 pulse(0 {vdd} {t_sync0} 1n 1n {tclk-2n} {tconv})
xcascade col_uv conv standin_cascade
bconv conv 0 v = floor((time - t_sync0 + 0.25*tclk)/tconv)
bcm cm 0 v = abs(v(conv) - low_conv) < 0.5 ? low_cm : 0.8
boutp outp 0 v = v(cm) + 0.5*2040e-6*(v(col_uv) - 500)
boutn outn 0 v = v(cm) - 0.5*2040e-6*(v(col_uv) - 500)
bphoton photon 0 v = v(col_uv) > 500 ? 1 : 0
bflip flip 0 v = abs(v(conv) - flip_conv) < 0.5 ? 1 : 0
bdout dout 0 v = vdd*(v(photon) + v(flip) - 2*v(photon)*v(flip))
rload vdd 0 600k
.ends standin_channel
xdut vdd dout sync col_uv standin_channel

* STAND-IN BENCH CONTROLLER
* Steps alternate 700 and 300 uV from conversion 0, and conversion event_conv holds the 20 mV
* event. done rises after conversion 104 with an error count of 3 of 100.
bconv_top conv_top 0 v = floor((time - t_sync0 + 0.25*tclk)/tconv)
bcol col_uv 0 v = abs(v(conv_top) - event_conv) < 0.5 ? 20000
+ : ((v(conv_top) - 2*floor(v(conv_top)/2)) > 0.5 ? 300 : 700)
vdone st3_a 0 pwl(0 0 {t_sync0 + 105*tconv} 0 {t_sync0 + 105*tconv + 1n} 1)
verrors errors 0 3
vscored scored 0 100

.include $ROOT/bench/channel_score.spice
.end
