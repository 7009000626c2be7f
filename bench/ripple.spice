.subckt ripple_supply vdd_clean vdd_dut en sel0 sel1 sel2 t_conv=1.30208u
.param amplitude=15m t_period={t_conv/43} t_edge=2n

* SQUARE WAVE
* A tanh of a sine sets no breakpoints, so the source costs no time points while it is off.
* The sharpness gives 10-90 % edges of t_edge, since atanh(0.8) = ln(3). Phase k delays the
* wave by k/8 of a period, and 43 periods fill a conversion, so every phase holds its place
* in the conversion.
.param sharpness={log(3)/sin(3.141592653589793*t_edge/t_period)}

* SELECT AND GATE
* Control pins count as high above 0.5 V. The soft thresholds keep the bench edges continuous.
bsel0 sel0_level 0 v = 0.5*(1 + tanh((v(sel0) - 0.5)/0.02))
bsel1 sel1_level 0 v = 0.5*(1 + tanh((v(sel1) - 0.5)/0.02))
bsel2 sel2_level 0 v = 0.5*(1 + tanh((v(sel2) - 0.5)/0.02))
ben en_level 0 v = 0.5*(1 + tanh((v(en) - 0.5)/0.02))
bphase phase 0 v = v(sel0_level) + 2*v(sel1_level) + 4*v(sel2_level)
bripple ripple vdd_clean v = amplitude*v(en_level)*tanh(sharpness*sin(2*pi*(time/t_period - v(phase)/8)))
rseries ripple vdd_dut 1
.ends ripple_supply
