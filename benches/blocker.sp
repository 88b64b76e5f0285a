* KOSBAL blocker bench
* ----------------------------------------------------------------------
* blocker.sp  Output balance under a 1.7 GHz blocker
* ----------------------------------------------------------------------

* A template: python3 -m measure sim repeats each *@units block for
* every unit of the device in the run's netlist, so that the drawn
* core's units are found by their nets.

.include ../spice/kosbal.spice
.include io.spice

.param vdd=1.2
Vdd    vdd   0     {vdd}

* -40 dBm wanted tone at 1.0 GHz and a blocker of blocker_dbm at 1.7 GHz,
* stepped on with a 10 ns raised-cosine edge from 40 to 50 ns. The blocker
* EMF is scaled from 0.2 V at -10 dBm, so that the default gives exactly
* 0.2 V.
.param blocker_dbm=-10
Vsrc   src   blk   dc 0 ac 1 sin(0 6.325m 1e9)
Bblk   blk   0     v = {0.2 * pow(10, (blocker_dbm + 10) / 20)}
+                  * sin(2 * pi * 1.7e9 * (time - 40n))
+                  * (u(time - 50n) + (1 - u(time - 50n)) * u(time - 40n)
+                     * (0.5 - 0.5 * cos(pi * (time - 40n) / 10n)))

* The onset windows start where the edge ends. A window that holds the
* edge is not a measurement: the blocker's changing envelope spreads it
* into the 1 GHz bin, and the neighbouring 100 MHz bins of both outputs
* then carry as much as the wanted current. A sine switched on in zero
* time rings the networks of both paths in the same way.

* The slowest bias node under the blocker is the M4 gate, which settles
* with a time constant of up to 330 ns. The first settled window starts
* 1.7 us after the edge and the second one 350 ns later, so a drift that
* is still running shows up as a difference between the two. The windows
* before them, from the end of the edge on, give the onset figure.
.control
* small-signal output currents at 1 GHz
ac lin 1 1e9 1e9
wrdata blocker_ac.txt i(vprobp) i(vprobn)

save i(vprobp) i(vprobn) v(rfin) v(xdut.xcore.d1) v(xdut.xcore.s2) v(xdut.xcore.d2)
save v(xdut.csd) v(xdut.vb4)
*@units M1
save @n.xdut.xcore.{unit}.nsg13_lv_nmos[vds] @n.xdut.xcore.{unit}.nsg13_lv_nmos[vdss]
*@end
*@units M2
save @n.xdut.xcore.{unit}.nsg13_lv_pmos[vds] @n.xdut.xcore.{unit}.nsg13_lv_pmos[vdss]
*@end
save @n.xdut.xbias.xmp1.nsg13_lv_pmos[vds] @n.xdut.xbias.xmp1.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmn1.nsg13_lv_nmos[vds] @n.xdut.xbias.xmn1.nsg13_lv_nmos[vdss]
tran 10p 2110n 30n
wrdata blocker.txt i(vprobp) i(vprobn)

* csd excursion from its level before the step
meas tran csd_before_v find v(xdut.csd) at=35n
meas tran csd_low_v    min  v(xdut.csd) from=40n to=1750n
meas tran csd_high_v   max  v(xdut.csd) from=40n to=1750n
let csd_step_mv = 1e3 * max(abs(csd_low_v - csd_before_v), abs(csd_high_v - csd_before_v))
print csd_step_mv

* CG drain headroom in the second window
let vds1 = v(xdut.xcore.d1) - v(rfin)
let vsd2 = v(xdut.xcore.s2) - v(xdut.xcore.d2)
meas tran vds1_min_v min vds1 from=2100n to=2110n
meas tran vsd2_min_v min vsd2 from=2100n to=2110n

* Saturation margins at the blocker peaks, of the worst unit for M1 and
* M2. The PSP model gives vds and vdss of a PMOS as source-drain
* magnitudes too. The running minimum starts at 10 V, above any margin.
let cg1 = 10
*@units M1
let margin = @n.xdut.xcore.{unit}.nsg13_lv_nmos[vds] - @n.xdut.xcore.{unit}.nsg13_lv_nmos[vdss]
let cg1    = (cg1 + margin - abs(cg1 - margin)) / 2
*@end
let cg2 = 10
*@units M2
let margin = @n.xdut.xcore.{unit}.nsg13_lv_pmos[vds] - @n.xdut.xcore.{unit}.nsg13_lv_pmos[vdss]
let cg2    = (cg2 + margin - abs(cg2 - margin)) / 2
*@end
let mp1 = @n.xdut.xbias.xmp1.nsg13_lv_pmos[vds] - @n.xdut.xbias.xmp1.nsg13_lv_pmos[vdss]
let mn1 = @n.xdut.xbias.xmn1.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmn1.nsg13_lv_nmos[vdss]
meas tran cg1_vds_margin_v min cg1 from=2100n to=2110n
meas tran cg2_vds_margin_v min cg2 from=2100n to=2110n
meas tran mp1_vds_margin_v min mp1 from=2100n to=2110n
meas tran mn1_vds_margin_v min mn1 from=2100n to=2110n
.endc

.end
