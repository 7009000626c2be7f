.subckt cascode_bias ibias src vcas en vdd vss

* MIRROR FROM THE SINK REFERENCE
* ibias sits at the sink's reference gate while the sink is on, and src at the source of the sink's
* reference devices, so the mirror sees their gate-source voltage. In power-down ibias floats up,
* so the mirror has its own footer.
xm1 pgate ibias mirror_foot1 vss sg13_lv_nmos w=0.15u l=100u $ about 13 nA from the 1 uA reference
xm2 mirror_foot1 en mirror_foot2 vss sg13_lv_nmos w=0.3u l=0.13u $ three in series at minimum L, longer NMOS leak more
xm3 mirror_foot2 en mirror_foot3 vss sg13_lv_nmos w=0.3u l=0.13u
xm4 mirror_foot3 en src vss sg13_lv_nmos w=0.3u l=0.13u

* PMOS MIRROR
xm5 pgate pgate vdd vdd sg13_lv_pmos w=0.3u l=2u
xm6 vcas pgate vdd vdd sg13_lv_pmos w=0.6u l=2u

* DIODE STACK
* Two long diodes near strong inversion, where the NMOS Vgs moves little over corners.
xm7 vcas vcas stack_mid vss sg13_lv_nmos w=0.15u l=80u
xm8 stack_mid stack_mid stack_foot1 vss sg13_lv_nmos w=0.15u l=80u
xm9 stack_foot1 en stack_foot2 vss sg13_lv_nmos w=0.3u l=0.13u
xm10 stack_foot2 en stack_foot3 vss sg13_lv_nmos w=0.3u l=0.13u
xm11 stack_foot3 en vss vss sg13_lv_nmos w=0.3u l=0.13u

* POWER-DOWN HOLD
* vcas waits at vdd in power-down, so after the release it falls through the stack, which is
* fast from above, instead of charging from the 27 nA branch.
xm12 vcas en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* DECOUPLING
xc1 vcas vss cap_cmim w=10u l=10u $ 0.15 pF, holds vcas through the cascodes' coupling at each fire

* WIRE LOAD ESTIMATE
cw1 pgate vss 2f
cw2 stack_mid vss 1f
cw3 mirror_foot1 vss 0.5f
cw4 mirror_foot2 vss 0.5f
cw5 mirror_foot3 vss 0.5f
cw6 stack_foot1 vss 0.5f
cw7 stack_foot2 vss 0.5f
cw8 stack_foot3 vss 0.5f

.ends cascode_bias
