* ----------------------------------------------------------------------
* kosbal.spice  KOSBAL balun-LNA top level
* ----------------------------------------------------------------------

.subckt kosbal rfin outp outn iref vdd vss
xcore  rfin outp outn vg1 vg2 vb3 vb4 csd s1r s2r vdd vss  lna_core
xbias  iref vg1 vg2 vb3 vb4r ibn s1r s2r vdd vss         replica_bias
xservo csd vb4r ibn vb4 vdd vss                          servo_ota
.ends kosbal
