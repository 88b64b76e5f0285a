KOSBAL CG device width search
* ------------------------------------------------------------
* cg_size.sp  CG device widths for the gm + gmb target
* ------------------------------------------------------------

.include corner.inc
.include points.inc

.param wfing = 2u
.param wn    = 10u
.param wp    = 20u
.param lg    = 0.13u
.param ibias = 0.45m
.param drop  = 0.3
.csparam wfing = {wfing}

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
let target      = 8.5m
let fingers_max = 256
let point       = 0
let length_now  = 0
let bias_now    = 0
let drop_now    = 0
let vgn_now     = 0
let vgp_now     = 0
let wn_now      = 0
let wp_now      = 0
let error_n     = 0
let error_p     = 0
let step        = 0
let n_lo        = 0
let n_hi        = 0
let n_mid       = 0
let n_gt        = 0
let n_gt_lo     = 0
let n_gt_hi     = 0
let p_lo        = 0
let p_hi        = 0
let p_mid       = 0
let p_gt        = 0
let p_gt_lo     = 0
let p_gt_hi     = 0

while point < length(lg_list)
  let length_now = lg_list[point]
  let bias_now   = ib_list[point]
  let drop_now   = drop_list[point]
  alterparam lg    = $&length_now
  alterparam ibias = $&bias_now
  alterparam drop  = $&drop_now
  let vgn_now = drop_now + 0.5
  let vgp_now = vsup - drop_now - 0.55

  * finger count bisection, both devices in step
  let n_lo    = 0
  let n_hi    = fingers_max
  let n_gt_lo = 0
  let n_gt_hi = 1
  let p_lo    = 0
  let p_hi    = fingers_max
  let p_gt_lo = 0
  let p_gt_hi = 1
  while (n_hi - n_lo > 1) | (p_hi - p_lo > 1)
    let n_mid  = floor((n_lo + n_hi)/2)
    let p_mid  = floor((p_lo + p_hi)/2)
    let wn_now = n_mid*wfing
    let wp_now = p_mid*wfing
    alterparam wn = $&wn_now
    alterparam wp = $&wp_now
    reset

    * gate search, source held at the drop
    * The gate is stepped from control because a high-gain feedback source on
    * the gate made the operating point fail to converge.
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
      echo FAIL size $&point gate search did not settle
    end

    let n_gt = @n.xmn.nsg13_lv_nmos[gm] + @n.xmn.nsg13_lv_nmos[gmb]
    let p_gt = @n.xmp.nsg13_lv_pmos[gm] + @n.xmp.nsg13_lv_pmos[gmb]
    if n_hi - n_lo > 1
      if n_gt < target
        let n_lo    = n_mid
        let n_gt_lo = n_gt
      else
        let n_hi    = n_mid
        let n_gt_hi = n_gt
      end
    end
    if p_hi - p_lo > 1
      if p_gt < target
        let p_lo    = p_mid
        let p_gt_lo = p_gt
      else
        let p_hi    = p_mid
        let p_gt_hi = p_gt
      end
    end
  end

  * nearer neighbour of the target
  let n_mid = n_hi
  let n_gt  = n_gt_hi
  if (n_lo > 0) & (target - n_gt_lo < n_gt_hi - target)
    let n_mid = n_lo
    let n_gt  = n_gt_lo
  end
  let p_mid = p_hi
  let p_gt  = p_gt_hi
  if (p_lo > 0) & (target - p_gt_lo < p_gt_hi - target)
    let p_mid = p_lo
    let p_gt  = p_gt_lo
  end
  let wn_now = n_mid*wfing
  let wp_now = p_mid*wfing
  echo SIZE $&point $&wn_now $&wp_now $&n_gt $&p_gt
  let point = point + 1
end
.endc

.end
