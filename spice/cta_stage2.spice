.subckt cta_stage2 gp gn op on eq_n pup_n dio_n prc_n srp_n flw_p kick drn_n vpark vdd vss

* TRANSFER PAIR
xm1 dp gp s vss sg13_lv_nmos w=2u l=3u $ low W/L, so the reset ends above 5 UT of Vgs at ff
xm2 dn gn s vss sg13_lv_nmos w=2u l=3u

* SHARED SOURCE
xci s vss cap_cmim w=14.1u l=14.1u $ 0.3 pF
xck s kick cap_cmim w=5.2u l=5.2u $ kick of about 4 nUT
xmsrp s srp_n park_mid vdd sg13_lv_pmos w=0.6u l=0.13u $ park switch, short so that the level device sets the park
xmlvl park_mid vpark vss vdd sg13_lv_pmos w=0.3u l=0.5u $ parks the source a PMOS threshold above vpark while the gates are reset
xmflw s flw_p vss vss sg13_lv_nmos w=0.15u l=10u $ follower load, so the source tracks the common-mode step from the stage before

* GATE PRE-RESET
xmeq gp eq_n gn vdd sg13_lv_pmos w=0.3u l=0.13u
xmpu1 gp pup_n vdd vdd sg13_lv_pmos w=0.15u l=2u
xmpu2 gn pup_n vdd vdd sg13_lv_pmos w=0.15u l=2u

* DIODE SWITCHES
xmd1 gp dio_n dp vdd sg13_lv_pmos w=0.3u l=0.13u $ the settle current of the wide pair drops little across it
xmd2 gn dio_n dn vdd sg13_lv_pmos w=0.3u l=0.13u

* DRAIN SWITCHES
xms1 dp drn_n op vdd sg13_lv_pmos w=0.6u l=0.13u $ sized with the pair
xms2 dn drn_n on vdd sg13_lv_pmos w=0.6u l=0.13u

* PRECHARGE
xmp1 op prc_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmp2 on prc_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT LOAD
xcl1 op vss cap_cmim w=6.8u l=6.8u $ with the next coupling capacitor, gain near 5
xcl2 on vss cap_cmim w=6.8u l=6.8u

.ends cta_stage2
