* KOSBAL ac bench
* ----------------------------------------------------------------------
* ac.sp  Gain, band, match and input capacitance
* ----------------------------------------------------------------------

.include ../spice/kosbal.spice
.include io.spice

.param vdd=1.2
Vdd    vdd   0     {vdd}
Vsrc   src   0     dc 0 ac 1

.control
* band and match on a 10 MHz grid that holds 0.4, 1.0 and 2.5 GHz
ac lin 211 0.4e9 2.5e9
wrdata ac_band.txt i(vprobp) i(vprobn) v(srcb) i(vsrc)

* differential current gain, i_p and i_n out of the IP
let ip     = i(vprobp)
let in     = i(vprobn)
let gain   = db(abs(ip - in) * 100)
meas ac gain_1g_db  find gain at=1e9
let dev    = abs(gain - gain_1g_db)
meas ac band_dev_db max dev from=0.4e9 to=2.5e9

* output balance
let unbal  = db(abs(ip) / abs(in))
meas ac unbal_1g   find unbal at=1e9
let imbalance_1g_db = abs(unbal_1g)
print imbalance_1g_db
let unbalabs = abs(unbal)
meas ac imbalance_band_db max unbalabs from=0.4e9 to=2.5e9
meas ac imbalance_0g4_db  find unbalabs at=0.4e9
meas ac imbalance_2g5_db  find unbalabs at=2.5e9

* phase error of outn against the antiphase of outp
let phase_err = abs(180 / pi * ph(-ip / in))
meas ac phase_err_1g_deg   find phase_err at=1e9
meas ac phase_err_band_deg max phase_err from=0.4e9 to=2.5e9

* input match at the board side of the DC block
let zin    = v(srcb) / (-i(vsrc))
let s11    = db((zin - 50) / (zin + 50))
meas ac s11_max_db max s11 from=0.4e9 to=2.5e9

* rfin capacitance, pad estimate included
let yin    = -i(vsrc) / v(rfin)
let cin    = imag(yin) / (2 * pi * frequency) * 1e12
meas ac cin_pf find cin at=2.5e9
let gin    = real(yin) * 1e3
meas ac gin_1g_ms find gin at=1e9

* 1 dB band edges on a wide sweep
ac dec 40 1e6 1e10
wrdata ac_wide.txt i(vprobp) i(vprobn) v(srcb) i(vsrc)
let drop   = db(abs(i(vprobp) - i(vprobn)) * 100) - ac1.gain_1g_db + 1
meas ac f_low      when drop=0 rise=1
meas ac f_high     when drop=0 fall=last
let f_low_ghz  = f_low / 1e9
let f_high_ghz = f_high / 1e9
print f_low_ghz f_high_ghz
.endc

.end
