* KOSBAL model bench, two tones
* ----------------------------------------------------------------------
* model_twotone.sp  Second- and third-order terms for the model
* ----------------------------------------------------------------------

.include io.spice

.param vdd=1.2
Vdd    vdd   0     {vdd}

* equal tones at 1.0 and 1.1 GHz, -30 dBm each
Vsrc1  src   mid1  dc 0 sin(0 20m 1.0e9)
Vsrc2  mid1  0     dc 0 sin(0 20m 1.1e9)

* Windows at 340 ns and 500 ns, as in the two-tone bench, because the
* replica tracking and the servo follow the tones with time constants of
* up to about 250 ns.
.control
save i(vprobp) i(vprobn) v(rfin)
tran 15p 520n 330n 15p
wrdata twotone_30.txt i(vprobp) i(vprobn)
wrdata rfin_30.txt v(rfin)

* -25 dBm each
alter @vsrc1[sin] = [ 0 35.57m 1.0e9 ]
alter @vsrc2[sin] = [ 0 35.57m 1.1e9 ]
tran 15p 520n 330n 15p
wrdata twotone_25.txt i(vprobp) i(vprobn)
wrdata rfin_25.txt v(rfin)

* upper pair at 2.4 and 2.5 GHz, -30 dBm each, for the rise of IM3
alter @vsrc1[sin] = [ 0 20m 2.4e9 ]
alter @vsrc2[sin] = [ 0 20m 2.5e9 ]
tran 10p 520n 330n 10p
wrdata twotone_upper.txt i(vprobp) i(vprobn)
wrdata rfin_upper.txt v(rfin)
.endc

.end
