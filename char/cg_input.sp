KOSBAL CG input admittance
* ------------------------------------------------------------
* cg_input.sp  CG input admittance at rfin and s2
* ------------------------------------------------------------

.include corner.inc
.include points.inc

.param wfing = 2u
.param wres  = 2u
.param wn    = 10u
.param wp    = 20u
.param lg    = 0.13u
.param ibias = 0.45m
.param drop  = 0.3

* rppd length for drop/ibias at the typical sheet resistance of 260 ohm
.param rsrc  = {drop/ibias}
.param lres  = {(rsrc - 2*35e-6/wres)*(wres + 6n)/260}

* Every AC probe couples through 1 F so that it leaves the bias untouched.
* The drains sit on ideal sources, so RD1 and RD2 are not part of the result.

vdd   vdd   0     {vsup}

* NMOS with RS1 on rfin
XMN   dn    gn    rfin  0     sg13_lv_nmos w={wn} l={lg} ng={floor(wn/wfing + 0.5)}
XRS1  rfin  0     0     rppd  w={wres} l={lres} b=0
VDN   vdd   dn    {drop}
VGN   gn    0     {drop + 0.5}
VIN1  ac1   0     dc 0 ac 1
CIN1  ac1   rfin  1

* RS1 replica, also the resistor-only probe
XRR1  refn  0     0     rppd  w={wres} l={lres} b=0
IRR1  0     refn  {ibias}
VINR1 acr1  0     dc 0 ac 1
CINR1 acr1  refn  1

* PMOS with RS2 on s2
XMP   dp    gp    s2    vdd   sg13_lv_pmos w={wp} l={lg} ng={floor(wp/wfing + 0.5)}
XRS2  vdd   s2    0     rppd  w={wres} l={lres} b=0
VDP   dp    0     {drop}
VGP   gp    0     {vsup - drop - 0.55}
VIN2  ac2   0     dc 0 ac 1
CIN2  ac2   s2    1

* RS2 replica, also the resistor-only probe
XRR2  vdd   refp  0     rppd  w={wres} l={lres} b=0
IRR2  refp  0     {ibias}
VINR2 acr2  0     dc 0 ac 1
CINR2 acr2  refp  1

.control
* The loop state is created before the first analysis, so it lives in the
* const plot and stays visible after each op opens a new plot.
let point      = 0
let length_now = 0
let bias_now   = 0
let drop_now   = 0
let wn_now     = 0
let wp_now     = 0
let vgn_now    = 0
let vgp_now    = 0
let error_n    = 0
let error_p    = 0
let step       = 0
let omega      = 0
let yn         = 0
let yp         = 0
let yrn        = 0
let yrp        = 0
let gn_re      = 0
let cn         = 0
let crn        = 0
let gp_re      = 0
let cp         = 0
let crp        = 0

while point < length(lg_list)
  let length_now = lg_list[point]
  let bias_now   = ib_list[point]
  let drop_now   = drop_list[point]
  let wn_now     = wn_list[point]
  let wp_now     = wp_list[point]
  alterparam lg    = $&length_now
  alterparam ibias = $&bias_now
  alterparam drop  = $&drop_now
  alterparam wn    = $&wn_now
  alterparam wp    = $&wp_now
  reset

  * gate search, source held at the replica drop
  * The gate is stepped from control because a high-gain feedback source on
  * the gate made the operating point fail to converge. The gate source also
  * grounds the gate for the AC run.
  let vgn_now = drop_now + 0.5
  let vgp_now = vsup - drop_now - 0.55
  let step    = 0
  let error_n = 1
  let error_p = 1
  while ((abs(error_n) > 10u) | (abs(error_p) > 10u)) & (step < 12)
    alter vgn dc = $&vgn_now
    alter vgp dc = $&vgp_now
    op
    let error_n = v(refn) - v(rfin)
    let error_p = v(refp) - v(s2)
    let vgn_now = v(gn) + error_n/0.8
    let vgp_now = v(gp) + error_p/0.8
    let step = step + 1
  end
  if (abs(error_n) > 10u) | (abs(error_p) > 10u)
    echo FAIL input $&point gate search did not settle
  end

  ac lin 1 2.5g 2.5g
  let omega = 2*pi*real(frequency)
  let yn    = -i(vin1)/v(rfin)
  let yrn   = -i(vinr1)/v(refn)
  let yp    = -i(vin2)/v(s2)
  let yrp   = -i(vinr2)/v(refp)
  let gn_re = real(yn)
  let cn    = imag(yn)/omega
  let crn   = imag(yrn)/omega
  let gp_re = real(yp)
  let cp    = imag(yp)/omega
  let crp   = imag(yrp)/omega
  echo INPUT $&point $&gn_re $&cn $&crn $&gp_re $&cp $&crp

  let point = point + 1
end
.endc

.end
