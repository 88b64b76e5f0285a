* KOSBAL two-tone bench
* ----------------------------------------------------------------------
* twotone.sp  Third- and second-order products at two levels
* ----------------------------------------------------------------------

.include ../spice/kosbal.spice
.include io.spice

.param vdd=1.2
Vdd    vdd   0     {vdd}

* equal tones at 1.0 and 1.1 GHz, -25 dBm each
Vsrc1  src   mid1  dc 0 sin(0 35.57m 1.0e9)
Vsrc2  mid1  0     dc 0 sin(0 35.57m 1.1e9)

* The DC block and the CS gate networks settle in 40 ns. The two
* 10 ns windows after that are whole periods of the tone spacing.
.control
save i(vprobp) i(vprobn)
tran 5p 60n 39n
wrdata twotone_25.txt i(vprobp) i(vprobn)

* -20 dBm each
alter @vsrc1[sin] = [ 0 63.25m 1.0e9 ]
alter @vsrc2[sin] = [ 0 63.25m 1.1e9 ]
tran 5p 60n 39n
wrdata twotone_20.txt i(vprobp) i(vprobn)
.endc

.end
