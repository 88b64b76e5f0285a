* KOSBAL balance bench
* ----------------------------------------------------------------------
* balance.sp  Small-signal output balance at 1 GHz
* ----------------------------------------------------------------------

.include ../spice/kosbal.spice
.include io.spice

.param vdd=1.2
Vdd    vdd   0     {vdd}
Vsrc   src   0     dc 0 ac 1

.control
ac lin 1 1e9 1e9
let ratio = abs(i(vprobp)) / abs(i(vprobn))
let imbalance_db = abs(db(ratio))
print imbalance_db
.endc

.end
