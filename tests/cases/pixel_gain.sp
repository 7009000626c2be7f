* Bench pixel column step against amp, ideal 2 uA sink at tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $ROOT/bench/pixel.spice
.param tclk=40.69n tconv={32*tclk}
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

vdd vdd 0 1.2
vrst rst 0 pulse(0 1 {19*tclk+1n} 1n 1n {2*tclk-1n} {tconv})
vtx tx 0 pulse(0 1 {tconv+12*tclk+1n} 1n 1n {7*tclk-2n} {tconv})
vamp amp 0 pwl(0 0 {2*tconv+1n} 0 {2*tconv+2n} 300u {3*tconv+1n} 300u {3*tconv+2n} 700u
+ {4*tconv+1n} 700u {4*tconv+2n} 4m {5*tconv+1n} 4m {5*tconv+2n} 20m)
xpixel col vdd 0 rst tx amp pixel
isink col 0 2u

.control
save col
tran 1n 7.6u
let t_read = 1*32*40.69n + 11.5*40.69n
meas tran before_1 find v(col) at=$&t_read
let t_read = 1*32*40.69n + 18.5*40.69n
meas tran after_1 find v(col) at=$&t_read
let t_read = 2*32*40.69n + 11.5*40.69n
meas tran before_2 find v(col) at=$&t_read
let t_read = 2*32*40.69n + 18.5*40.69n
meas tran after_2 find v(col) at=$&t_read
let t_read = 3*32*40.69n + 11.5*40.69n
meas tran before_3 find v(col) at=$&t_read
let t_read = 3*32*40.69n + 18.5*40.69n
meas tran after_3 find v(col) at=$&t_read
let t_read = 4*32*40.69n + 11.5*40.69n
meas tran before_4 find v(col) at=$&t_read
let t_read = 4*32*40.69n + 18.5*40.69n
meas tran after_4 find v(col) at=$&t_read
let t_read = 5*32*40.69n + 11.5*40.69n
meas tran before_5 find v(col) at=$&t_read
let t_read = 5*32*40.69n + 18.5*40.69n
meas tran after_5 find v(col) at=$&t_read
.endc
.end
