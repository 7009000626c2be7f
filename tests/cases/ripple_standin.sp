* Ripple readout against the stand-in channel
.include $ROOT/tests/cases/standin.inc
.param mode_sel=2 cmp_offset=-37 phase_step=30 memory=0.05 swing_neg=0.15
.model bench_ctl d_cosim simulation="$ROOT/build/bench_ctl/bench_ctl.so" delay=1n

.save v(sync) v(st3_a) v(st4_a) v(result_uv) v(at_edge) v(kind) v(phase) v(col_uv)
.save v(xdut.outp) v(xdut.outn)

.control
tran 50n 40u
.endc

.include $ROOT/bench/ripple_score.spice
.end
