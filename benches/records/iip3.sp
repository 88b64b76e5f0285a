* KOSBAL IIP3 record
* ----------------------------------------------------------------------
* iip3.sp  Two equal tones at one level, one point
* ----------------------------------------------------------------------

* A template: python3 -m measure record iip3 writes one deck per tone
* pair and level, with the kosbal cell from the run's netlist and the
* point's parameters (f1, f2, amplitude, tstep, tstop, tsave) from a
* header of its own.

.include ../io.spice

.param vdd=1.2
Vdd    vdd   0     {vdd}

* equal tones
Vsrc1  src   mid1  dc 0 sin(0 {amplitude} {f1})
Vsrc2  mid1  0     dc 0 sin(0 {amplitude} {f2})

.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam tsave={tsave}

.control
set num_threads=1
save i(vprobp) i(vprobn)
tran $&tstep $&tstop $&tsave $&tstep
wrdata tones.txt i(vprobp) i(vprobn)
.endc

.end
