* KOSBAL blocker bench
* ----------------------------------------------------------------------
* blocker.sp  Output balance under a 1.7 GHz blocker
* ----------------------------------------------------------------------

.include ../spice/kosbal.spice
.include io.spice

.param vdd=1.2
Vdd    vdd   0     {vdd}

* -40 dBm wanted tone at 1.0 GHz and -10 dBm blocker at 1.7 GHz
Vsrc   src   blk   dc 0 sin(0 6.325m 1e9)
Vblk   blk   0     dc 0 sin(0 0.2 1.7e9)

* The slowest bias time constant is the closed servo loop, 140 ns at
* ss_hot and ff_hot (1.15 MHz crossover). The blocker is held for five
* times 150 ns before the first window, and the second window follows
* one time constant later, so a drift that is still running shows up
* as a difference between the two.
.control
save i(vprobp) i(vprobn)
tran 10p 910n 740n
wrdata blocker.txt i(vprobp) i(vprobn)
.endc

.end
