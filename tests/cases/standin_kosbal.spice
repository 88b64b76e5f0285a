* ----------------------------------------------------------------------
* standin_kosbal.spice  Polynomial stand-in for the record tests
* ----------------------------------------------------------------------

* Each output current is a polynomial of v(rfin), with the input held at
* 50 ohm. The difference i_p - i_n is 0.036 v - 1.34 v^3 - 0.05 v^2, and
* outp carries 0.02 v against 0.016 v at outn (+1.94 dB of imbalance).
* Products are written out because ngspice takes x^3 as |x|^3.

.subckt kosbal rfin outp outn iref vdd vss
Rin  rfin vss  50
Bp   vss  outp i = 0.020*v(rfin) - 0.84*v(rfin)*v(rfin)*v(rfin)
Bn   outn vss  i = 0.016*v(rfin) - 0.50*v(rfin)*v(rfin)*v(rfin) - 0.05*v(rfin)*v(rfin)
.ends kosbal
