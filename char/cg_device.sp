KOSBAL CG device operating point
* ------------------------------------------------------------
* cg_device.sp  CG devices at their split-source bias
* ------------------------------------------------------------

.include corner.inc
.include points.inc

.param wfing = 2u
.param wn    = 10u
.param wp    = 20u
.param lg    = 0.13u
.param ibias = 0.45m
.param drop  = 0.3

vdd   vdd  0    {vsup}

* NMOS at the rfin bias
XMN   dn   gn   sn   0    sg13_lv_nmos w={wn} l={lg} ng={floor(wn/wfing + 0.5)}
VDN   vdd  dn   {drop}
VGN   gn   0    {drop + 0.5}
IN    sn   0    {ibias}

* PMOS at the s2 bias
XMP   dp   gp   sp   vdd  sg13_lv_pmos w={wp} l={lg} ng={floor(wp/wfing + 0.5)}
VDP   dp   0    {drop}
VGP   gp   0    {vsup - drop - 0.55}
IP    vdd  sp   {ibias}

.control
* The loop state is created before the first analysis, so it lives in the
* const plot and stays visible after each op opens a new plot.
let slope      = 1.3
let thermal    = 8.617333e-5*(tcel + 273.15)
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
let vgs        = 0
let vth        = 0
let gm         = 0
let gmb        = 0
let gds        = 0
let ids        = 0
let gmid       = 0
let ic         = 0
let vg         = 0
let margin     = 0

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

  * gate search, source held at the drop
  * The gate is stepped from control because a high-gain feedback source on
  * the gate made the operating point fail to converge.
  let vgn_now = drop_now + 0.5
  let vgp_now = vsup - drop_now - 0.55
  let step    = 0
  let error_n = 1
  let error_p = 1
  while ((abs(error_n) > 10u) | (abs(error_p) > 10u)) & (step < 12)
    alter vgn dc = $&vgn_now
    alter vgp dc = $&vgp_now
    op
    let error_n = drop_now - v(sn)
    let error_p = vsup - drop_now - v(sp)
    let vgn_now = v(gn) + error_n/0.85
    let vgp_now = v(gp) + error_p/0.85
    let step = step + 1
  end
  if (abs(error_n) > 10u) | (abs(error_p) > 10u)
    echo FAIL device $&point gate search did not settle
  end

  * NMOS row
  let vgs    = @n.xmn.nsg13_lv_nmos[vgs]
  let vth    = @n.xmn.nsg13_lv_nmos[vth]
  let gm     = @n.xmn.nsg13_lv_nmos[gm]
  let gmb    = @n.xmn.nsg13_lv_nmos[gmb]
  let gds    = @n.xmn.nsg13_lv_nmos[gds]
  let ids    = abs(@n.xmn.nsg13_lv_nmos[ids])
  let gmid   = gm/ids
  let ic     = ((2/(slope*thermal*gmid) - 1)*(2/(slope*thermal*gmid) - 1) - 1)/4
  let vg     = v(gn)
  let margin = vsup - v(gn)
  echo DEVICE nmos $&point $&wn_now $&vgs $&vth $&gm $&gmb $&gds $&ids $&gmid $&ic $&vg $&margin

  * PMOS row, magnitudes as the model reports them
  let vgs    = @n.xmp.nsg13_lv_pmos[vgs]
  let vth    = @n.xmp.nsg13_lv_pmos[vth]
  let gm     = @n.xmp.nsg13_lv_pmos[gm]
  let gmb    = @n.xmp.nsg13_lv_pmos[gmb]
  let gds    = @n.xmp.nsg13_lv_pmos[gds]
  let ids    = abs(@n.xmp.nsg13_lv_pmos[ids])
  let gmid   = gm/ids
  let ic     = ((2/(slope*thermal*gmid) - 1)*(2/(slope*thermal*gmid) - 1) - 1)/4
  let vg     = v(gp)
  let margin = v(gp)
  echo DEVICE pmos $&point $&wp_now $&vgs $&vth $&gm $&gmb $&gds $&ids $&gmid $&ic $&vg $&margin

  let point = point + 1
end
.endc

.end
