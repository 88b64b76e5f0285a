* KOSBAL compression record
* ----------------------------------------------------------------------
* p1db.sp  One tone at one level, one point
* ----------------------------------------------------------------------

* A template: python3 -m measure record p1db writes one deck per
* frequency and level, with the kosbal cell from the run's netlist and
* the point's parameters (frequency, amplitude, tstep, tstop, tsave)
* from a header of its own.

.include ../io.spice

.param vdd=1.2
Vdd    vdd   0     {vdd}

Vsrc   src   0     dc 0 sin(0 {amplitude} {frequency})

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
