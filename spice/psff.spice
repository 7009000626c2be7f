.subckt psff d clk clkb q vdd vss

* MASTER INPUT
xm1 master_b_pu d vdd vdd sg13_lv_pmos w=0.15u l=1u
xm2 master_b clkb master_b_pu vdd sg13_lv_pmos w=0.15u l=0.5u
xm3 master_b clk master_b_pd1 vss sg13_lv_nmos w=0.15u l=0.13u
xm4 master_b_pd1 d master_b_pd2 vss sg13_lv_nmos w=0.15u l=0.13u
xm5 master_b_pd2 d master_b_pd3 vss sg13_lv_nmos w=0.15u l=0.13u
xm6 master_b_pd3 d vss vss sg13_lv_nmos w=0.15u l=0.13u

* MASTER LATCH
xm7 master master_b vdd vdd sg13_lv_pmos w=0.15u l=1u $ narrow and long, low leakage off and little gate current on
xm8 master master_b master_pd1 vss sg13_lv_nmos w=0.15u l=0.13u $ three in series at minimum L, longer NMOS leak more
xm9 master_pd1 master_b master_pd2 vss sg13_lv_nmos w=0.15u l=0.13u
xm10 master_pd2 master_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xm11 master_keep_pu master vdd vdd sg13_lv_pmos w=0.15u l=1u
xm12 master_b clk master_keep_pu vdd sg13_lv_pmos w=0.15u l=0.5u
xm13 master_b clkb master_keep_pd1 vss sg13_lv_nmos w=0.15u l=0.13u
xm14 master_keep_pd1 master master_keep_pd2 vss sg13_lv_nmos w=0.15u l=0.13u
xm15 master_keep_pd2 master master_keep_pd3 vss sg13_lv_nmos w=0.15u l=0.13u
xm16 master_keep_pd3 master vss vss sg13_lv_nmos w=0.15u l=0.13u

* SLAVE INPUT
xm17 slave_b_pu master vdd vdd sg13_lv_pmos w=0.15u l=1u
xm18 slave_b clk slave_b_pu vdd sg13_lv_pmos w=0.15u l=0.5u
xm19 slave_b clkb slave_b_pd1 vss sg13_lv_nmos w=0.15u l=0.13u
xm20 slave_b_pd1 master slave_b_pd2 vss sg13_lv_nmos w=0.15u l=0.13u
xm21 slave_b_pd2 master slave_b_pd3 vss sg13_lv_nmos w=0.15u l=0.13u
xm22 slave_b_pd3 master vss vss sg13_lv_nmos w=0.15u l=0.13u

* SLAVE LATCH
xm23 slave slave_b vdd vdd sg13_lv_pmos w=0.15u l=1u
xm24 slave slave_b slave_pd1 vss sg13_lv_nmos w=0.15u l=0.13u
xm25 slave_pd1 slave_b slave_pd2 vss sg13_lv_nmos w=0.15u l=0.13u
xm26 slave_pd2 slave_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xm27 slave_keep_pu slave vdd vdd sg13_lv_pmos w=0.15u l=1u
xm28 slave_b clkb slave_keep_pu vdd sg13_lv_pmos w=0.15u l=0.5u
xm29 slave_b clk slave_keep_pd1 vss sg13_lv_nmos w=0.15u l=0.13u
xm30 slave_keep_pd1 slave slave_keep_pd2 vss sg13_lv_nmos w=0.15u l=0.13u
xm31 slave_keep_pd2 slave slave_keep_pd3 vss sg13_lv_nmos w=0.15u l=0.13u
xm32 slave_keep_pd3 slave vss vss sg13_lv_nmos w=0.15u l=0.13u

* OUTPUT
xm33 q slave_b vdd vdd sg13_lv_pmos w=0.15u l=1u
xm34 q slave_b q_pd1 vss sg13_lv_nmos w=0.15u l=0.13u
xm35 q_pd1 slave_b q_pd2 vss sg13_lv_nmos w=0.15u l=0.13u
xm36 q_pd2 slave_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* WIRE LOAD ESTIMATE
cw1 master vss 1f
cw2 master_b vss 2f
cw3 slave vss 1f
cw4 slave_b vss 2f
cw5 master_b_pu vss 0.2f
cw6 master_b_pd1 vss 0.2f
cw7 master_b_pd2 vss 0.2f
cw8 master_b_pd3 vss 0.2f
cw9 master_pd1 vss 0.2f
cw10 master_pd2 vss 0.2f
cw11 master_keep_pu vss 0.2f
cw12 master_keep_pd1 vss 0.2f
cw13 master_keep_pd2 vss 0.2f
cw14 master_keep_pd3 vss 0.2f
cw15 slave_b_pu vss 0.2f
cw16 slave_b_pd1 vss 0.2f
cw17 slave_b_pd2 vss 0.2f
cw18 slave_b_pd3 vss 0.2f
cw19 slave_pd1 vss 0.2f
cw20 slave_pd2 vss 0.2f
cw21 slave_keep_pu vss 0.2f
cw22 slave_keep_pd1 vss 0.2f
cw23 slave_keep_pd2 vss 0.2f
cw24 slave_keep_pd3 vss 0.2f
cw25 q_pd1 vss 0.2f
cw26 q_pd2 vss 0.2f

.ends psff
