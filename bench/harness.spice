* START
* The benches start their transient from zero with uic and rst_n asserted, because the DC
* operating point of the whole channel does not converge for every mismatch sample. The wake-up
* stretch and the warm-up conversions settle the channel. The wake-up bench, which runs no
* mismatch sample, starts from the DC operating point of a long reset or power-down instead.

* SUPPLIES
* The pixel array, the reference column and the bias source have their own
* supply, so the vdd pin carries the channel alone.
varray array 0 {vdd}

* CLOCK AND CONTROL
* The clock is a sine through vdd/2 with rising crossings at tclk/2 + n*tclk. A sine sets no
* breakpoints, and a bridge only sees a crossing at the next time point, which moved the phase
* edges by up to a time step from one conversion to the next. vclk_edges sets one breakpoint
* 20 ps after every rising crossing, so every rising clk edge reaches the bridges at its own
* time. Its sawtooth drives nothing. Only rising edges act, so the falling ones get no
* breakpoint. The clock stops low at t_clk_stop, as a frame controller gating it would; pick a
* time where the sine is at its minimum (n*tclk + tclk/4).
vclk clk_free 0 sin({vdd/2} {vdd/2} {1/tclk} 0 0 -180)
vclk_edges clk_edges 0 pwl(0 0 {tclk} 1) td={tclk/2 + 20p} r=0
bclk clk 0 v = v(clk_free)*(time < t_clk_stop ? 1 : 0)
vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release+1n} {vdd})

* BIAS
xbias ibias_source array 0 bias_source
vibias_meter ibias_source ibias 0

* PIXEL
bcol_amp col_amp 0 v = 1e-6*v(col_uv)
xpixel col_line array 0 st0_a st2_a col_amp pixel
vcol_meter col_line col 0

* REFERENCE COLUMN
* A dark column with its own pixel and its own column sink drives ref, so ref has
* the source impedance of col. With ref_sink = 0 its sink follows the channel's own sink
* enable and hold lines, as a column of the same array would. With ref_sink = 1 it is what a user
* can build from the macro's pins: on while pd is low, its output gates never held.
bref_amp ref_amp 0 v = 1e-6*v(ref_uv)
xref_pixel ref_line array 0 st0_a st2_a ref_amp pixel
xref_bias ref_ibias array 0 bias_source
bref_on ref_on 0 v = {ref_sink} > 0.5 ? vdd - v(pd) : v(xdut.sink_p)
bref_off ref_off 0 v = vdd - v(ref_on)
bref_hold ref_hold 0 v = {ref_sink} > 0.5 ? vdd : v(xdut.dio1_p)
bref_hold_b ref_hold_b 0 v = vdd - v(ref_hold)
xref_sink ref_ibias ref_line ref_on ref_off ref_hold ref_hold_b ref_sink_src array 0 column_sink
vref_meter ref_line ref 0

* CHANNEL
xdut vdd 0 col ref ibias clk rst_n pd dout valid sync poira_column

* BENCH CONTROLLER
vmode2 mode2_a 0 {floor(mode_sel/4)}
vmode1 mode1_a 0 {floor(mode_sel/2)-2*floor(mode_sel/4)}
vmode0 mode0_a 0 {mode_sel-2*floor(mode_sel/2)}
ain [clk sync dout mode2_a mode1_a mode0_a] [clk_d sync_d dout_d mode2 mode1 mode0] logic_adc
.include bench_ctl.spice

* ngspice crashes when two d_cosim instances ask for the same irreversible place,
* so the bench controller takes place 2 and the sequencer keeps the default 1.
.model bench_ctl d_cosim simulation="$ROOT/build/bench_ctl/bench_ctl.so" delay=1n irreversible=2
* A bridge delay shorter than the first time step after an edge keeps every d_cosim output
* on time, so the step is never cut back and run again.
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
