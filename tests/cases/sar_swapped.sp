* Offset search with the comparator answer inverted
.param mode_sel=1 cmp_offset=23 cmp_invert=1 cmp_wrong_low=0 phase_step=0
.model bench_ctl d_cosim simulation="$ROOT/build/bench_ctl/bench_ctl.so" delay=1n
.include $ROOT/tests/cases/standin.inc

.control
save st3_a result_uv tag errors scored col_uv
tran 50n 25u
meas tran t_done when v(st3_a)=0.5 rise=1
let t_read = t_done + 0.5*32*40.69n
meas tran threshold find v(result_uv) at=$&t_read
meas tran tag_read find v(tag) at=$&t_read
.endc
.end
