.. ----------------------------------------------------------------------
.. failures.rst  Design failures met, with cause and fix
.. ----------------------------------------------------------------------

===============
KOSBAL Failures
===============

1. Failures and fixes
=====================

Each note gives the failure as it was seen, its cause and the fix taken.
Figures are from the schematic. Runs named "scratch" were single ngspice
decks outside the sign-off flow, and their folders were not kept.

1.1 Output imbalance under the blocker
--------------------------------------

The first cut read 1.51 dB of imbalance at tt and 1.88 dB at ff_cold under
the -10 dBm blocker, against the specification's 1 dB (``signoff run``,
first whole run). The CG path lost 0.87 dB while the CS output rose by
0.47 dB (scratch run at tt, 400 ns). Each CG device's rectified blocker current flows through its own
source resistor, which lifts rfin by about 36 mV and pulls s2 down by about
32 mV, so VGS1 and VSG2 shrink and the CG path compresses. The CS gates take
their DC through R3 and R4 and do not see this.

Three attempts did not meet the limit (scratch runs at tt, 400 ns).

1. CS width changed by -50 % and +50 % at the same current. The imbalance
   did not improve.
2. M3's gate DC taken partly from the low-passed s2 level (fraction 0.5 and
   0.67), with the replica fed the same way. The imbalance fell to 1.23 dB
   and 1.19 dB.
3. Wider CG devices (240 to 400 um). The blocker move stayed at about
   -1.4 dB, only the small-signal offset changed, and rfin capacitance rose
   to 0.96 pF (S11 -9.65 dB at 400 um).

The fix ties each replica source to its core source through an rppd
resistor (RT1 from rfin, RT2 from s2), so that the replica source follows
the core source by about 0.8 and vg1 and vg2 move with the self-bias. The
replicas became 1/30 copies so that RT can stay large for noise, and the
CG current was set a little above the 1/30 share so that the small-signal
balance starts on the side the blocker pulls away from. The imbalance is
now 0.32 to 0.68 dB over the corners, and RT1 and RT2 add about 0.02 dB
of noise figure at ss_hot.

1.2 C0 outside the capacitor model's range
------------------------------------------

C0 was one cap_cmim plate of 103 um. The kit's model is valid for plates
of 7 to 75 um. C0 is now four 52 um plates (16.2 pF), the same plate as C1,
C2 and C5.

1.3 No second-order cancellation in the CS pair
-----------------------------------------------

With M4 at 51 um the f1 + f2 product at the CS output gave an IIP2 of
+15.1 dBm at tt (twotone bench, -25 and -20 dBm per tone), which is what an
uncancelled pair at this current gives. M4 had been sized for gm only. A
sweep of M4's width at the same current (scratch runs at tt) gave +11.9,
+13.2, +15.1, +16.8, +18.3, +17.9 and +14.8 dBm at 36, 42, 51, 60, 72, 90
and 120 um. M4 is now 72 um. The product of the CS output is then limited
by the second-order content of the rfin voltage itself, which the CG input
sets.

1.4 Servo output out of range at ff_hot
---------------------------------------

After M4 was widened, the startup row read 99 mV at ff_hot against 50 mV.
M4 then needs its gate at 0.73 V, while the OTA tail sat at 0.80 V with the
inputs at vdd/4. MB entered triode and the loop lost its gain. The OTA now
senses 2/3 of csd against a vdd/3 reference, which lifts the tail by about
0.1 V. The error at ff_hot is 23 mV.

1.5 Servo phase margin after the input shift
--------------------------------------------

The higher sense ratio raised the sense node's resistance to 120 kohm and
the loop gain by 2.5 dB, and the pole of that node with MA's gate and CF
fell to about 4 MHz. The phase margin dropped to 52.5 degrees at ss_cold.
The divider resistors were halved (rhigh 30 um) and the input pair halved
(12 um). The margin is now 72.6 degrees or more.

1.6 Blocker bench windows too early
-----------------------------------

The blocker bench first compared windows at 750 ns and 900 ns, chosen from
the servo's small-signal crossover. Under the blocker the M4 gate settles
with a time constant of 130 to 180 ns at the cold and hot corners and a
slow component near 330 ns at tt (10 ns window averages of scratch runs to
1.5 us), and vb4 still moved 8 mV between the two windows at ss_cold. The
windows are now at 1.70 us and 2.05 us. The tt figure moved from 0.539 dB
to 0.536 dB, with no change between the windows.
