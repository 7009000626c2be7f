.subckt column_sink ibias col en en_b hold vdd vss

* DIODE SWITCH
xm1 ibias en diode_mid vss sg13_lv_nmos w=0.3u l=0.13u $ carries no dc current, stacked for low leakage
xm2 diode_mid en gate vss sg13_lv_nmos w=0.3u l=0.13u
xm3 ibias en_b gate vdd sg13_lv_pmos w=0.3u l=0.5u

* GATE CLAMP
xm4 gate en_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* REFERENCE
xm5 ibias gate ref_mid vss sg13_lv_nmos w=20u l=3u $ W/L 29 times that of xm6, which sets xm6 near 0.2 V drain voltage
xm6 ref_mid gate ref_foot vss sg13_lv_nmos w=0.7u l=3u
xm7 ref_foot en vss vss sg13_lv_nmos w=0.3u l=0.13u

* HOLD
* The output gates are held while hold is low, from the stage-1 diode opening until it closes,
* which spans both samples of the column, so the noise of the reference side is the same in both
* and drops out. After a release they follow the mirror gate until the first bit is valid: a sink
* held while it still settles moves its column against a reference column whose sink is not held.
xm14 gate hold gate_out vss sg13_lv_nmos w=0.3u l=0.13u
xm15 gate_out en_b clamp_mid vss sg13_lv_nmos w=0.3u l=0.13u $ stacked, so the held gates droop little at ff
xm16 clamp_mid en_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* OUTPUT
xm8 col gate_out out_mid vss sg13_lv_nmos w=20u l=3u
xm9 col gate_out out_mid vss sg13_lv_nmos w=20u l=3u
xm10 out_mid gate_out out_foot vss sg13_lv_nmos w=0.7u l=3u
xm11 out_mid gate_out out_foot vss sg13_lv_nmos w=0.7u l=3u
xm12 out_foot en vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum L footer cuts the off-state leakage of the long devices
xm13 out_foot en vss vss sg13_lv_nmos w=0.3u l=0.13u

* WIRE LOAD ESTIMATE
cw1 diode_mid vss 1f
cw2 gate vss 2f
cw3 ref_mid vss 2f
cw4 ref_foot vss 1f
cw5 out_mid vss 3f
cw6 out_foot vss 2f
cw7 gate_out vss 5f
cw8 clamp_mid vss 0.5f

.ends column_sink
