* Channel pattern with a comparator that is wrong on every 300 uV step
.include $ROOT/tests/cases/standin.inc
.param mode_sel=0 cmp_wrong_low=1
.model bench_ctl d_cosim simulation="$ROOT/build/bench_ctl/bench_ctl.so" delay=1n

.control
save st3_a errors scored col_uv
tran 50n 140u
meas tran t_done when v(st3_a)=0.5 rise=1
let t_read = t_done + 0.5*32*40.69n
meas tran error_count find v(errors) at=$&t_read
meas tran scored_count find v(scored) at=$&t_read
let t_read = 4*40.69n + 53.5*32*40.69n
meas tran col_earlier find v(col_uv) at=$&t_read
let t_read = 4*40.69n + 54.5*32*40.69n
meas tran col_before find v(col_uv) at=$&t_read
let t_read = 4*40.69n + 55.5*32*40.69n
meas tran col_event find v(col_uv) at=$&t_read
let t_read = 4*40.69n + 56.5*32*40.69n
meas tran col_after find v(col_uv) at=$&t_read
.endc
.end
