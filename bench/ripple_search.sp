Poira ripple by full search: threshold without ripple and at eight ripple phases
.include ../spice/cta_cascade.spice
.include ../spice/poira_column.spice
.include pixel.spice
.include bias_source.spice
.include ripple.spice
.param tclk=40.69n mode_sel=4 t_release=200n t_clk_stop=1 ref_sink=0
.include harness.spice
.csparam tclk={tclk}
.csparam vdd={vdd}

* SUPPLY
vsupply supply 0 {vdd}
xripple supply vdd st4_a st5_a st6_a st7_a ripple_supply t_conv={32*tclk}
vpd pd 0 0

.save v(sync) v(st3_a) v(st4_a) v(result_uv) v(at_edge) v(kind) v(phase)

.control
tran 10n 128u uic
.endc

.include ripple_search_score.spice
.end
