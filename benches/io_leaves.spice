* ----------------------------------------------------------------------
* io_leaves.spice  Bench interface around the leaves, loop opened
* ----------------------------------------------------------------------

* The servo loop is broken between servo_ota and lna_core, so this
* file places the leaves and the supply filter as the top level does,
* with the vb4 net split into vb4s (OTA side) and vb4 (core side).

Rsrc   src   srcb  50    noisy=0
Cblock srcb  rfin  100p
Cpad   rfin  0     100f

Vmid   mid   0     {vdd / 2}
Rloadp outp  lp    25    noisy=0
Vprobp lp    mid   0
Cloadp outp  0     250f
Rloadn outn  ln    25    noisy=0
Vprobn ln    mid   0
Cloadn outn  0     250f

Iref   vdd   iref  20u
Rref   vdd   iref  1meg

xfilt  vdd vddf 0                                       supply_filter
xcore  rfin outp outn vg1 vg2 vb3 vb4 csd s1r s2r vddf 0  lna_core
xbias  iref vg1 vg2 vb3 vb4r ibn s1r s2r vddf 0         replica_bias
xservo csd vb4r ibn vb4s vddf 0                          servo_ota
