* CONTROLLER
* The digital inputs mode2 mode1 mode0 dout_d sync_d clk_d and the bench_ctl model come from
* the including deck.
abench [mode2 mode1 mode0 dout_d sync_d clk_d]
+ [ra15 ra14 ra13 ra12 ra11 ra10 ra9 ra8 ra7 ra6 ra5 ra4 ra3 ra2 ra1 ra0
+ ca15 ca14 ca13 ca12 ca11 ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+ st31 st30 st29 st28 st27 st26 st25 st24 st23 st22 st21 st20 st19 st18 st17 st16
+ st15 st14 st13 st12 st11 st10 st9 st8 st7 st6 st5 st4 st3 st2 st1 st0] bench_ctl

* Bits 13 to 15 of the status are always low and stay digital.
adac [ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 ca9 ca10 ca11 ca12 ca13 ca14 ca15
+ ra0 ra1 ra2 ra3 ra4 ra5 ra6 ra7 ra8 ra9 ra10 ra11 ra12 ra13 ra14 ra15
+ st16 st17 st18 st19 st20 st21 st22 st23 st24 st25 st26 st27 st28 st29 st30 st31
+ st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12]
+ [ca0_a ca1_a ca2_a ca3_a ca4_a ca5_a ca6_a ca7_a ca8_a ca9_a ca10_a ca11_a ca12_a ca13_a ca14_a ca15_a
+ ra0_a ra1_a ra2_a ra3_a ra4_a ra5_a ra6_a ra7_a ra8_a ra9_a ra10_a ra11_a ra12_a ra13_a ra14_a ra15_a
+ st16_a st17_a st18_a st19_a st20_a st21_a st22_a st23_a st24_a st25_a st26_a st27_a st28_a st29_a st30_a st31_a
+ st0_a st1_a st2_a st3_a st4_a st5_a st6_a st7_a st8_a st9_a st10_a st11_a st12_a] unit_dac

* CODES
bcol col_uv 0 v = 1*v(ca0_a)
+ +2*v(ca1_a) +4*v(ca2_a) +8*v(ca3_a) +16*v(ca4_a) +32*v(ca5_a) +64*v(ca6_a)
+ +128*v(ca7_a) +256*v(ca8_a) +512*v(ca9_a) +1024*v(ca10_a) +2048*v(ca11_a) +4096*v(ca12_a)
+ +8192*v(ca13_a) +16384*v(ca14_a) -32768*v(ca15_a)
bref ref_uv 0 v = 1*v(ra0_a)
+ +2*v(ra1_a) +4*v(ra2_a) +8*v(ra3_a) +16*v(ra4_a) +32*v(ra5_a) +64*v(ra6_a)
+ +128*v(ra7_a) +256*v(ra8_a) +512*v(ra9_a) +1024*v(ra10_a) +2048*v(ra11_a) +4096*v(ra12_a)
+ +8192*v(ra13_a) +16384*v(ra14_a) -32768*v(ra15_a)
bresult result_uv 0 v = 1*v(st16_a)
+ +2*v(st17_a) +4*v(st18_a) +8*v(st19_a) +16*v(st20_a) +32*v(st21_a) +64*v(st22_a)
+ +128*v(st23_a) +256*v(st24_a) +512*v(st25_a) +1024*v(st26_a) +2048*v(st27_a) +4096*v(st28_a)
+ +8192*v(st29_a) +16384*v(st30_a) -32768*v(st31_a)
berrors errors 0 v = 1*v(st16_a)
+ +2*v(st17_a) +4*v(st18_a) +8*v(st19_a) +16*v(st20_a) +32*v(st21_a) +64*v(st22_a)
+ +128*v(st23_a)
bscored scored 0 v = 1*v(st24_a)
+ +2*v(st25_a) +4*v(st26_a) +8*v(st27_a) +16*v(st28_a) +32*v(st29_a) +64*v(st30_a)
+ +128*v(st31_a)
bphase phase 0 v = v(st5_a) + 2*v(st6_a) + 4*v(st7_a)
bkind kind 0 v = v(st8_a) + 2*v(st9_a) + 4*v(st10_a) + 8*v(st11_a)
bat_edge at_edge 0 v = v(st12_a)

.model unit_dac dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
