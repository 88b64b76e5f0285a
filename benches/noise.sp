* KOSBAL noise bench
* ----------------------------------------------------------------------
* noise.sp  Differential output noise, input referred
* ----------------------------------------------------------------------

.include ../spice/kosbal.spice
.include io.spice

.param vdd=1.2
Vdd    vdd   0     {vdd}
Vsrc   src   0     dc 0 ac 1

* The last noise argument keeps each device's contributions. The channel
* noise of the CG devices is their idid and ididedge generators.
.control
noise v(outp, outn) vsrc dec 20 1e8 5e9 1
setplot noise1
wrdata noise.txt inoise_spectrum
let m1_idid  = onoise_n.xdut.xcore.xm1.nsg13_lv_nmos_idid
let m1_edge  = onoise_n.xdut.xcore.xm1.nsg13_lv_nmos_ididedge
let m2_idid  = onoise_n.xdut.xcore.xm2.nsg13_lv_pmos_idid
let m2_edge  = onoise_n.xdut.xcore.xm2.nsg13_lv_pmos_ididedge
wrdata cg_noise_diff.txt inoise_spectrum onoise_spectrum m1_idid m1_edge m2_idid m2_edge

* outp alone
noise v(outp) vsrc dec 20 1e8 5e9 1
setplot noise3
let m1_idid  = onoise_n.xdut.xcore.xm1.nsg13_lv_nmos_idid
let m1_edge  = onoise_n.xdut.xcore.xm1.nsg13_lv_nmos_ididedge
let m2_idid  = onoise_n.xdut.xcore.xm2.nsg13_lv_pmos_idid
let m2_edge  = onoise_n.xdut.xcore.xm2.nsg13_lv_pmos_ididedge
wrdata cg_noise_p.txt inoise_spectrum onoise_spectrum m1_idid m1_edge m2_idid m2_edge
.endc

.end
