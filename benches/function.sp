* KOSBAL function bench
* ----------------------------------------------------------------------
* function.sp  Whole circuit from power-up, 1 GHz tone
* ----------------------------------------------------------------------

.include ../spice/kosbal.spice
.include io.spice

.param vdd=1.2
.param vemf=6.325m
.param ton=3u

* supply ramp, then a -40 dBm tone with a 2 ns envelope
Vdd    vdd   0     pwl(0 0 1u {vdd})
Bsrc   src   0     v = vemf * sin(2 * pi * 1e9 * (time - ton)) * min(1, max(0, (time - ton) / 2n))

.control
save i(vprobp) i(vprobn) v(vdd)
tran 20p 3.04u 2.99u
wrdata function.txt i(vprobp) i(vprobn)
.endc

.end
