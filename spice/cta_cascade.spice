.subckt cta_cascade g1p g1n outp outn eq1_p pup1_n eq_n pup_n
+ dio1_p dio2_n dio3_n dio4_n prc1_n prc2_n prc3_n prc4_n src1_p srp2_n srp3_n srp4_n flw2_p flw3_p flw4_p
+ drx1_n kick2 kick3 kick4 drn1_n drn2_n drn3_n drn4_n vcas vpark vdd vss

* STAGES
xs1 g1p g1n o1p o1n eq1_p pup1_n dio1_p prc1_n src1_p drx1_n drn1_n vcas vdd vss cta_stage1
xs2 g2p g2n o2p o2n eq_n pup_n dio2_n prc2_n srp2_n flw2_p kick2 drn2_n vpark vdd vss cta_stage2
xs3 g3p g3n o3p o3n eq_n pup_n dio3_n prc3_n srp3_n flw3_p kick3 drn3_n vpark vdd vss cta_stage3
xs4 g4p g4n outp outn eq_n pup_n dio4_n prc4_n srp4_n flw4_p kick4 drn4_n vpark vdd vss cta_stage4

* COUPLING CAPACITORS
xcc2p o1p g2p cap_cmim w=16.3u l=16.3u $ 0.4 pF, kT/C of the stage-2 gate reset
xcc2n o1n g2n cap_cmim w=16.3u l=16.3u
xcc3p o2p g3p cap_cmim w=8.2u l=8.2u
xcc3n o2n g3n cap_cmim w=8.2u l=8.2u
xcc4p o3p g4p cap_cmim w=5.8u l=5.8u
xcc4n o3n g4n cap_cmim w=5.8u l=5.8u

* WIRE LOAD ESTIMATE
cw1p o1p vss 5f
cw1n o1n vss 5f
cw2p g2p vss 3f
cw2n g2n vss 3f
cw3p o2p vss 3f
cw3n o2n vss 3f
cw4p g3p vss 2f
cw4n g3n vss 2f
cw5p o3p vss 2f
cw5n o3n vss 2f
cw6p g4p vss 2f
cw6n g4n vss 2f
cw7p outp vss 2f
cw7n outn vss 2f

.ends cta_cascade
