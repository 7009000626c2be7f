* Random photon sequence against the stand-in channel
.include $ROOT/tests/cases/standin.inc
.param mode_sel=5
.model bench_ctl d_cosim simulation="$ROOT/build/bench_ctl/bench_ctl.so" delay=1n

.save v(sync) v(dout) v(st3_a) v(errors) v(scored) v(col_uv) v(kind)

.control
tran 50n 140u
.endc

.include $ROOT/bench/random_score.spice
.end
