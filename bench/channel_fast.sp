Poira channel at 1.3 MS/s: 100 conversions of alternating 0.3 and 0.7 mV steps
.include ../spice/cta_cascade.spice
.include ../spice/poira_column.spice
.include pixel.spice
.include bias_source.spice
.param tclk=24.04n mode_sel=0 t_release=200n t_clk_stop=1 ref_sink=0
.include harness.spice
.csparam tclk={tclk}
.csparam vdd={vdd}

.include channel_score.spice
.end
