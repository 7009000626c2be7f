* Bench bias source into a diode-like load and into an open pin at tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $ROOT/bench/bias_source.spice

vdd vdd 0 1.2
vload load 0 0.5
xloaded load vdd 0 bias_source
xopen open vdd 0 bias_source

.control
op
let load_current = i(vload)
let open_level = v(open)
print load_current open_level
.endc
.end
