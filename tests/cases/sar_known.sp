* Offset search with an ideal comparator at 523 uV
.param mode_sel=1 cmp_offset=23 cmp_invert=0 cmp_wrong_low=0 phase_step=0
.model bench_ctl d_cosim simulation="$ROOT/build/bench_ctl/bench_ctl.so" delay=1n
.include $ROOT/tests/cases/standin.inc

.control
save st0_a st1_a st2_a st3_a result_uv tag errors scored col_uv
tran 50n 25u
meas tran t_done when v(st3_a)=0.5 rise=1
let t_read = t_done + 0.5*32*40.69n
meas tran threshold find v(result_uv) at=$&t_read
meas tran tag_read find v(tag) at=$&t_read
meas tran reset_rise when v(st0_a)=0.5 rise=2
meas tran reset_fall when v(st0_a)=0.5 fall=2
meas tran transfer_rise when v(st1_a)=0.5 rise=2
meas tran transfer_fall when v(st1_a)=0.5 fall=2
meas tran window_rise when v(st2_a)=0.5 rise=2
meas tran window_fall when v(st2_a)=0.5 fall=2
.endc
.end
