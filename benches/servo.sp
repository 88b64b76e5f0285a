* KOSBAL servo loop bench
* ----------------------------------------------------------------------
* servo.sp  csd servo loop gain by Tian's method
* ----------------------------------------------------------------------

.include io_leaves.spice

.param vdd=1.2
Vdd    vdd   0     {vdd}
Vsrc   src   0     dc 0

* probe between the OTA output (vb4s) and the core's M4 bias input (vb4)
Vtian  vb4   vb4s  dc 0 ac 0
Itian  0     vb4   dc 0 ac 0

.control
op
let csd_err_mv = (v(csd) - v(vdd) / 2) * 1e3
print csd_err_mv

* saturation margins of the OTA devices at the settled point, in mV. The
* PSP model gives vds and vdss of a PMOS as source-drain magnitudes, so one
* expression serves both types.
let mt0_margin_mv = (@n.xservo.xmt0.nsg13_lv_pmos[vds] - @n.xservo.xmt0.nsg13_lv_pmos[vdss]) * 1e3
let mt1_margin_mv = (@n.xservo.xmt1.nsg13_lv_pmos[vds] - @n.xservo.xmt1.nsg13_lv_pmos[vdss]) * 1e3
let ma_margin_mv  = (@n.xservo.xma.nsg13_lv_pmos[vds]  - @n.xservo.xma.nsg13_lv_pmos[vdss])  * 1e3
let mb_margin_mv  = (@n.xservo.xmb.nsg13_lv_pmos[vds]  - @n.xservo.xmb.nsg13_lv_pmos[vdss])  * 1e3
let mc_margin_mv  = (@n.xservo.xmc.nsg13_lv_nmos[vds]  - @n.xservo.xmc.nsg13_lv_nmos[vdss])  * 1e3
let md_margin_mv  = (@n.xservo.xmd.nsg13_lv_nmos[vds]  - @n.xservo.xmd.nsg13_lv_nmos[vdss])  * 1e3
print mt0_margin_mv mt1_margin_mv ma_margin_mv mb_margin_mv mc_margin_mv md_margin_mv
let servo_margin_mv = mt0_margin_mv
foreach margin mt1_margin_mv ma_margin_mv mb_margin_mv mc_margin_mv md_margin_mv
  let servo_margin_mv = (servo_margin_mv + $margin - abs(servo_margin_mv - $margin)) / 2
end
print servo_margin_mv

* OTA nodes at the settled point
let tail_v = v(xservo.tail)
let vb4_v  = v(vb4s)
let vb4r_v = v(vb4r)
let csd_v  = v(csd)
print tail_v vb4_v vb4r_v csd_v

* voltage injection
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1e3 1e9
let tv = -v(vb4s) / v(vb4)

* current injection
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1e3 1e9
let iy = i(vtian)
let ti = iy / (1 - iy)

let loop   = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loopdb = db(loop)
let phase  = 180 / pi * cph(loop)
meas ac lg_db   find loopdb at=1e3
meas ac ugf     when loopdb=0 fall=1
meas ac ph_ugf  find phase at=ugf
let pm_deg  = 180 + ph_ugf
let ugf_mhz = ugf / 1e6
print pm_deg ugf_mhz
.endc

.end
