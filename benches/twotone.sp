* KOSBAL two-tone bench
* ----------------------------------------------------------------------
* twotone.sp  Third- and second-order products at two levels
* ----------------------------------------------------------------------

.include ../spice/kosbal.spice
.include io.spice

.param vdd=1.2
Vdd    vdd   0     {vdd}

* equal tones at 1.0 and 1.1 GHz, -30 dBm each
Vsrc1  src   mid1  dc 0 sin(0 20m 1.0e9)
Vsrc2  mid1  0     dc 0 sin(0 20m 1.1e9)

* The tones shift the CG source bias, which the replica tracking and the
* servo follow with time constants of up to about 250 ns, so the two
* 20 ns windows start at 340 ns and 500 ns and the measurement compares
* them. The 15 ps step reads the 2.1 GHz product within 0.03 dB of a
* 5 ps run at a third of the CPU time.
.control
save i(vprobp) i(vprobn) v(xdut.vb4)
tran 15p 520n 330n 15p
wrdata twotone_30.txt i(vprobp) i(vprobn)

* -25 dBm each
alter @vsrc1[sin] = [ 0 35.57m 1.0e9 ]
alter @vsrc2[sin] = [ 0 35.57m 1.1e9 ]
tran 15p 520n 330n 15p
wrdata twotone_25.txt i(vprobp) i(vprobn)

* servo output move between the windows
meas tran vb4_first_v  avg v(xdut.vb4) from=340n to=360n
meas tran vb4_second_v avg v(xdut.vb4) from=500n to=520n
let servo_move_mv = (vb4_second_v - vb4_first_v) * 1e3
print servo_move_mv
.endc

.end
