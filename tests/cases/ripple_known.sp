* Ripple search with a comparator whose threshold moves by 20 uV a ripple phase
.param mode_sel=2 cmp_offset=23 cmp_invert=0 cmp_wrong_low=0 phase_step=20
.model bench_ctl d_cosim simulation="$ROOT/build/bench_ctl/bench_ctl.so" delay=1n
.include $ROOT/tests/cases/standin.inc

.control
save st3_a result_uv tag errors scored col_uv
tran 50n 73u
meas tran t_done when v(st3_a)=0.5 rise=1
let t_read = t_done + 1.5*32*40.69n
meas tran threshold_none find v(result_uv) at=$&t_read
meas tran tag_none find v(tag) at=$&t_read
let t_read = t_done + 2.5*32*40.69n
meas tran threshold_0 find v(result_uv) at=$&t_read
meas tran tag_0 find v(tag) at=$&t_read
let t_read = t_done + 3.5*32*40.69n
meas tran threshold_90 find v(result_uv) at=$&t_read
let t_read = t_done + 4.5*32*40.69n
meas tran threshold_180 find v(result_uv) at=$&t_read
let t_read = t_done + 5.5*32*40.69n
meas tran threshold_270 find v(result_uv) at=$&t_read
meas tran tag_270 find v(tag) at=$&t_read
.endc
.end
