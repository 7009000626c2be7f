Poira random photons: 100 conversions of Poisson arrivals, one electron a conversion on average
.include ../spice/cta_cascade.spice
.include ../spice/poira_column.spice
.include pixel.spice
.include bias_source.spice
.param tclk=40.69n mode_sel=5 t_release=200n t_clk_stop=1 ref_sink=0
.include harness.spice
.csparam tclk={tclk}
.csparam vdd={vdd}

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
vpd pd 0 0

.save v(sync) v(dout) v(st3_a) v(errors) v(scored) v(col_uv) v(kind)

.control
tran 10n 140u uic
.endc

.include random_score.spice
.end
