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

1.7 Noise figure over the limit at a hot crossing
-------------------------------------------------

At ss, 1.14 V, 105 C with bcs passives (crossing ss_lv_hot_bcs) the first
circuit read 5.53 dB against the specification's 5.5 dB, and the locked
ss_hot read 5.36 dB, which left 0.14 dB for extraction and gate resistance.
The CS pair made 80 % of the added noise there (M4 54 %, M3 26 %, from the
per-device contributions of .noise), the drain resistors 10 % and the
source resistors 6 %. The bcs resistors are 10 % lower, which costs CG
current in the source resistor shunt and adds resistor noise.

Three attempts were recorded, each with the noise bench at this crossing
and the blocker bench at ff, 1.26 V, -40 C with wcs passives (section 4 of
the design note has the whole trade).

1. One first-order change at a time: RS or RD 11 % larger, C1 and C2 or C3
   and C4 doubled, CG or CS current 10 % higher, 1/60 CG replicas. The
   noise figure read 5.48 to 5.53 dB.
2. The 1/60 replicas, C1 to C4 doubled and the CS current 8 % lower
   together: 5.43 dB.
3. A CS output attenuator (0.6 pF from csd to vss) with the CS current 25 %
   higher, C1 and C2 at 8 pF and the 1/60 replicas: 5.23 dB.

The third attempt acts on the cause. With the outputs balanced, the CS
noise referred to the input goes as the fraction of the CS current that
reaches outn, because the CS gm that balance asks for rises as that
fraction falls while the CS noise current only rises as the square root of
gm. The capacitive divider of C5 and the new shunt plate sets that fraction
to about 0.8 without adding noise, and the CS current was raised to restore
the balance. The final design, with RD 20 % lower for headroom (note 1.9),
reads 5.29 dB at the crossing and 5.12 dB at ss_hot on the schematic.

1.8 Blocker imbalance over the limit at a cold crossing
-------------------------------------------------------

At ff, 1.26 V, -40 C with wcs passives (ff_hv_cold_wcs) the first circuit
read 1.10 dB against the specification's 1.0 dB. M1's drain-source voltage
fell to 0.087 V at the blocker's peaks, below its VDSAT, but a scratch run
with RD1 and RD2 10 % lower raised M1's margin by 38 mV and moved the
imbalance only from 1.15 to 1.09 dB (700 ns windows). The imbalance comes
from two parts that add at this corner: the small-signal balance, which
leans 0.22 dB towards outn at fast, wcs corners, and the path moves under
the blocker (CG path -0.55 dB, CS path +0.38 dB).

The small-signal balance spreads by about 0.85 dB over the thirteen
corners, because the source resistors' share of the input conductance
follows the passive corner and the CS gm follows the process more than the
CG gm does. The CS current relative to the CG current was set so that the
fast, wcs corners sit near balance, and the other corners lean towards
outp, the side that the blocker pulls away from. The final design reads
0.90 dB at this crossing and at most 0.54 dB elsewhere (schematic).

1.9 CG drain headroom under the blocker
---------------------------------------

The budget asks that each CG device keep its VDS above its VDSAT at the
blocker's peaks at every corner and crossing. The blocker bench now prints
that margin from the device's own vdss. The first circuit missed it at
every hot corner with wcs passives, worst -98 mV for M1 at tt, 1.14 V,
105 C, wcs (scratch 700 ns run), because the drops of RS1 and RD1 are
largest there and the rectified blocker current adds about 0.15 V to them.

Three attempts were recorded.

1. RD1 and RD2 10 % lower. M1's margin at ff_hv_cold_wcs rose by 38 mV,
   and the noise figure at the hot bcs crossing rose by 0.04 dB.
2. RD1 and RD2 20 % lower. M1's margin at tt_lv_hot_wcs rose by 58 mV to
   -46 mV, and the noise figure rose by 0.09 dB.
3. RD1 and RD2 30 % lower, or the replica source resistors 15 % lower (less
   CG current). The first still left -12 mV at tt_lv_hot_wcs and cost
   0.14 dB of noise figure; the second left -67 mV and moved the blocker
   imbalance at ff_hv_cold_wcs to 1.23 dB.

The margin and the hot noise figure pull against each other at the same
corners (hot, 1.14 V), and the margin barely moves the blocker imbalance
(note 1.8). RD 20 % lower was kept. A later 8 % raise of the replica feeds
took most of the gain back (-80 mV), so it was dropped, and RS1, RS2 and
their replica drop were lowered 10 % instead. The worst margin of the final
design was -60 mV for M1 at tt_lv_hot_wcs (extracted core, make crossings),
and -68 mV once the supply filter's drop was added. The budget stays open
in the pending list with that figure.

1.10 CS-output IIP2 under 16 dBm at a cold crossing
---------------------------------------------------

Read at levels where the slopes hold (-30 and -25 dBm, settled), the
CS-output IIP2 of the first circuit was +15.65 dBm at ss, 1.14 V, -40 C with
bcs passives against the project's +16 dBm, and the final design reads
+15.84 dBm there on the extracted core. Three attempts were recorded.

1. M4 from 20 to 28 fingers at the same CS current: +15.68, +15.86,
   +15.80, +15.56 and +15.18 dBm at that crossing, so the N/P ratio cannot
   reach it.
2. A flatter CS output divider (C5 2.4 pF, Csh 0.36 pF): 1 dB lower at
   every corner, because the steeper divider attenuates the 2.1 GHz
   product more than the 1 GHz fundamental.
3. The CS current 5 % higher: no change (+15.78 dBm).

At the optimum the product is set by the second-order content of the rfin
voltage, which the CG input makes. M4 stays at 24 fingers, the locked
corners read +16.39 dBm or more, and the crossing is listed as pending with
its best figure.

1.11 Local decoupling resonating in the band
--------------------------------------------

A 16 pF MIM decap from vdd to vss was drawn in lna_core to protect the
outputs from supply ripple. With the supply fed through any series
inductance it forms a series resonance with that inductance inside the
band. Scratch ac runs at tt gave the supply-to-output gain against the
signal in the next table.

==================================  =======  =======  =======  =======
Supply pin and decap                0.4 GHz  0.7 GHz  1.0 GHz  2.5 GHz
==================================  =======  =======  =======  =======
1 nH, 0.5 ohm, no decap             -6.6     -6.5     -6.5     -5.9
1 nH, 0.5 ohm, 16 pF                -5.7     -3.4     +1.9     -16.2
0.3 nH, 0.5 ohm, no decap           -6.6     -6.6     -6.6     -6.3
0.3 nH, 0.5 ohm, 16 pF              -6.3     -5.8     -4.8     +4.6
0.3 nH, 0.5 ohm, 16 pF with 3 ohm   -6.4     -5.9     -5.1     -4.1
==================================  =======  =======  =======  =======

Figures are in dB. The 16 pF decap lacked both damping and size. Its only
series resistance was the pin's 0.5 ohm, against sqrt(L/C) of 7.9 ohm for
1 nH and 16 pF, so its series resonance at 1.26 GHz had a Q of about 16
inside the band. The 3 ohm variant was damped, but 16 pF is too small to
shunt the supply below the resonance, so it never did better than no
decap. The decap was taken out, and CG2 now decouples vg2 to vss, so M2's
gate no longer follows the supply, which gains about 1 dB. The supply is
now filtered by ``supply_filter`` (note 1.23): 5 ohm of rppd between the
pin and the leaves, and 121 pF of MOS decap behind 2 ohm, which puts the
resonance at 0.46 GHz with a Q of about 0.4.

1.12 Replica feed out of saturation under the blocker
-----------------------------------------------------

At ss_cold the blocker lifts vg1 to about 0.1 V below vdd, and MP1 (the
M1R feed, 5.7 um at L = 1 um from the shared PMOS mirror) lost saturation
(-48 mV of margin). MP1 now has its own 40 um mirror (MN3B and MP0B) and
runs near weak inversion, which gave +12 mV at ss_cold. With the replica
feeds later raised 8 % the margin is -23 mV at ss_cold and -32 mV at
ss_hot, and MN1 reads -34 mV at ss_hot. Widening the whole NMOS mirror four
times moved the CG current by 6 to 8 % and was not kept. Dropping the feed
raise, setting the NMOS mirror ratios by 1 um fingers and lowering the
replica drop 10 % left MP1 at -6 mV at ss_cold and MN1 at -15 mV at ss_hot
on the extracted core, and every crossing positive. The budget stays open
in the pending list with these figures.

1.13 Input capacitance of the first drawing
-------------------------------------------

The first drawing of lna_core gave 0.96 pF at rfin at 2.5 GHz on the
extracted core, against 0.69 to 0.73 pF on the schematic with its wire-load
estimates, and the whole amplifier on the extracted core read an S11 of
-8.3 dB at ss_hot and -8.9 dB at tt against the specification's -9 dB.
Taking the extracted capacitors out one group at a time showed about 90 fF
from the edges of the top plates on rfin, 120 fF from C0's bottom plates on
s2 (tied to rfin through 16 pF), 170 fF on g3 and g4 (of which 55 fF were
the C3 and C4 bottom plates and most of the rest the CS gate tracks, which
ran the whole length of the interdigitated rows) and 40 fF between M1's and
M2's drain and source strips.

The redraw moved the CS units to the middle of their rows, still in common
centroid with the CG units around them, fed the CG gates on the drain side
and the CS gates on the source side, used 30 um plates for C0 and C4,
shortened the strip contacts and put TopMetal2 over the rfin plates and a
single spine over C3, C4 and C0. The extracted rfin capacitance is now
0.73 pF and S11 is -10.8 dB or better at every locked corner. About 23 fF
of the cut comes from TopMetal2 covering the top-plate edges, which Magic's
model otherwise counts as fringing to the substrate through the gaps in
the Metal5 below them.

1.14 rfin route resistance of the drawing
-----------------------------------------

Worked out from the drawn geometry (a sheet-resistance grid of every metal
on the rfin net with the via cuts of Magic's extraction tech, current
spread over M1's source strips or over the plates), the first redraw
measured 4.80 ohm summed over the paths from the pin to M1's sources, C0,
C3 and C4, against the review's 0.5 ohm. The pin had a single TopVia2 cut
and the TopMetal2 spine was 3 um wide. A 4.7 um pin foot with 22 TopVia2
cuts, a 26 um spine and a 4 um rfin bus brought it to 0.83 ohm summed,
0.60 ohm of it on the path to M1's sources, with the rfin capacitance
unchanged at 0.73 pF. M1's strips and their vias hold 0.19 ohm, and each
further micrometre of bus costs about 2 fF at rfin, so the rest was not
pursued and the item stays in the pending list with its figure.

1.15 Model IIP3 from a memoryless cubic
---------------------------------------

The first fit averaged the cubic coefficient of the two IM3 sidebands, and
the model read about +9 dBm of IIP3 at tt against +7.21 dBm on the
extracted core (scratch fit of the tt model bench files). The transistors'
sidebands differ by about 4 dB (+11.1 dBm at 2f1 - f2, +7.2 dBm at
2f2 - f1), because the f2 - f1 product moves the CG source bias and the
servo, which a memoryless cubic cannot follow. The fit now takes the larger
of the two estimates, so the model's IIP3 is that of the worse sideband and
lies -0.25 to +0.57 dB from the transistors' at the five locked corners
(sign-off run of the clean clone at commit b898bde).

1.16 Model IIP2 of each output
------------------------------

With the second-order terms taken as signed magnitudes of the differential
and common-mode products, the model's IIP2 of the CS output read +24.2 dBm
at tt against +17.8 dBm on the transistors (model bench, scratch run at
tt). The f1 + f2 products of ``outp`` and ``outn`` lie about 60 degrees
apart, so no pair of real differential and common-mode coefficients gives
both outputs' products and their difference. The bench now compares the
differential IIP2, which the passive mixer sees (+20.46 against +19.93 dBm
at tt), and the model's per-output IIP2 is not claimed.

1.17 Fault check timed out with a clean run on one core
-------------------------------------------------------

Run alone (``signoff run signoff/kosbal.toml --only faults``), the fault
check first reran every row of the clean copy on one core to have the
passing items, which took longer than signoff's 60 minutes, and both
circuit faults were reported as errors. In a whole run the spec check
provides those items, and the fault check took 8.7 minutes (sign-off run
of the clean clone at commit b898bde).

1.18 Model records on the numerical floor
-----------------------------------------

The first ``make records-model`` stopped on its IIP3 record: above 1.6 GHz
the model's IM3 slopes read 2.77 to 2.88 and its windows differed by
0.13 dB, although a memoryless cubic gives exactly 3. At the transistor
runs' 12 to 15 ps step the model's products at -30 dBm, about 75 dB below
the tones, lay on the transient's numerical floor. The model runs of the
IIP3 and IIP2 records take a 3 ps step, and a 1.5 ps step moves the
2.4 GHz figure by 0.001 dB (design review, finding 38).

1.19 Model compression at the band edge
---------------------------------------

With the zero of the cubic terms, which brought the model's IIP3 across the
band within 0.5 dB of the transistors', the model's compression at 2.5 GHz
went wrong: +1.31 dBm at tt against -1.88 dBm, and at ss_cold the gain
drops by no more than 0.88 dB up to +12 dBm and then rises (``make
records``, model part at 16:42 UTC). The zero turns the cubic's action on
the tone away from antiphase (53 degrees at 2.5 GHz with f3 at 1.90 GHz).
No fix was taken in this session. The records list the point as not
measured, and compression near the band edge is taken from the
transistors (pending row ``model_form``).

1.20 Onset windows over the blocker's step
-------------------------------------------

The first run of the onset figure read its worst window right at the
blocker's step at the ss corners, 1.09 dB at ss_cold and 1.13 dB at
ss_hot (schematic), against the specification's 1 dB. The blocker had been
switched on in zero time at the start of that window, and then with a
10 ns edge inside it. A window that holds the step is not a measurement:
in the ss_hot run the neighbouring 100 MHz bins (0.8 to 1.2 GHz) of both
outputs carried 34 to 53 uA against the 48 uA wanted current, and from the
next window on under 4 uA. The blocker now rises with a 10 ns
raised-cosine edge from 40 to 50 ns, and the onset windows start at
50 ns, where the edge ends.

1.21 Balance at the blocker's onset
-----------------------------------

The first run of the onset figure read 0.918 dB at ff_cold, 120 ns after
the step, against 0.575 dB settled (schematic), and ``csd`` fell from
0.644 V to 0.347 V within 20 ns. Scratch decks with ``csd`` and both CS
gates held by DC paths at ff_cold showed that the CS pair's own
rectification is not the cause, since M4 rectifies 60 uA more than M3.
``rfin`` rises by up to 69 mV under the blocker as the CG devices rectify
into RS1 and the replica tracking follows, and the CS gates follow that
rise through C3 and C4. The CS pair amplifies it into ``csd`` with its
low-frequency gain of about 17, and g3 carries it for R3 times C3.

Four attempts were recorded (blocker bench at ff_cold and the cold
corners, schematic).

1. A faster servo, R4 halved or quartered: 1.15 and 1.22 dB at ff_cold.
   Once the servo restores ``csd``, M4 must carry M3's extra current and
   the CS gain rises further, so every speed-up made ff_cold worse.
2. C4 split between ``rfin`` and ``s2``, and C3 on ``s2`` (s2 falls where
   rfin rises): the ``csd`` step fell to 181 mV, but the CS current rose by
   10 % and the worst window read 0.96 to 1.17 dB.
3. 6 % more CS current to centre the balance between ss_cold and
   ff_cold: 0.75 and 0.86 dB there, but 1.13 dB at ff, 1.26 V, -40 C with
   wcs passives.
4. R3 from 29.9 kohm down to 10.1 kohm, so that g3 returns to vb3 in 20 ns
   rather than 60 ns: kept.

With the edge of note 1.20, R3 at 10.1 kohm and the new servo, the worst
window is 0.755 dB at ff_cold on the schematic and 0.915 dB at ff, 1.26 V,
-40 C with wcs passives, whose settled figure alone is 0.80 dB. That
crossing stays in the pending list against the 0.8 dB budget.

1.22 CS stage scaled for the stretch noise figure
-------------------------------------------------

The CS pair scaled by 1.33 (M3 24 um, M4 96 um, the replica with them) with
C5 at 2 pF and Csh at 0.94 pF read 3.77 dB of noise figure at tt on the
schematic, and the same stage with M4 at 84 um read 3.84 dB on the
extracted core, which meets the 4 dB stretch target. The CS output's IIP2
fell below the project's +16 dBm at the corners that matter. Three
attempts were recorded (twotone bench, schematic).

1. The review's point, M4 96 um: +15.08 dBm at ff_cold. M4 from 20 to 36
   fingers at the same current gave +15.00 to +15.58 dBm there, so no N/P
   ratio of the scaled pair reaches +16 dBm.
2. M4 at 84 um with R3 at 10.1 kohm: +16.23 dBm at tt, +15.50 dBm at
   ff_cold (+15.65 dBm extracted) and +14.74 dBm at ss, 1.14 V, -40 C with
   bcs passives.
3. A steeper divider, C5 three plates and Csh 1.35 pF: +15.49 dBm at
   ff_cold and +15.77 dBm at ss_cold.

With the supply filter in place attempt 2 read +15.09 dBm at ff_cold and
+15.13 dBm at ss_cold. The CS stage keeps its sizes, which read +16.29 and
+16.73 dBm there, and nf_stretch stays in the pending list.

1.23 Supply filter without damping of its decap
-----------------------------------------------

The first supply filter, 5 ohm of rppd and 121 pF of MOS decap with
nothing in series with the decap, gave the best supply rejection tried
(-20.9 dB at 1 GHz), but the CS output's IIP2 fell by 0.75 to 0.88 dB at
every locked corner, to +15.63 dBm at ff_cold (extracted). The decap's
capacitive impedance at 1 GHz (-j1.3 ohm) turns the phase of M4's drive,
and the cancellation of the f1 + f2 product is that sensitive to it.
Scratch runs with 1, 2 and 2.5 ohm in series with the decap gave +15.93,
+16.12 and +16.18 dBm. The filter now has 2 ohm of rppd in series with
the decap, at 0.03 dB of gain.

1.24 Servo OTA out of saturation
--------------------------------

The tail MT1 had -3 mV of VSD - VDSAT at ss, 1.14 V, 105 C with bcs
passives and MB 9 mV at ff_hot (servo bench, schematic). The tail node sits
at the reference plus the pair's VSG, so MT1 wants it low at the slow, low
supply corners and MB wants it high at ff_hot, where vb4 is 0.69 V. Five
attempts failed.

1. A wider tail alone (64 um at 1 um): MT1 rose to 50 mV, MB stayed at
   11 mV.
2. A wider pair at the vdd/3 reference: MB fell to -28 mV, because the
   lower VSG drops the tail node.
3. A 48 um pair at 0.5 um: 53 degrees of phase margin from the gate load
   on the sense node.
4. The pair's body on the tail: MB at -50 mV.
5. An rhigh RO: loop gain up to 36.8 dB and 66 degrees.

The OTA now senses 5/6 of ``csd`` against 5/12 of the supply, with a 128 um
tail and a 24 um pair at 0.5 um and an rppd RO of 17.6 kohm. Every device
keeps at least 55.7 mV at every locked corner and crossing, and the loop
gain is 25.0 to 31.1 dB (``make locked`` and ``make crossings``, extracted
core with the supply filter).

