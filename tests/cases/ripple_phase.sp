* Ripple source amplitude and phase into a 1 kohm load
.param t_ripple0=200n
.include $ROOT/bench/ripple.spice

vclean clean 0 1.2
vsel0 sel0 0 pwl(0 0 3u 0 3.001u 1)
vsel1 sel1 0 pwl(0 0 5u 0 5.001u 1)
ven en 0 pwl(0 0 1u 0 1.002u 1)
xripple clean dut sel0 sel1 en ripple_supply
rload dut 0 1k

.control
tran 0.2n 6.5u
meas tran off_pp pp v(dut) from=0.1u to=0.9u
meas tran phase0_pp pp v(dut) from=1.5u to=2.5u
meas tran phase0_rise when v(dut)=1.2 rise=1 from=2.0u
meas tran phase90_rise when v(dut)=1.2 rise=1 from=3.5u
meas tran phase270_rise when v(dut)=1.2 rise=1 from=5.5u
.endc
.end
