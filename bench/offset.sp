Poira offset: signed column threshold by successive approximation from dout
.include ../spice/cta_cascade.spice
.include ../spice/poira_column.spice
.include pixel.spice
.include bias_source.spice
.param tclk=40.69n mode_sel=1 t_release=200n t_clk_stop=1 ref_sink=0
.include harness.spice
.csparam tclk={tclk}
.csparam vdd={vdd}

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
vpd pd 0 0

.save v(sync) v(st3_a) v(result_uv) v(at_edge)

.control
tran 10n 22u uic
.endc

.include offset_score.spice
.end
