* KOSBAL noise bench
* ----------------------------------------------------------------------
* noise.sp  Differential output noise, input referred
* ----------------------------------------------------------------------

.include ../spice/kosbal.spice
.include io.spice

.param vdd=1.2
Vdd    vdd   0     {vdd}
Vsrc   src   0     dc 0 ac 1

.control
noise v(outp, outn) vsrc dec 20 1e8 5e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc

.end
