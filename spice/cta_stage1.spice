.subckt cta_stage1 gp gn op on eq pup_n dio_p prc_n src_p drx_n drn_n vcas vdd vss

* TRANSFER PAIR
xm1 dp gp s vss sg13_lv_nmos w=8u l=0.5u $ wide, so both fires move their charge within two cycles at ss
xm2 dn gn s vss sg13_lv_nmos w=8u l=0.5u

* CASCODES
* Each holds its transfer device's drain near vcas less a threshold, so both fires see the same
* drain voltage whatever fire 1 left on the outputs. Small, because vcas waits at vdd in
* power-down with the channel near vss, and each cascode's gate then leaks 0.77 nA at ff and
* 85 C (0.30 nA for 1u/0.13u). At W/L 0.5 its Vgs holds the drains lower early in each fire, and
* the two fires then agree within 1 % at tt, ss and ff (1.2 and 1.8 % at tt and ff with 1u/0.13u),
* for about 10 % less stage-1 gain at ff.
xmc1 cp vcas dp vss sg13_lv_nmos w=0.25u l=0.5u
xmc2 cn vcas dn vss sg13_lv_nmos w=0.25u l=0.5u

* SHARED SOURCE
xci s vss cap_cmim w=60.5u l=60.5u $ 5.5 pF, the charge of each fire sets the partition noise of two fires
xmsrc s src_p vss vss sg13_lv_nmos w=2u l=0.13u $ pulls Ci to vss within a few ns, the cycle before each fire

* GATE PRE-RESET
xmeq gp eq gn vss sg13_lv_nmos w=1u l=0.13u
xmpu1 gp pup_n vdd vdd sg13_lv_pmos w=0.3u l=1u
xmpu2 gn pup_n vdd vdd sg13_lv_pmos w=0.3u l=1u

* DIODE SWITCHES
xmd1 gp dio_p dp vss sg13_lv_nmos w=0.3u l=0.13u
xmd2 gn dio_p dn vss sg13_lv_nmos w=0.3u l=0.13u

* DRAIN SWITCHES
xms1 cp drn_n op vdd sg13_lv_pmos w=1u l=0.13u
xms2 cn drn_n on vdd sg13_lv_pmos w=1u l=0.13u

* CROSSED DRAIN SWITCHES
xmx1 cp drx_n on vdd sg13_lv_pmos w=1u l=0.13u
xmx2 cn drx_n op vdd sg13_lv_pmos w=1u l=0.13u

* PRECHARGE
xmp1 op prc_n vdd vdd sg13_lv_pmos w=2u l=0.5u $ long L, its leakage at 85 C lands on outputs that float through both fires
xmp2 on prc_n vdd vdd sg13_lv_pmos w=2u l=0.5u

* OUTPUT LOAD
xcl1 op vss cap_cmim w=31.7u l=31.7u $ 1.5 pF, two fires leave the outputs 0.4 V low at tt
xcl2 on vss cap_cmim w=31.7u l=31.7u

.ends cta_stage1
