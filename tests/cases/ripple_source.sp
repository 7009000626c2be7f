* Ripple source into a light load: off, then phases 0 to 7 for 500 ns each, then off again
.include $ROOT/bench/ripple.spice
.param tclk=40.69n

vclean clean 0 1.2
ven en 0 pwl(0 0 0.5u 0 0.501u 1 4.5u 1 4.501u 0)
vsel0 sel0 0 pulse(0 1 1.0u 1n 1n {0.5u-1n} 1u)
vsel1 sel1 0 pulse(0 1 1.5u 1n 1n {1u-1n} 2u)
vsel2 sel2 0 pwl(0 0 2.5u 0 2.501u 1)
xripple clean dut en sel0 sel1 sel2 ripple_supply t_conv={32*tclk}
rload dut 0 100k

.control
tran 0.05n 5u
meas tran off_before_pp pp v(dut) from=0.1u to=0.49u
meas tran off_after_pp pp v(dut) from=4.52u to=4.99u
meas tran high max v(dut) from=0.6u to=0.95u
meas tran low min v(dut) from=0.6u to=0.95u
let mid = (high + low)/2
let low10 = low + 0.1*(high - low)
let high90 = low + 0.9*(high - low)
meas tran ripple_pp pp v(dut) from=0.6u to=0.95u
meas tran rise_first when v(dut)=$&mid rise=1 from=0.6u
meas tran rise_last when v(dut)=$&mid rise=11 from=0.6u
meas tran rise_time trig v(dut) val=$&low10 rise=1 from=0.6u targ v(dut) val=$&high90 rise=1 from=0.6u
meas tran fall_time trig v(dut) val=$&high90 fall=1 from=0.6u targ v(dut) val=$&low10 fall=1 from=0.6u
let k = 0
while k lt 8
  let t_from = 0.5u + k*0.5u + 50n
  meas tran phase_rise$&k when v(dut)=$&mid rise=1 from=$&t_from
  let k = k + 1
end
.endc
.end
