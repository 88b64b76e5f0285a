* KOSBAL model bench, small signal
* ----------------------------------------------------------------------
* model_ac.sp  Transfer, input and output admittance for the model
* ----------------------------------------------------------------------

.include io.spice

.param vdd=1.2
Vdd    vdd   0     {vdd}
Vsrc   src   0     dc 0 ac 1

* test currents into each output, off while the source drives
Itestp 0     outp  dc 0 ac 0
Itestn 0     outn  dc 0 ac 0

.control
save i(vprobp) i(vprobn) v(rfin) i(vsrc) v(outp) v(outn) v(iref) i(vdd)

* operating point, supply current and reference node
op
let idd_ma  = -i(vdd) * 1e3
let viref_v = v(iref)
print idd_ma viref_v

* transfer and input admittance, 20 points a decade holding 1 GHz
ac dec 20 1e7 1e10
wrdata model_ac.txt i(vprobp) i(vprobn) v(rfin) i(vsrc)
let gain   = db(abs(i(vprobp) - i(vprobn)) * 100)
meas ac gain_1g_db find gain at=1e9

* output admittance, one output driven at a time
alter @vsrc[acmag] = 0
alter @itestp[acmag] = 1
ac lin 3 0.99e9 1e9 1.01e9
wrdata model_zout_p.txt v(outp) v(outn)
alter @itestp[acmag] = 0
alter @itestn[acmag] = 1
ac lin 3 0.99e9 1e9 1.01e9
wrdata model_zout_n.txt v(outp) v(outn)
.endc

.end
