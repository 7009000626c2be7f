* Ripple by full search against the stand-in channel
.include $ROOT/tests/cases/standin.inc
.param mode_sel=4 cmp_offset=-37 phase_step=30
.model bench_ctl d_cosim simulation="$ROOT/build/bench_ctl/bench_ctl.so" delay=1n

.save v(sync) v(st3_a) v(st4_a) v(result_uv) v(at_edge) v(kind) v(phase)

.control
tran 50n 128u
.endc

.include $ROOT/bench/ripple_search_score.spice
.end
