* KOSBAL IIP2 record
* ----------------------------------------------------------------------
* iip2.sp  Two tones at one level, with the small-signal balance
* ----------------------------------------------------------------------

* A template: python3 -m measure record iip2 writes one deck per level,
* with the kosbal cell from the run's netlist and the point's parameters
* (f1, f2, amplitude, tstep, tstop, tsave) from a header of its own.

.include ../io.spice

.param vdd=1.2
Vdd    vdd   0     {vdd}

* equal tones, the first also the ac source
Vsrc1  src   mid1  dc 0 ac 1 sin(0 {amplitude} {f1})
Vsrc2  mid1  0     dc 0 sin(0 {amplitude} {f2})

.csparam f1={f1}
.csparam f2={f2}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam tsave={tsave}

.control
set num_threads=1

* small-signal output currents at f1 and f2. ngspice 45 gives a single
* point for ac lin 2, so three are taken and the middle one is unused.
ac lin 3 $&f1 $&f2
wrdata tones_ac.txt i(vprobp) i(vprobn)

save i(vprobp) i(vprobn)
tran $&tstep $&tstop $&tsave $&tstep
wrdata tones.txt i(vprobp) i(vprobn)
.endc

.end
