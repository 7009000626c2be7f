.subckt ripple_supply vdd_clean vdd_dut sel0 sel1 en
.param t_clk=40.69n t_period={32*t_clk/43} amplitude=15m t_edge=2n

* PHASES
* Every phase source is started less than a period after time zero, so the wave is periodic
* from the start and phase k rises at t_ripple0 + k*t_period/4 (global parameter t_ripple0).
.param t_start0={t_ripple0 - t_period*floor(t_ripple0/t_period)}
.param t_start1={t_ripple0 + t_period/4 - t_period*floor((t_ripple0 + t_period/4)/t_period)}
.param t_start2={t_ripple0 + t_period/2 - t_period*floor((t_ripple0 + t_period/2)/t_period)}
.param t_start3={t_ripple0 + 3*t_period/4 - t_period*floor((t_ripple0 + 3*t_period/4)/t_period)}
vphase0 phase0 0 pulse(-1 1 {t_start0} {t_edge} {t_edge} {t_period/2 - t_edge} {t_period})
vphase1 phase1 0 pulse(-1 1 {t_start1} {t_edge} {t_edge} {t_period/2 - t_edge} {t_period})
vphase2 phase2 0 pulse(-1 1 {t_start2} {t_edge} {t_edge} {t_period/2 - t_edge} {t_period})
vphase3 phase3 0 pulse(-1 1 {t_start3} {t_edge} {t_edge} {t_period/2 - t_edge} {t_period})

* SELECT AND GATE
* Control pins count as high above 0.5 V. The soft thresholds keep the bench edges continuous.
bsel0 sel0_level 0 v = 0.5*(1 + tanh((v(sel0) - 0.5)/0.02))
bsel1 sel1_level 0 v = 0.5*(1 + tanh((v(sel1) - 0.5)/0.02))
ben en_level 0 v = 0.5*(1 + tanh((v(en) - 0.5)/0.02))
bripple ripple vdd_clean v = amplitude*v(en_level)*(
+ (1 - v(sel0_level))*(1 - v(sel1_level))*v(phase0) + v(sel0_level)*(1 - v(sel1_level))*v(phase1)
+ + (1 - v(sel0_level))*v(sel1_level)*v(phase2) + v(sel0_level)*v(sel1_level)*v(phase3))
rseries ripple vdd_dut 1
.ends ripple_supply
