* KOSBAL power bench
* ----------------------------------------------------------------------
* power.sp  Supply power after power-up
* ----------------------------------------------------------------------

.include ../spice/kosbal.spice
.include io.spice

.param vdd=1.2
Vdd    vdd   0     pwl(0 0 1u {vdd})
Vsrc   src   0     dc 0

.control
save i(vdd) v(vdd)
tran 10n 6u
let pdraw = -i(vdd) * v(vdd) * 1e3
meas tran p_mw avg pdraw from=5u to=6u
.endc

.end
