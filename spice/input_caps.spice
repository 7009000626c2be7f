.subckt input_caps col ref gp gn

* DC BLOCKING
xcb1 col gp cap_cmim w=51.6u l=51.6u $ 4 pF, kT/C of the stage-1 gate reset
xcb2 ref gn cap_cmim w=51.6u l=51.6u

.ends input_caps
