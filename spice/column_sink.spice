.subckt column_sink ibias col en en_b hold hold_b ref_src vdd vss

* DIODE SWITCH
xm1 ibias en diode_mid vss sg13_lv_nmos w=0.3u l=0.13u $ carries no dc current, stacked for low leakage
xm2 diode_mid en gate vss sg13_lv_nmos w=0.3u l=0.13u
xm3 ibias en_b gate vdd sg13_lv_pmos w=0.3u l=0.5u

* GATE CLAMP
xm4 gate en_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* REFERENCE
* Both sides stand on a resistor that drops about 85 mV at tt (110 mV at ss, 60 mV at ff). It
* degenerates the current-setting devices, which lowers the sink's current noise. ref_src, the
* foot of the reference devices, is the source level for the mirrors of the cascode bias and the
* park level, which then see the reference's own gate-source voltage.
xm5 ibias gate ref_mid vss sg13_lv_nmos w=6.7u l=1u $ W/L 29 times that of xm6; short, so the mirror gate settles in the wake-up stretch
xm6 ref_mid gate ref_src vss sg13_lv_nmos w=0.7u l=3u
xm7 ref_src en ref_foot vss sg13_lv_nmos w=0.3u l=0.13u $ footer above the resistor, so no resistor node floats in power-down
xr1 ref_foot vss vss rhigh w=0.5u l=25u $ about 82 kOhm at tt

* HOLD
* The current-setting devices' gates (gate_out) are held while hold is low, from the stage-1 diode
* opening until it closes, which spans both samples of the column, so the noise of the reference
* side is the same in both and drops out. Only the lower devices are held: the upper ones, whose
* gate-drain capacitance carries the column's swings, stay on the mirror gate, so a moving column
* barely moves the held current.
xm14 gate hold gate_out vss sg13_lv_nmos w=0.6u l=0.13u $ with xm14p a transmission gate: the mirror gate sits at
xm14p gate hold_b gate_out vdd sg13_lv_pmos w=0.6u l=0.13u $ 0.56 V at ss, where an NMOS alone passes it at about 1.5 MOhm
xm15 gate_out en_b clamp_mid vss sg13_lv_nmos w=0.3u l=0.13u $ stacked, so the held gates droop little at ff
xm16 clamp_mid en_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xchold gate_out vss cap_cmim w=16.33u l=16.33u $ 0.40 pF, keeps the hold step under 0.5 % of the current

* OUTPUT
xm8 col gate out_mid vss sg13_lv_nmos w=6.7u l=1u $ upper devices on the mirror gate, never held, sized as xm5
xm9 col gate out_mid vss sg13_lv_nmos w=6.7u l=1u
xm10 out_mid gate_out out_src vss sg13_lv_nmos w=0.7u l=3u $ lower devices set the current, held
xm11 out_mid gate_out out_src vss sg13_lv_nmos w=0.7u l=3u
xm12 out_src en out_foot vss sg13_lv_nmos w=0.3u l=0.13u $ minimum L footer cuts the off-state leakage of the long devices
xm13 out_src en out_foot vss sg13_lv_nmos w=0.3u l=0.13u
xr2 out_foot vss vss rhigh w=0.5u l=25u $ two in parallel, half of xr1 for twice the current
xr3 out_foot vss vss rhigh w=0.5u l=25u

* WIRE LOAD ESTIMATE
cw1 diode_mid vss 1f
cw2 gate vss 2f
cw3 ref_mid vss 2f
cw4 ref_foot vss 1f
cw5 out_mid vss 3f
cw6 out_foot vss 2f
cw7 gate_out vss 5f
cw8 clamp_mid vss 0.5f
cw9 ref_src vss 2f
cw10 out_src vss 2f

.ends column_sink
