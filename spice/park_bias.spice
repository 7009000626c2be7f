.subckt park_bias ibias src vpark en en_b vdd vss

* LEVEL STACK
* vpark sits a PMOS and three NMOS gate-source voltages below vdd. The park devices of stages 2 to
* 4 hold their sources one PMOS threshold above vpark, so each stage resets its gates higher at ff
* and at high supply, where the stage before drops its outputs furthest. At tt and at ss the
* stack runs out of headroom and vpark rests just above src, the source of the 13 nA mirror
* (about 0.11 V at tt and 0.12 V at ss). A higher vpark leaves too little room above the reset
* level for the gate pre-reset, and the reset then stores less of the pair's threshold difference.
xm1 stack_top en_b header_mid1 vdd sg13_lv_pmos w=0.3u l=0.13u $ header, three in series, cuts the stack in power-down
xm1b header_mid1 en_b header_mid2 vdd sg13_lv_pmos w=0.3u l=0.13u
xm1c header_mid2 en_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm2 stack_a stack_a stack_top vdd sg13_lv_pmos w=0.3u l=0.5u
xm3 stack_a stack_a stack_b vss sg13_lv_nmos w=0.3u l=0.13u
xm4 stack_b stack_b stack_c vss sg13_lv_nmos w=0.3u l=0.13u
xm4b stack_c stack_c vpark vss sg13_lv_nmos w=0.3u l=0.13u

* SINK FROM THE SINK REFERENCE
* The mirror stands on src, the source of the sink's reference devices, so it sees their
* gate-source voltage above the sink's degeneration resistor.
* ibias floats up in power-down, so the long mirror device is kept with its channel near vdd
* there: its gate oxide would leak tens of nA at ff and 85 C over a channel at vss.
xm5 vpark en switch_mid vss sg13_lv_nmos w=0.3u l=0.13u $ two in series at minimum L, they hold vdd off in power-down
xm6 switch_mid en sink_top vss sg13_lv_nmos w=0.3u l=0.13u
xm7 sink_top en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holds the mirror's drain at vdd in power-down
xm8 sink_top ibias sink_foot1 vss sg13_lv_nmos w=0.15u l=100u $ about 13 nA, as in cascode_bias
xm9 sink_foot1 en sink_foot2 vss sg13_lv_nmos w=0.3u l=0.13u $ three in series at minimum L, longer NMOS leak more
xm10 sink_foot2 en sink_foot3 vss sg13_lv_nmos w=0.3u l=0.13u
xm11 sink_foot3 en src vss sg13_lv_nmos w=0.3u l=0.13u

* POWER-DOWN HOLD
* vpark waits at vss in power-down, and after the release the stack lifts it from below, which is
* fast, instead of the 13 nA sink pulling it down.
xm12 vpark en_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* DECOUPLING
xc1 vpark vss cap_cmim w=5.8u l=5.8u $ 50 fF, holds vpark through the park switches' edges

* WIRE LOAD ESTIMATE
cw1 stack_top vss 0.5f
cw1b header_mid1 vss 0.5f
cw1c header_mid2 vss 0.5f
cw2 stack_a vss 1f
cw3 stack_b vss 1f
cw3b stack_c vss 1f
cw4 switch_mid vss 0.5f
cw5 sink_top vss 0.5f
cw6 sink_foot1 vss 0.5f
cw7 sink_foot2 vss 0.5f
cw8 sink_foot3 vss 0.5f

.ends park_bias
