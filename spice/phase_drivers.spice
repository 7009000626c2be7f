* LINE HIGH IN POWER-DOWN
.subckt driver_high in out vdd vss wp=0.3u wn=0.3u
xmp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmn1 out in stack1 vss sg13_lv_nmos w={wn} l=0.13u $ three in series at minimum L, longer NMOS leak more
xmn2 stack1 in stack2 vss sg13_lv_nmos w={wn} l=0.13u
xmn3 stack2 in vss vss sg13_lv_nmos w={wn} l=0.13u

* WIRE LOAD ESTIMATE
cw1 out vss 1f
cw2 stack1 vss 0.5f
cw3 stack2 vss 0.5f

.ends driver_high

* LINE LOW IN POWER-DOWN
.subckt driver_low in out vdd vss
xmp out in vdd vdd sg13_lv_pmos w=0.4u l=1.5u $ long L, off in power-down
xmn out in vss vss sg13_lv_nmos w=0.15u l=0.13u

* WIRE LOAD ESTIMATE
cw1 out vss 1f

.ends driver_low

* CLOCK LINE LOW IN POWER-DOWN
.subckt driver_clock in out vdd vss
xmp1 out in stack1 vdd sg13_lv_pmos w=0.8u l=0.13u $ three in series at minimum L, a sharp rising edge with low leakage
xmp2 stack1 in stack2 vdd sg13_lv_pmos w=0.8u l=0.13u
xmp3 stack2 in vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmn out in vss vss sg13_lv_nmos w=0.3u l=0.13u

* WIRE LOAD ESTIMATE
cw1 out vss 1f
cw2 stack1 vss 0.5f
cw3 stack2 vss 0.5f

.ends driver_clock

.subckt phase_drivers eq pup eq1 pup1 dio1 dio2 dio3 dio4 prc1 prc2 prc3 prc4 src1 srp2 srp3 srp4 flw2 flw3 flw4
+ drx1 kick2 kick3 kick4 drn1 drn2 drn3 drn4 lat xfer sink_on
+ eq_n pup_n eq1_p pup1_n dio1_p dio2_n dio3_n dio4_n prc1_n prc2_n prc3_n prc4_n src1_p srp2_n srp3_n srp4_n
+ flw2_p flw3_p flw4_p drx1_n kick2_p kick3_p kick4_p drn1_n drn2_n drn3_n drn4_n
+ lat_p xfer_p xfer_n sink_p sink_n pup1_p dio1_n vdd vss

* EQUALISE AND PULL-UP
xeq eq eq_n vdd vss driver_high
xpup pup pup_n vdd vss driver_high
xeq1 eq1 eq1_p vdd vss driver_low
xpup1 pup1 pup1_n vdd vss driver_high
xpup1_p pup1_n pup1_p vdd vss driver_low

* DIODE SWITCHES
xdio1 dio1 dio1_p vdd vss driver_low
xdio1_n dio1_p dio1_n vdd vss driver_high $ for the PMOS of the sink's hold switch
xdio2 dio2 dio2_n vdd vss driver_high
xdio3 dio3 dio3_n vdd vss driver_high
xdio4 dio4 dio4_n vdd vss driver_high

* PRECHARGE
xprc1 prc1 prc1_n vdd vss driver_high
xprc2 prc2 prc2_n vdd vss driver_high
xprc3 prc3 prc3_n vdd vss driver_high
xprc4 prc4 prc4_n vdd vss driver_high

* SOURCE RESET
xsrc1 src1 src1_p vdd vss driver_high
xsrp2 srp2 srp2_n vdd vss driver_low
xsrp3 srp3 srp3_n vdd vss driver_low
xsrp4 srp4 srp4_n vdd vss driver_low

* SOURCE FOLLOWER LOAD
xflw2 flw2 flw2_p vdd vss driver_low
xflw3 flw3 flw3_p vdd vss driver_low
xflw4 flw4 flw4_p vdd vss driver_low

* KICK
xkick2 kick2 kick2_p vdd vss driver_high wp=1u wn=0.8u
xkick3 kick3 kick3_p vdd vss driver_high wp=0.4u wn=0.3u
xkick4 kick4 kick4_p vdd vss driver_high

* DRAIN SWITCHES
xdrx1 drx1 drx1_n vdd vss driver_high
xdrn1 drn1 drn1_n vdd vss driver_high
xdrn2 drn2 drn2_n vdd vss driver_high
xdrn3 drn3 drn3_n vdd vss driver_high
xdrn4 drn4 drn4_n vdd vss driver_high

* LATCH CLOCK
xlat lat lat_p vdd vss driver_clock

* TRANSFER CLOCK
xxfer_n xfer xfer_n vdd vss driver_high
xxfer_p xfer_n xfer_p vdd vss driver_clock

* SINK ENABLE
xsink_n sink_on sink_n vdd vss driver_high
xsink_p sink_n sink_p vdd vss driver_low

* WIRE LOAD ESTIMATE
cw1 eq vss 1f
cw2 pup vss 1f
cw3 eq1 vss 1f
cw4 pup1 vss 1f
cw5 dio1 vss 1f
cw6 dio2 vss 1f
cw7 dio3 vss 1f
cw8 dio4 vss 1f
cw9 prc1 vss 1f
cw10 prc2 vss 1f
cw11 prc3 vss 1f
cw12 prc4 vss 1f
cw13 src1 vss 1f
cw14 srp2 vss 1f
cw15 srp3 vss 1f
cw16 srp4 vss 1f
cw17 flw2 vss 1f
cw18 flw3 vss 1f
cw19 flw4 vss 1f
cw20 drx1 vss 1f
cw21 kick2 vss 1f
cw22 kick3 vss 1f
cw23 kick4 vss 1f
cw24 drn1 vss 1f
cw25 drn2 vss 1f
cw26 drn3 vss 1f
cw27 drn4 vss 1f
cw28 lat vss 1f
cw29 xfer vss 1f
cw30 sink_on vss 1f

.ends phase_drivers
