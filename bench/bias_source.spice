.subckt bias_source ibias vdd vss
.param i_ref=1u
iref gate vss {i_ref}
xmref gate gate vdd vdd sg13_lv_pmos w=2u l=4u
xmout ibias gate vdd vdd sg13_lv_pmos w=2u l=4u
.ends bias_source
