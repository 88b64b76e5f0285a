* KOSBAL core input bench
* ----------------------------------------------------------------------
* core.sp  Input admittance of the drawn core, real bias cells
* ----------------------------------------------------------------------

.include ../spice/kosbal.spice
.include io.spice

* the bias cells and the supply filter as plain netlists, so that only
* the core is extracted
.include ../build/replica_bias.spice
.include ../build/servo_ota.spice
.include ../build/supply_filter.spice

.param vdd=1.2
Vdd    vdd   0     {vdd}
Vsrc   src   0     dc 0 ac 1

.control
* 100 MHz grid that holds 1.0 and 2.5 GHz
ac lin 22 0.4e9 2.5e9

* admittance at rfin, pad estimate included
let yin = -i(vsrc) / v(rfin)
let cin = imag(yin) / (2 * pi * frequency) * 1e12
let gin = real(yin) * 1e3
meas ac cin_pf    find cin at=2.5e9
meas ac gin_1g_ms find gin at=1e9
.endc

.end
