* KOSBAL balance record
* ----------------------------------------------------------------------
* balance.sp  Small-signal output currents at two frequencies
* ----------------------------------------------------------------------

* A template: python3 -m measure record balance writes the deck, with
* the kosbal cell from the run's netlist and f1 and f2 from a header of
* its own.

.include ../io.spice

.param vdd=1.2
Vdd    vdd   0     {vdd}
Vsrc   src   0     dc 0 ac 1

.csparam f1={f1}
.csparam f2={f2}

.control
set num_threads=1
* ngspice 45 gives a single point for ac lin 2, so three are taken
* and the middle one is unused.
ac lin 3 $&f1 $&f2
wrdata tones_ac.txt i(vprobp) i(vprobn)
.endc

.end
