* KOSBAL supply rejection bench
* ----------------------------------------------------------------------
* supply.sp  Supply ripple to the differential output
* ----------------------------------------------------------------------

* supply pin model, bond wire and pad
.param lpin=1n
.param rpin=0.5

.include ../spice/kosbal.spice
.include io.spice

* The ripple source sits in series with the supply, outside the pin
* model. Node vdd is the IP's supply pin.
.param vdd=1.2
Vdd    vbat  0     {vdd}
Vrip   vbat  vrip  dc 0 ac 0
Rpin   vrip  vpad  {rpin}
Lpin   vpad  vdd   {lpin}
Vsrc   src   0     dc 0 ac 0

.control
* DC drop across the supply filter
op
let vddf_drop_mv = (v(vdd) - v(xdut.vddf)) * 1e3
print vddf_drop_mv

* ripple, then the wanted signal, per volt of EMF
alter vrip acmag=1
ac lin 211 0.4e9 2.5e9
let ripple = abs(i(vprobp) - i(vprobn))

alter vrip acmag=0
alter vsrc acmag=1
ac lin 211 0.4e9 2.5e9
let psr = db(ac1.ripple / abs(i(vprobp) - i(vprobn)))
meas ac psr_0g4_db find psr at=0.4e9
meas ac psr_1g_db  find psr at=1e9
meas ac psr_2g5_db find psr at=2.5e9

* ideal ripple on the pin, pin model shorted
alter rpin 1u
alter lpin 0
alter vsrc acmag=0
alter vrip acmag=1
ac lin 211 0.4e9 2.5e9
let ripple = abs(i(vprobp) - i(vprobn))

alter vrip acmag=0
alter vsrc acmag=1
ac lin 211 0.4e9 2.5e9
let psr = db(ac3.ripple / abs(i(vprobp) - i(vprobn)))
meas ac psr_ideal_0g4_db find psr at=0.4e9
meas ac psr_ideal_1g_db  find psr at=1e9
meas ac psr_ideal_2g5_db find psr at=2.5e9
.endc

.end
