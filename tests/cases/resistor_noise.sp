* resistor thermal noise against 4kTR
* ----------------------------------------------------------------------
* resistor_noise.sp  Kit rppd and a noiseless resistor in .noise
* ----------------------------------------------------------------------

.lib {models}/cornerRES.lib res_typ
.temp 27

* rppd of the CG source resistor size, driven by a test current
Ipoly  0     poly  dc 1u  ac 1
Xpoly  poly  0     0     rppd w=1u l=3.21u b=0

* plain resistor marked noiseless, as in the bench source and loads
Iquiet 0     quiet dc 1u  ac 1
Rquiet quiet 0     900   noisy=0

.control
op
let r_poly_ohm = v(poly) / 1u
print r_poly_ohm

noise v(poly) ipoly lin 1 1e9 1e9 1
setplot noise1
let vn_poly = onoise_spectrum
print vn_poly

noise v(quiet) iquiet lin 1 1e9 1e9 1
setplot noise2
let vn_quiet = onoise_spectrum
print vn_quiet
.endc

.end
