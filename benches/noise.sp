* KOSBAL noise bench
* ----------------------------------------------------------------------
* noise.sp  Differential output noise, input referred
* ----------------------------------------------------------------------

* A template: python3 -m measure sim repeats each *@units block for
* every unit of the device in the run's netlist, so that the drawn
* core's units are found by their nets.

.include ../spice/kosbal.spice
.include io.spice

.param vdd=1.2
Vdd    vdd   0     {vdd}
Vsrc   src   0     dc 0 ac 1

* The last noise argument keeps each device's contributions. The channel
* noise of a CG device is the idid and ididedge of all its units, added
* as powers.
.control
noise v(outp, outn) vsrc dec 20 1e8 5e9 1
setplot noise1
wrdata noise.txt inoise_spectrum
let m1_idid2 = 0
let m1_edge2 = 0
*@units M1
let m1_idid2 = m1_idid2 + onoise_n.xdut.xcore.{unit}.nsg13_lv_nmos_idid^2
let m1_edge2 = m1_edge2 + onoise_n.xdut.xcore.{unit}.nsg13_lv_nmos_ididedge^2
*@end
let m2_idid2 = 0
let m2_edge2 = 0
*@units M2
let m2_idid2 = m2_idid2 + onoise_n.xdut.xcore.{unit}.nsg13_lv_pmos_idid^2
let m2_edge2 = m2_edge2 + onoise_n.xdut.xcore.{unit}.nsg13_lv_pmos_ididedge^2
*@end
let m1_idid  = sqrt(m1_idid2)
let m1_edge  = sqrt(m1_edge2)
let m2_idid  = sqrt(m2_idid2)
let m2_edge  = sqrt(m2_edge2)
wrdata cg_noise_diff.txt inoise_spectrum onoise_spectrum m1_idid m1_edge m2_idid m2_edge

* outp alone
noise v(outp) vsrc dec 20 1e8 5e9 1
setplot noise3
let m1_idid2 = 0
let m1_edge2 = 0
*@units M1
let m1_idid2 = m1_idid2 + onoise_n.xdut.xcore.{unit}.nsg13_lv_nmos_idid^2
let m1_edge2 = m1_edge2 + onoise_n.xdut.xcore.{unit}.nsg13_lv_nmos_ididedge^2
*@end
let m2_idid2 = 0
let m2_edge2 = 0
*@units M2
let m2_idid2 = m2_idid2 + onoise_n.xdut.xcore.{unit}.nsg13_lv_pmos_idid^2
let m2_edge2 = m2_edge2 + onoise_n.xdut.xcore.{unit}.nsg13_lv_pmos_ididedge^2
*@end
let m1_idid  = sqrt(m1_idid2)
let m1_edge  = sqrt(m1_edge2)
let m2_idid  = sqrt(m2_idid2)
let m2_edge  = sqrt(m2_edge2)
wrdata cg_noise_p.txt inoise_spectrum onoise_spectrum m1_idid m1_edge m2_idid m2_edge
.endc

.end
