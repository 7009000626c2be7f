* Offset search against the stand-in channel
.include $ROOT/tests/cases/standin.inc
.param mode_sel=1 cmp_offset=23
.model bench_ctl d_cosim simulation="$ROOT/build/bench_ctl/bench_ctl.so" delay=1n

.save v(sync) v(st3_a) v(result_uv) v(at_edge) v(col_uv) v(kind) v(st0_a) v(st1_a) v(st2_a)

.control
tran 50n 23u
.endc

.include $ROOT/bench/offset_score.spice

.control
* PIXEL TIMING
meas tran reset_rise when v(st0_a)=0.5 rise=2
meas tran reset_fall when v(st0_a)=0.5 fall=2
meas tran transfer_rise when v(st1_a)=0.5 rise=2
meas tran transfer_fall when v(st1_a)=0.5 fall=2
meas tran window_rise when v(st2_a)=0.5 rise=2
meas tran window_fall when v(st2_a)=0.5 fall=2
.endc
.end
