Poira offset: column threshold by successive approximation from dout
.include ../spice/cta_cascade.spice
.include ../spice/poira_column.spice
.include pixel.spice
.include bias_source.spice
.param tclk=40.69n mode_sel=1 t_release=200n t_clk_stop=1
.include harness.spice
.csparam tclk={tclk}

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
vpd pd 0 0

.save v(st3_a) v(result_uv) v(tag)

.control
tran 5n 25u
let tconv = 32*tclk

* THRESHOLD
* Five warm-up conversions, then twelve steps on the column amplitude with the
* reference at 500 uV; the offset is the threshold less the intended 500 uV.
meas tran t_done when v(st3_a)=0.5 rise=1 from=2u
let t_read = t_done + 0.5*tconv
meas tran threshold_uv find v(result_uv) at=$&t_read
meas tran threshold_tag find v(tag) at=$&t_read
let offset_uv = threshold_uv - 500
echo "offset_uv = $&offset_uv"
.endc
.end
