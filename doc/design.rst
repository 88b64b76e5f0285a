.. ----------------------------------------------------------------------
.. design.rst  Design note of the KOSBAL balun-LNA
.. ----------------------------------------------------------------------

==================
KOSBAL Design Note
==================

1. Design
=========

KOSBAL is a noise-cancelling balun-LNA after the thesis *An
interference-robust wideband low-noise amplifier with balanced outputs*
(chapters 3, 4 and 9), built with sg13_lv devices for 1.14 to 1.26 V. A
complementary common-gate pair (M1, M2) matches the 50 ohm source and drives
``outp``. A complementary common-source pair (M3, M4), AC-coupled from the
same input, drives ``outn`` in antiphase and cancels the noise and
distortion of the CG pair in the differential output. Both pairs run in
class AB.

The CG sources are split. M1's source is ``rfin`` with RS1 to vss, and M2's
source ``s2`` is coupled to ``rfin`` by C0 with RS2 to vdd, so each gate is
referenced to its own rail. The drains reach ``outp`` through C1 and C2.
The CS gates take the input through C3 and C4 and their DC through R3 and
R4. A single-stage OTA holds the tied CS drains ``csd`` at mid-supply by
moving M4's gate bias through R4.

The gate biases come from ``replica_bias``, which mirrors the 20 uA
reference into 1/30 copies of M1 and M2 with 30 times their source
resistors, a 1/3 copy of M3 and a copy of M4 that seeds the servo. The
replica sources of M1 and M2 are tied to the core sources through RT1 and
RT2 (about 6.8 kohm). The replica source then follows the core source DC by
about 0.8, and vg1 and vg2 move with the self-bias that a blocker sets up
across RS1 and RS2 (section 4).

The cells and their ports are listed in the next table, in netlist order.

============  ======  ====================================================
Cell          View    Ports
============  ======  ====================================================
kosbal        SPICE   rfin outp outn iref vdd vss
lna_core      xschem  rfin outp outn vg1 vg2 vb3 vb4 csd s1r s2r vdd vss
replica_bias  xschem  iref vg1 vg2 vb3 vb4r ibn s1r s2r vdd vss
servo_ota     xschem  csd vb4r ibn vb4 vdd vss
============  ======  ====================================================

Each device's size reason is written beside it in its schematic. The
schematics carry kit ``cparasitic`` estimates for the wire loads and for
C0's bottom plate on ``s2``.

2. Operating point
==================

The operating point at tt, 1.2 V, 27 C, is given in the next table
(ngspice ``op`` of the xschem netlists with the bench of section 6).

=========  ==========  =========  ===========================================
Device     Current     gm         Note
=========  ==========  =========  ===========================================
M1         0.46 mA     8.60 mS    gmb 0.81 mS, source at 0.41 V
M2         0.44 mA     7.26 mS    source at 0.79 V
M3         1.16 mA     7.78 mS    VGS 0.73 V, Vth 0.44 V
M4         1.17 mA     9.65 mS    VSG 0.62 V, Vth 0.41 V
replica    0.60 mA                M3 copy 0.40 mA, M4 copy 0.14 mA
servo      0.035 mA               tail 20 uA, dividers
=========  ==========  =========  ===========================================

The supply current is 2.72 mA, and the power bench reads 3.27 mW at tt.

3. Characterisation and sizing
==============================

The CG devices were characterised at their split-source bias before sizing
(*KOSBAL CG Device Characterisation*, sections 3 and 5). That sweep covers
L of 0.13, 0.16 and 0.2 um, 0.35 to 0.5 mA and a source-resistor drop of
0.3 or 0.4 V at tt, ss_cold and ff_hot, and records VGS, gm/ID, the
inversion coefficient, the gate margins at ss_cold and the capacitance that
each CG branch brings to ``rfin``.

The choices made from it are the following.

- L = 0.13 um for M1 and M2, because the two CG branches then add about
  0.2 pF to ``rfin`` against 0.36 pF at 0.2 um (0.5 mA, ss_cold).
- About 0.45 mA per CG device with RS = RD of about 900 ohm, so a drop of
  0.41 V. The characterisation recommends 0.5 mA and a 0.3 V drop (600 ohm)
  for gate margin. Resistors near 600 ohm give a noise figure of 5.9 to
  6.2 dB at 105 C (design review, finding 11), so the larger resistors were
  kept and the margin was checked in the whole circuit instead.
- 180 um (60 fingers of 3 um) for both CG devices, which sets Re(Yin) at
  1 GHz to 20.2 mS at tt.

The gate margins of the whole circuit at ss_cold, 1.14 V, are taken from
the startup bench and from a scratch blocker run to 1.5 us. vg1 sits at
0.966 V (174 mV below vdd) and vg2 at 0.148 V. Under the blocker vg1 rises
to 1.026 V (114 mV below vdd) and vg2 falls to 0.096 V. Both stay clear of
the 80 mV budget, but the replica feeds MP1 and MN1 leave saturation there
(design review, finding 18).

The CS pair was sized against the simulated CG output current. Its current
sets the small-signal balance at 1 GHz, and the N/P width ratio sets its
second-order product (section 5).

4. Blocker tracking
===================

Under the -10 dBm blocker at 1.7 GHz, each CG device's rectified current
flows through its own source resistor. ``rfin`` rises by 55 to 72 mV and
``s2`` falls by 37 to 51 mV, and the CG path compresses while the CS path
holds. The input voltage rises as the CG conductance falls, so the CS output
grows a little at the same time.

The runs of the core with RS1 and RS2 in place are summarised in the next
table. The moves are the change of each output current at 1 GHz under the
blocker against its small-signal value. The runs were scratch decks of 400
ns with windows at 300 and 390 ns, except for the final design, whose
moves were computed from the blocker waveforms of the sign-off run of
section 6 and a 1 GHz ac run at the same corner.

======================================  =======  =======  =======  =========
Variant                                 Corner   i_p      i_n      Imbalance
======================================  =======  =======  =======  =========
First cut                               tt       -0.87    +0.47    1.53
First cut                               ss_cold  -1.16    +0.71    1.63
First cut                               ff_hot   -0.67    +0.31    1.46
CG 240 um                               tt       -0.88    +0.53    1.05
CG 400 um                               tt       -0.85    +0.59    0.37
Tracking 0.5, 1/10 replica              tt       -0.67    +0.36    1.26
Tracking 0.75, 1/10 replica             tt       -0.47    +0.24    0.99
Tracking 0.9, 1/10 replica              tt       -0.27    +0.12    0.72
Final, tracking 0.8, 1/30 replica       tt       -0.44    +0.16    0.54
Final                                   ss_cold  -0.72    +0.31    0.68
Final                                   ff_hot   -0.32    +0.07    0.41
======================================  =======  =======  =======  =========

Moves and imbalance are in dB. A wider CG only shifts the small-signal
balance, and its blocker move stays near -1.4 dB, while the capacitance at
``rfin`` climbs to 0.96 pF at 400 um. CS width and CS gate DC taken from
the low-passed ``s2`` moved the imbalance by less than 0.35 dB (see the
failure notes). Tracking the CG sources in the replicas acts on the cause,
and its cost is the noise of RT1 and RT2 (0.05 dB at 0.5, 0.37 dB at 0.9
with 1/10 replicas). At 0.8 with 1/30 replicas RT1 and RT2 add about 0.02 dB
at ss_hot. A tracking of 0.9 with 1/30 replicas brought the path moves to
0.37 dB at tt but raised the noise figure at ss_hot to 5.45 dB, so 0.8 was
kept.

The budget asks the two paths to move within 0.5 dB of each other. The
final design meets it only at ff_hot (0.39 dB), and tt (0.60 dB) and
ss_cold (1.03 dB) are above it. The row itself is met with margin at every corner,
because the small-signal balance was set a little towards ``outp`` at the
cold corners, the side that the blocker pulls away from.

The tracking is a positive DC feedback. ``rfin`` rises with M1's current
and vg1 follows ``rfin``. With the loop broken at the CG gates its gain is
0.54 to 0.62 at the five corners, with a single operating point over a full
gate sweep. An offset between a core device and its replica therefore moves
the gate about twice as far as without tracking. The 30-seed balance run
(section 6) includes this.

5. Second-order cancellation
============================

The N/P width ratio of the CS pair sets its own second-order product at the
tied drains. The twotone bench prints the f1 + f2 product of ``outn`` alone
with 1.0 and 1.1 GHz tones at -25 and -20 dBm. A sweep of M4's width at a
fixed CS current at tt gave the IIP2 of the CS output in the next table
(scratch runs of the twotone deck).

=============  ======  ======  ======  ======  ======  ======  ======
M4 width (um)  36      42      51      60      72      90      120
=============  ======  ======  ======  ======  ======  ======  ======
IIP2 (dBm)     +11.9   +13.2   +15.1   +16.8   +18.3   +17.9   +14.8
=============  ======  ======  ======  ======  ======  ======  ======

M4 is 72 um. Near the optimum the CS output's product is set by the
second-order content of the ``rfin`` voltage itself (-39 dBc at -25 dBm per
tone), which the CG input conductance makes. The project holds the CS
output's IIP2 at +16 dBm or more at every corner, the figure of a pair with
no cancellation at this current, as its own row ``iip2_cs``.

6. Results
==========

The figures below come from ``signoff run signoff/kosbal.toml``, run by
``.ci/run`` on a clean clone on 2026-12-23, on the xschem netlists with
their wire-load estimates (schematic view). The netlists and testbenches
have not changed since that run. No layout is drawn yet, so no figure is
extracted. The next table lists every figure at every corner. The VDS1 row
is the smallest instantaneous drain-source voltage of M1 in the blocker's
second window.

========================  =======  =======  =======  =======  =======  ========
Figure                    tt       ss_cold  ss_hot   ff_cold  ff_hot   Limit
========================  =======  =======  =======  =======  =======  ========
Gain at 1 GHz (dB)        4.04     4.11     3.30     4.65     3.93
Band deviation (dB)       0.34     0.36     0.38     0.30     0.31     1.0 max
S11 worst (dB)            -11.4    -11.2    -10.6    -11.4    -11.6    -9 max
rfin capacitance (pF)     0.705    0.728    0.701    0.721    0.686
Imbalance at 1 GHz (dB)   0.06     0.35     0.20     0.02     0.02
Noise figure (dB)         4.55     3.81     5.36     3.84     5.34     5.5 max
Blocker imbalance (dB)    0.54     0.68     0.32     0.68     0.41     1.0 max
Window delta (dB)         0.000    0.000    0.000    0.000    0.000    0.05 max
VDS1 under blocker (V)    0.145    0.125    0.087    0.216    0.183
IIP3 (dBm)                +7.0     +5.8     +5.8     +8.5     +7.8     -5 min
CS output IIP2 (dBm)      +18.4    +17.2    +19.8    +16.5    +19.8    +16 min
Servo phase margin (deg)  78.0     72.6     81.6     75.2     86.2     60 min
Servo crossover (MHz)     1.99     1.90     1.43     2.77     1.80
Servo loop gain (dB)      26.1     30.0     24.2     27.2     20.0
Function gain (dB)        4.03     4.10     3.28     4.64     3.91     3.0 min
Start-up csd error (mV)   11.1     3.6      8.4      14.1     22.8     50 max
Power (mW)                3.27                                         8.5 max
========================  =======  =======  =======  =======  =======  ========

The 30-seed mismatch run at tt gives an imbalance at 1 GHz of 0.003 to
0.373 dB, with a standard deviation of 0.095 dB (limit 1 dB for every
sample). The stretch targets read 4.55 dB of noise figure (4 dB target,
missed) and +7.0 dBm of IIP3 (+4 dBm target, met) at tt. The 1 dB band of
the gain reaches below 0.12 GHz and above 3.9 GHz at every corner.

7. Budgets moved
================

Some budgets of the plan were not held. They are listed in the next table
with the reason.

=========================  ============  ==================  ================================
Item                       Budget        Design              Reason
=========================  ============  ==================  ================================
Source-resistor drop       0.3 to 0.4 V  0.41 V              900 ohm for noise figure at 105 C
Capacitance at rfin        0.65 pF       0.69 to 0.73 pF     M4's wider gate through C4, S11 still -10.6 dB or better
Blocker path moves         0.5 dB        0.39 to 1.03 dB     see section 4
Servo loop gain            25 to 30 dB   20.0 to 30.0 dB     ff_hot is lowest, csd error still 23 mV
Noise figure at 105 C      5.3 dB        5.36 dB (ss_hot)    the first cut read 5.37 dB, M3 and M4 make most of it
CS copy scale k            at most 3     M4 copy 1/8.6       the servo sets M4, so its copy only seeds vb4
CG copy scale              at most 1/10  1/30                larger replica resistors let RT stay large for noise
=========================  ============  ==================  ================================

8. Bench run time
=================

The CPU time of each bench at tt, one ngspice thread, is given in the next
table. The sign-off run repeats each bench at five corners (balance at 30
samples of tt) and runs them in parallel.

=========  ===========  =======  ==========
Bench      CPU at tt    Runs     CPU in all
=========  ===========  =======  ==========
ac         1.7 s        5        9 s
noise      1.9 s        5        10 s
servo      1.8 s        5        9 s
power      1.6 s        1        2 s
startup    2.0 s        5        10 s
function   37 s         5        187 s
blocker    71 s         5        354 s
twotone    8.6 s        5        43 s
balance    0.3 s        30       9 s
=========  ===========  =======  ==========

The figures were taken with ``/usr/bin/time`` around ``signoff sim`` of
each bench at tt, one after another, and the totals are the tt figure times
the number of runs. The whole sign-off run took 118 s on 8 cores, with 760 s
of CPU time including the tool's own work.

9. Not run yet
==============

No layout is drawn, so there is no DRC, LVS or extracted figure. The
crossing runs of the verification plan, the Verilog-A model with its bench
and long records, and the planted faults are not built. Each stands in the
pending list of the sign-off configuration.
