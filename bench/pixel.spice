.subckt pixel col vdd vss rst tx amp
.param c_fd=1.5f c_couple=0.5f c_col=2p v_boost=0.7 inject_gain=5.65

* GATE RAIL
* Reset and row-select gates swing to vdd + v_boost, as from a pumped rail, so the
* floating diffusion resets to vdd rather than to vdd minus a threshold.
brail rail vss v = v(vdd, vss) + v_boost
brst_drive rst_src vss v = v(rail, vss)*0.5*(1 + tanh((v(rst, vss) - 0.5)/0.02))
rrst_drive rst_src rst_gate 10k
crst_drive rst_gate vss 0.2p

* FLOATING DIFFUSION AND RESET SWITCH
xmrst vdd rst_gate fd vss sg13_lv_nmos w=0.15u l=0.13u
cfd fd vss {c_fd}

* SOURCE FOLLOWER AND ROW SELECT
xmsf vdd fd sf vss sg13_lv_nmos w=0.3u l=0.2u
xmsel sf rail col vss sg13_lv_nmos w=1u l=0.13u
ccol col vss {c_col}

* TRANSFER
* tx stays high from the transfer until the pixel is reset, so the injection holds
* on the floating diffusion as a transferred charge would.
binject inject_src vss v = -inject_gain*v(amp, vss)*v(tx, vss)
rinject inject_src inject 10k
cinject inject vss 0.2p
ccouple inject fd {c_couple}
.ends pixel
