.subckt strongarm inp inn clk outp outn vdd vss

* INPUT PAIR
xm1 drain_p inp tail vss sg13_lv_nmos w=1u l=0.5u $ 0.5 um2 for about 6 mV sigma offset
xm2 drain_n inn tail vss sg13_lv_nmos w=1u l=0.5u

* TAIL
xm3 tail clk tail_mid vss sg13_lv_nmos w=1u l=0.13u $ stacked to cut leakage with clk low
xm4 tail_mid clk vss vss sg13_lv_nmos w=1u l=0.13u

* LATCH
xm5 latch_n latch_p drain_p vss sg13_lv_nmos w=0.5u l=0.13u
xm6 latch_p latch_n drain_n vss sg13_lv_nmos w=0.5u l=0.13u
xm7 latch_n latch_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm8 latch_p latch_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* RESET
xm9 latch_n clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ small, the gate tunnels while clk is low
xm10 latch_p clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm11 drain_p clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm12 drain_n clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* OUTPUT BUFFERS
xm13 buffer_p latch_p vdd vdd sg13_lv_pmos w=0.3u l=1u $ long L, off with clk low
xm14 buffer_p latch_p vss vss sg13_lv_nmos w=0.15u l=0.13u
xm15 buffer_n latch_n vdd vdd sg13_lv_pmos w=0.3u l=1u
xm16 buffer_n latch_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xm17 outp buffer_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm18 outp buffer_p outp_mid1 vss sg13_lv_nmos w=0.3u l=0.13u $ three in series, off with clk low
xm19 outp_mid1 buffer_p outp_mid2 vss sg13_lv_nmos w=0.3u l=0.13u
xm20 outp_mid2 buffer_p vss vss sg13_lv_nmos w=0.3u l=0.13u
xm21 outn buffer_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm22 outn buffer_n outn_mid1 vss sg13_lv_nmos w=0.3u l=0.13u
xm23 outn_mid1 buffer_n outn_mid2 vss sg13_lv_nmos w=0.3u l=0.13u
xm24 outn_mid2 buffer_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* WIRE LOAD ESTIMATE
cw1 drain_p vss 1f
cw2 drain_n vss 1f
cw3 tail vss 1f
cw4 latch_p vss 2f
cw5 latch_n vss 2f
cw6 buffer_p vss 1f
cw7 buffer_n vss 1f
cw8 tail_mid vss 0.2f
cw9 outp_mid1 vss 0.2f
cw10 outp_mid2 vss 0.2f
cw11 outn_mid1 vss 0.2f
cw12 outn_mid2 vss 0.2f

.ends strongarm
