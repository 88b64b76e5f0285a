* KOSBAL start-up bench
* ----------------------------------------------------------------------
* startup.sp  csd settling after a 1 us supply ramp
* ----------------------------------------------------------------------

.include ../spice/kosbal.spice
.include io.spice

.param vdd=1.2
Vdd    vdd   0     pwl(0 0 1u {vdd})
Vsrc   src   0     dc 0

.control
save v(vdd) v(xdut.csd) v(xdut.vg1) v(xdut.vg2) v(xdut.vb3) v(xdut.vb4)
tran 10n 21u
let csd_err = abs(v(xdut.csd) - v(vdd) / 2) * 1e3
meas tran vcs_err_mv find csd_err at=21u
meas tran csd_err_2us_mv find csd_err at=2u
meas tran vg1_v find v(xdut.vg1) at=21u
meas tran vg2_v find v(xdut.vg2) at=21u
meas tran vb3_v find v(xdut.vb3) at=21u
meas tran vb4_v find v(xdut.vb4) at=21u
.endc

.end
