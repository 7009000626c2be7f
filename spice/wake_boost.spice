.subckt wake_boost col ref lift dio vss

* WAKE-UP BOOST
* Pulls another 10 to 18 uA from each column while lift (the stage-1 pull-up) and dio (the stage-1
* diode) are both high, which happens only in the wake-up clamp. Each column then gives up within a
* few cycles the charge that a long power-down left on its input capacitor, whatever sink the
* reference column has, and both fall towards where their followers hold them at the boost
* current, so they leave the clamp within a few mV of each other. lift sits at the column end, so
* the cycle-24 closing of the diode in every conversion moves no charge from either column.
xm1 col lift col_mid vss sg13_lv_nmos w=0.3u l=2.4u $ long, its saturation current is the boost
xm2 col_mid dio vss vss sg13_lv_nmos w=0.3u l=0.13u
xm3 ref lift ref_mid vss sg13_lv_nmos w=0.3u l=2.4u $ the same branch on ref, so both columns take one path
xm4 ref_mid dio vss vss sg13_lv_nmos w=0.3u l=0.13u

* WIRE LOAD ESTIMATE
cw1 col_mid vss 0.5f
cw2 ref_mid vss 0.5f

.ends wake_boost
