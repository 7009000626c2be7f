Poira power-down: current into the channel with pd asserted
.include ../spice/cta_cascade.spice
.include ../spice/poira_column.spice
.include pixel.spice
.include bias_source.spice

* pd rises in the low half of a clk cycle in the middle of a conversion, and the
* clock stops in that same cycle, so nothing but pd itself can stop the channel.
.param tclk=40.69n mode_sel=0 t_release=200n ref_sink=0
.param t_pd={149.2*tclk} t_clk_stop={149.25*tclk}
.include harness.spice

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
vpd pd 0 pwl(0 0 {t_pd} 0 {t_pd+1n} {vdd})

.save i(vsupply) i(vibias_meter) i(vcol_meter) i(vref_meter) v(pd)
.tran 20n {t_pd+14u} uic

* CURRENT INTO THE CHANNEL
* Averaged over 4 us after 10 us of settling; every pin is counted as a magnitude.
.meas tran i_vdd avg i(vsupply) from={t_pd+10u} to={t_pd+14u}
.meas tran i_ibias avg i(vibias_meter) from={t_pd+10u} to={t_pd+14u}
.meas tran i_col avg i(vcol_meter) from={t_pd+10u} to={t_pd+14u}
.meas tran i_ref avg i(vref_meter) from={t_pd+10u} to={t_pd+14u}
.meas tran ipd_na param='1e9*(abs(i_vdd) + abs(i_ibias) + abs(i_col) + abs(i_ref))'
.end
