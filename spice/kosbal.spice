* ----------------------------------------------------------------------
* kosbal.spice  KOSBAL balun-LNA top level
* ----------------------------------------------------------------------

* The leaves run from the filtered supply vddf. The pin vdd feeds only
* the supply filter.
.subckt kosbal rfin outp outn iref vdd vss
xfilt  vdd vddf vss                                       supply_filter
xcore  rfin outp outn vg1 vg2 vb3 vb4 csd s1r s2r vddf vss  lna_core
xbias  iref vg1 vg2 vb3 vb4r ibn s1r s2r vddf vss         replica_bias
xservo csd vb4r ibn vb4 vddf vss                          servo_ota
.ends kosbal
