.subckt poira_column vdd vss col ref ibias clk rst_n pd dout valid sync

* SEQUENCER INPUTS
abridge_in [pd rst_n clk] [pd_d rst_n_d clk_d] seq_in_bridge
.model seq_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* SEQUENCER
* d_cosim takes the first node of a list as the most significant bit, so both
* lists run from the top bit down.
aseq [pd_d rst_n_d clk_d]
+ [sync_d valid_d sink_on_d xfer_d lat_d drn4_d drn3_d drn2_d drn1_d kick4_d kick3_d kick2_d
+  drx1_d flw4_d flw3_d flw2_d srp4_d srp3_d srp2_d src1_d prc4_d prc3_d prc2_d prc1_d
+  dio4_d dio3_d dio2_d dio1_d pup1_d eq1_d pup_d eq_d] seq_model
.model seq_model d_cosim simulation="$ROOT/build/seq/poira_seq.so"

* PHASE OUTPUTS
abridge_out
+ [sync_d valid_d sink_on_d xfer_d lat_d drn4_d drn3_d drn2_d drn1_d kick4_d kick3_d kick2_d
+  drx1_d flw4_d flw3_d flw2_d srp4_d srp3_d srp2_d src1_d prc4_d prc3_d prc2_d prc1_d
+  dio4_d dio3_d dio2_d dio1_d pup1_d eq1_d pup_d eq_d]
+ [sync valid sink_on xfer lat drn4 drn3 drn2 drn1 kick4 kick3 kick2
+  drx1 flw4 flw3 flw2 srp4 srp3 srp2 src1 prc4 prc3 prc2 prc1
+  dio4 dio3 dio2 dio1 pup1 eq1 pup eq] seq_out_bridge
.model seq_out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* PHASE DRIVERS
xdrivers eq pup eq1 pup1 dio1 dio2 dio3 dio4 prc1 prc2 prc3 prc4 src1 srp2 srp3 srp4 flw2 flw3 flw4
+ drx1 kick2 kick3 kick4 drn1 drn2 drn3 drn4 lat xfer sink_on
+ eq_n pup_n eq1_p pup1_n dio1_p dio2_n dio3_n dio4_n prc1_n prc2_n prc3_n prc4_n src1_p srp2_n srp3_n srp4_n
+ flw2_p flw3_p flw4_p drx1_n kick2_p kick3_p kick4_p drn1_n drn2_n drn3_n drn4_n
+ lat_p xfer_p xfer_n sink_p sink_n pup1_p dio1_n vdd vss phase_drivers

* SIGNAL PATH
xinput col ref g1p g1n input_caps
xcascade g1p g1n outp outn eq1_p pup1_n eq_n pup_n dio1_p dio2_n dio3_n dio4_n
+ prc1_n prc2_n prc3_n prc4_n src1_p srp2_n srp3_n srp4_n flw2_p flw3_p flw4_p
+ drx1_n kick2_p kick3_p kick4_p drn1_n drn2_n drn3_n drn4_n vcas vpark vdd vss cta_cascade
xlatch outn outp lat_p decision decision_n vdd vss strongarm $ the column side ends low for a photon
xflop decision xfer_p xfer_n dout vdd vss psff

* COLUMN SINK
xsink ibias col sink_p sink_n dio1_p dio1_n ref_src vdd vss column_sink

* WAKE-UP BOOST
xboost col ref pup1_p dio1_p vss wake_boost

* CASCODE BIAS
xcascode_bias ibias ref_src vcas sink_p vdd vss cascode_bias

* PARK LEVEL
xpark_bias ibias ref_src vpark sink_p sink_n vdd vss park_bias

* WIRE LOAD ESTIMATE
cw_eq1_p eq1_p vss 10f
cw_pup1_n pup1_n vss 10f
cw_dio1_p dio1_p vss 10f
cw_prc1_n prc1_n vss 10f
cw_src1_p src1_p vss 10f
cw_drx1_n drx1_n vss 10f
cw_drn1_n drn1_n vss 10f
cw_eq_n eq_n vss 10f
cw_pup_n pup_n vss 10f
cw_dio2_n dio2_n vss 5f
cw_prc2_n prc2_n vss 5f
cw_srp2_n srp2_n vss 5f
cw_flw2_p flw2_p vss 5f
cw_kick2_p kick2_p vss 5f
cw_drn2_n drn2_n vss 5f
cw_dio3_n dio3_n vss 5f
cw_prc3_n prc3_n vss 5f
cw_srp3_n srp3_n vss 5f
cw_flw3_p flw3_p vss 5f
cw_kick3_p kick3_p vss 5f
cw_drn3_n drn3_n vss 5f
cw_dio4_n dio4_n vss 5f
cw_prc4_n prc4_n vss 5f
cw_srp4_n srp4_n vss 5f
cw_flw4_p flw4_p vss 5f
cw_kick4_p kick4_p vss 5f
cw_drn4_n drn4_n vss 5f
cw_lat_p lat_p vss 3f
cw_xfer_p xfer_p vss 3f
cw_xfer_n xfer_n vss 3f
cw_sink_p sink_p vss 10f
cw_sink_n sink_n vss 10f
cw_pup1_p pup1_p vss 5f
cw_dio1_n dio1_n vss 5f
cw_decision decision vss 2f
cw_decision_n decision_n vss 2f
cw_col col vss 20f
cw_ref ref vss 20f
cw_dout dout vss 5f
cw_vcas vcas vss 10f
cw_vpark vpark vss 10f

.ends poira_column
