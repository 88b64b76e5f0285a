* ----------------------------------------------------------------------
* io.spice  Bench source, loads and reference current
* ----------------------------------------------------------------------

* 50 ohm source through the board DC block, pad estimate at rfin
Rsrc   src   srcb  50    noisy=0
Cblock srcb  rfin  100p
Cpad   rfin  0     100f

* Mixer loads to a mid-supply virtual ground. It is set from the vdd
* parameter, not the vdd node, so that supply ripple stays off the loads.
Vmid   mid   0     {vdd / 2}
Rloadp outp  lp    25    noisy=0
Vprobp lp    mid   0
Cloadp outp  0     250f
Rloadn outn  ln    25    noisy=0
Vprobn ln    mid   0
Cloadn outn  0     250f

* reference current into iref
Iref   vdd   iref  20u
Rref   vdd   iref  1meg

xdut   rfin outp outn iref vdd 0  kosbal
