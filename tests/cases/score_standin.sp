* Channel bench scoring against a stand-in channel with known answers
* low_conv, low_cm and flip_conv come from the test.
.param vdd=1.2 tclk=40.69n tconv={32*tclk} t_sync0={3*tclk}
.param low_conv=50 low_cm=0.4 flip_conv=40
.csparam tclk={tclk}
.csparam vdd={vdd}

* STAND-IN CASCADE
* Stage k holds (gain product) x (column step less 500 uV) as its difference.
.subckt standin_cascade col_uv
bo1p o1p 0 v = 0.8 + 0.5*5e-6*(v(col_uv) - 500)
bo1n o1n 0 v = 0.8 - 0.5*5e-6*(v(col_uv) - 500)
bo2p o2p 0 v = 0.8 + 0.5*40e-6*(v(col_uv) - 500)
bo2n o2n 0 v = 0.8 - 0.5*40e-6*(v(col_uv) - 500)
bo3p o3p 0 v = 0.8 + 0.5*340e-6*(v(col_uv) - 500)
bo3n o3n 0 v = 0.8 - 0.5*340e-6*(v(col_uv) - 500)
.ends standin_cascade

* STAND-IN CHANNEL
* Its latch-input common mode is 0.8 V, except low_cm in conversion low_conv, and its bit is
* wrong in conversion flip_conv. A 600 kOhm load draws 2 uA from vdd.
.subckt standin_channel vdd dout sync col_uv
vsync sync 0 pulse(0 {vdd} {t_sync0} 1n 1n {tclk-2n} {tconv})
xcascade col_uv standin_cascade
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
* Steps alternate 700 and 300 uV from conversion 0; done rises after conversion 104 with an
* error count of 3 of 100.
bconv_top conv_top 0 v = floor((time - t_sync0 + 0.25*tclk)/tconv)
bcol col_uv 0 v = (v(conv_top) - 2*floor(v(conv_top)/2)) > 0.5 ? 300 : 700
vdone st3_a 0 pwl(0 0 {t_sync0 + 105*tconv} 0 {t_sync0 + 105*tconv + 1n} 1)
verrors errors 0 3
vscored scored 0 100

.include $ROOT/bench/channel_score.spice
.end
