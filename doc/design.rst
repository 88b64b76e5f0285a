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
moving M4's gate bias through R4, and R4 with C4 is the loop's dominant
pole. R3 is 10.1 kohm, so that g3 returns to vb3 within about 20 ns when
a blocker lifts ``rfin`` (section 4).

The CS drains reach ``outn`` through C5, and a 0.6 pF plate (Csh) from
``csd`` to vss forms a capacitive divider with C5 into the load. The
divider delivers about 0.8 of the CS current to ``outn``, and the CS
current is set high enough to balance the outputs through it. With the
outputs balanced, the CS noise referred to the input goes as the fraction
that the divider delivers, because the CS gm that balance asks for rises as
that fraction falls while the CS noise current only rises as the square
root of gm (section 6).

The gate biases come from ``replica_bias``, which mirrors the 20 uA
reference into 1/60 copies of M1 and M2 with 60 times their source
resistors, a copy of M3 and a copy of M4 that seeds the servo. The replica
sources of M1 and M2 are tied to the core sources through RT1 and RT2, so
vg1 and vg2 follow the self-bias that a blocker sets up across RS1 and RS2
(section 4). M1's replica is fed from a mirror of its own, wide enough to
stay near saturation when vg1 rises under the blocker, and the NMOS mirror
ratios are set by finger count of 1 um fingers.

``lna_core``, ``replica_bias`` and ``servo_ota`` are fed from ``vddf``,
and the pin ``vdd`` feeds only ``supply_filter``: 5 ohm of rppd in series,
and 121 pF of NMOS decap from ``vddf`` to vss behind 2 ohm of rppd.
Without it, supply ripple reaches ``outn`` through M4's source and RD1,
while C4 holds M4's gate to ``rfin``. The decap puts its series resonance
with the pin inductance at about 0.46 GHz, and the two resistors overdamp
it (Q of 0.4 with 1 nH and 0.5 ohm), so that the ripple at the output
falls steadily with frequency over the band (section 9.4). The 2 ohm
makes the supply impedance at 1 GHz resistive rather than capacitive,
which keeps the CS output's second-order product cancelled (section 9.4).
The filter's DC drop of 16 to 18 mV comes off the supply of every leaf.

The cells and their ports are listed in the next table, in netlist order.

=============  =============  ====================================================
Cell           View           Ports
=============  =============  ====================================================
kosbal         SPICE          rfin outp outn iref vdd vss
lna_core       xschem, drawn  rfin outp outn vg1 vg2 vb3 vb4 csd s1r s2r vdd vss
replica_bias   xschem         iref vg1 vg2 vb3 vb4r ibn s1r s2r vdd vss
servo_ota      xschem         csd vb4r ibn vb4 vdd vss
supply_filter  xschem         vdd vddf vss
=============  =============  ====================================================

Each device's size reason is written beside it in its schematic.
``lna_core`` is drawn by ``layout/lna_core.tcl`` (section 8), its schematic
follows the drawn plates one instance per plate and carries no wire-load
estimate, and every bench of the sign-off simulates its extracted netlist.
``replica_bias``, ``servo_ota`` and ``supply_filter`` stay schematics, the
first two with the first circuit's wire-load estimates.

2. Operating point
==================

The operating point at tt, 1.2 V, 27 C, is given in the next table
(ngspice ``op`` of the schematic netlists with the bench of section 9).

=========  ==========  =========  ===========================================
Device     Current     gm         Note
=========  ==========  =========  ===========================================
M1         0.51 mA     9.34 mS    gmb 0.87 mS, source at 0.42 V, VDS 0.41 V
M2         0.45 mA     7.45 mS    source at 0.83 V, VSD 0.51 V
M3         1.61 mA     9.25 mS    VGS 0.78 V, Vth 0.44 V
M4         1.61 mA     11.56 mS   VSG 0.67 V, Vth 0.41 V
replica    0.81 mA                M3 copy 0.57 mA, M4 copy 0.19 mA
servo      0.039 mA               tail 24 uA, dividers
=========  ==========  =========  ===========================================

The supply current is 3.44 mA without the supply filter. The filter's drop
lowers it to 3.41 mA at tt, and the power bench then reads 4.09 mW at tt on
the extracted core.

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
- 180 um (60 fingers of 3 um) for both CG devices, which sets Re(Yin) at
  1 GHz to about 21 mS at tt on the drawn core.
- RS1 = RS2 of about 820 ohm (2.89 um of rppd) with a drop of 0.42 V, and
  RD1 = RD2 of about 670 ohm (2.57 um). The first circuit had 900 ohm for
  both. The lower values buy CG drain and replica feed headroom under the
  blocker (section 7), and the CS output divider pays back their noise.

The CS pair was sized against the simulated CG output current. Its current
sets the small-signal balance at 1 GHz, and the N/P width ratio sets its
second-order product (section 5).

4. Blocker tracking
===================

Under the -10 dBm blocker at 1.7 GHz, each CG device's rectified current
flows through its own source resistor. ``rfin`` rises and ``s2`` falls, and
the CG path compresses while the CS path holds or grows. Tying the replica
sources to the core sources through RT1 and RT2 makes vg1 and vg2 follow
the self-bias. With the 1/60 replicas RT1 and RT2 are 46.7 um, so the
replica source follows the core source by 0.8 as in the first circuit, with
half the tap noise. The tracking is a positive DC feedback with a loop gain
of 0.54 to 0.62, and it has a single operating point over a full gate
sweep.

The blocker bench prints the move of each output under the blocker against
its small-signal value at 1 GHz (ac point in the same deck). On the drawn
core the CG path moves by -0.28 to -0.59 dB and the CS path by 0.00 to
+0.23 dB at the locked corners, so the two paths move 0.31 to 0.82 dB apart
against the plan's 0.5 dB (section 9 has every corner). The row itself is
met at every corner and crossing, because the small-signal balance leans
towards ``outp`` at the corners where the paths move most (section 7).

The blocker bench also judges the blocker's onset. The blocker rises with
a 10 ns raised-cosine edge, and every 10 ns window from the end of the edge
to the settled windows is judged. ``blocker_imbalance`` takes the worse of
the onset and settled figures, and the project row ``blocker_budget`` holds
it at 0.8 dB, which keeps 0.2 dB of the specification's limit for
mismatch. Under the blocker ``rfin`` rises by up to 69 mV, and the CS gates
follow that rise through C3 and C4 until R3 and R4 return them to their
bias. The CS pair turns the lift of its gates into a fall of ``csd`` of
about 0.3 V within 20 ns, which the servo undoes within about 800 ns. The
first figure of the onset was 0.92 dB at ff_cold. A faster servo made it
worse, because a restored ``csd`` makes M4 carry M3's extra current, and
R3 was lowered from 29.9 to 10.1 kohm so that g3 returns within 20 ns
(failure note 1.21). On the drawn core the worst window of the locked
corners is 0.71 dB at ff_cold and of the crossings 0.89 dB at ff, 1.26 V,
-40 C with wcs passives, where the settled figure alone is 0.76 dB.

5. Second-order cancellation
============================

The N/P width ratio of the CS pair sets its own second-order product at the
tied drains. The twotone bench prints the f1 + f2 product of ``outn`` alone
with 1.0 and 1.1 GHz tones at -30 and -25 dBm, read 340 ns and 500 ns after
the tones start, when the servo has settled. The measurement fails when the
fundamental and IM2 slopes are more than 0.1 from 1 and 2, or when the two
windows differ. A sweep of M4's width at a fixed CS current at tt (first
circuit, scratch runs of the old twotone deck) gave the IIP2 of the CS
output in the next table.

=============  ======  ======  ======  ======  ======  ======  ======
M4 width (um)  36      42      51      60      72      90      120
=============  ======  ======  ======  ======  ======  ======  ======
IIP2 (dBm)     +11.9   +13.2   +15.1   +16.8   +18.3   +17.9   +14.8
=============  ======  ======  ======  ======  ======  ======  ======

M4 is 72 um. Near the optimum the CS output's product is set by the
second-order content of the ``rfin`` voltage itself, which the CG input
conductance makes. The project holds the CS output's IIP2 at +16 dBm or
more at every corner as its own row ``iip2_cs``. At -40 C the optimum moves
away from the drawn ratio, and no width from 60 to 84 um reaches +16 dBm at
ss, 1.14 V, -40 C with bcs passives (failure note 1.10).

6. Noise and distortion cancellation
====================================

The noise bench prints how far the channel noise of M1 and M2 is cancelled:
their contribution to the differential output against their contribution
to ``outp`` alone, each referred to the input through the gain of that
output (``cg_cancel_db``). It reads 13.7 to 18.8 dB at the locked corners on
the drawn core, and M1 and M2 then make 0.7 to 2.4 % of the added noise.

The added noise at 1 GHz, from the per-device contributions of ``.noise``
on the schematic, is shared as the next table gives.

==============  ===============  =======================
Contributor     tt               ss, 1.14 V, 105 C, bcs
==============  ===============  =======================
M4              54 %             52 %
M3              26 %             25 %
RD1 and RD2     10 %             12 %
RS1 and RS2     8 %              7 %
M1 and M2       1.4 %            2.7 %
RT1 and RT2     0.5 %            0.5 %
Others          under 0.3 %      under 0.3 %
==============  ===============  =======================

The CS pair makes most of the added noise. With the outputs balanced, the
CS noise referred to the input is F_CS = gamma x delta / alpha, where alpha
is the fraction of the input current that the CG path delivers to
``outp`` and delta the fraction of the CS current that reaches ``outn``.
In the first circuit delta was set by the CS drains' own output
conductance alone. The divider of C5 (4 pF) and Csh (0.6 pF) lowers it to
about four fifths of its former value without adding noise, and the CS
current was raised from 1.16 mA to 1.61 mA to restore the balance. With
C1 and C2 at 8 pF (less CG current lost in their reactance) and the 1/60
replicas (half the tap noise), the noise figure at ss, 1.14 V, 105 C, bcs
fell from 5.53 to 5.23 dB on the schematic, of which the divider and the
CS current make about 0.24 dB. An independent check with a noisy 290 K
source agreed within 0.01 dB.

The divider is frequency dependent, because its two plates see the 25 ohm
load in series with C5. The CS output therefore falls 0.2 to 0.3 dB more
than the CG output from 1 to 2.5 GHz, and the phase error between the
outputs reaches 7 to 10 degrees at 2.5 GHz on the drawn core. A flatter divider (2.4 pF and 0.36 pF) cut the tilt to 0.1 dB
but raised the f1 + f2 product of the CS output by 1 dB, because the steeper
divider had been attenuating that 2.1 GHz product, and was not kept. The
ac bench prints the imbalance at 0.4 and 2.5 GHz and the phase error over
the band.

The twotone bench prints the IIP3 of ``outp`` alone, ``outn`` alone and the
differential output. At tt on the drawn core they are +0.9, +2.1 and
+7.2 dBm, so the differential IIP3 lies 5.1 dB above that of ``outn`` and
6.3 dB above that of ``outp``.

7. Corner closure
=================

The first circuit met every locked row on the schematic, but at the
crossings of the plan it read a noise figure of 5.53 dB at ss, 1.14 V,
105 C with bcs passives, a blocker imbalance of 1.10 dB at ff, 1.26 V,
-40 C with wcs passives, and a CS-output IIP2 of +15.65 dBm at ss, 1.14 V,
-40 C with bcs passives. The noise figure at ss_hot left 0.14 dB for the
layout.

The trade between the hot noise figure and the cold blocker imbalance over
the resistor, bias and divider choices tried is given in the next table.
Every line is one ``signoff sim`` of the noise bench at
ss_lv_hot_bcs and the blocker bench at ff_hv_cold_wcs on variant netlists
of the schematic, with the first circuit's wire-load estimates, and VDS1 is
the smallest drain-source voltage of M1 at ff_hv_cold_wcs under the
blocker. The chosen design is marked.

=====================================================  ==========  ==========  ==========
Variant                                                NF (dB)     Blocker     VDS1 (V)
                                                                   (dB)
=====================================================  ==========  ==========  ==========
First circuit                                          5.53        1.10        0.087
RD1, RD2 11 % larger                                   5.49        1.19        0.048
RD1, RD2 10 % smaller                                  5.56        1.04        0.124
RS1, RS2 and their replicas 11 % larger                5.48        1.33        0.057
CS current 8 % lower                                   5.53        0.75        0.087
CG current 10 % higher                                 5.50        0.85        0.050
1/60 replicas, RT doubled                              5.50        1.27        0.070
1/60 replicas, C1 to C4 doubled, CS 8 % lower          5.43        0.90        0.072
1/60 replicas, C1, C2 doubled, divider, CS 25 % up     5.23        0.87        0.072
the same, MP1 own mirror, CG2 to vss                   5.23        0.94        0.091
the same, RS and RD 10 % larger at the same drop       5.17        1.37        0.057
the same, tracking 0.9                                 5.28        0.76        0.073
divider variant, RD 20 % smaller                       5.32        0.79        0.148
divider variant, replica drop 15 % lower               5.26        1.24        0.126
Chosen: RD 20 % and RS 10 % smaller, CS 5 % up         5.34        0.83        0.151
=====================================================  ==========  ==========  ==========

First-order changes of the resistors move the two figures in opposite
directions, as the first review found. The divider moves the noise figure
by -0.3 dB with little effect on the blocker, and the small-signal balance
sets the blocker figure: the balance spreads by about 0.9 dB over the
thirteen corners (the source resistors' share of the input conductance
follows the passive corner, and the CS gm follows the process more than the
CG gm does), and the CS current relative to the CG current was set so that
the fast, wcs corners sit near balance and the others lean towards
``outp``, the side that the blocker pulls away from. The noise figure gained
from the divider was then partly spent on headroom.

The budget for the layout asked for a noise figure of at most 5.4 dB on the
schematic at every locked corner before drawing. The schematic reads
5.11 dB at ss_hot, the extracted core 5.16 dB, and 5.24 dB with the drawn
gate resistance added.

The plan's budget also asks that each CG device keep its VDS above its VDSAT at
the blocker's peaks at every corner and crossing, and that the replica feeds
stay in saturation. The blocker bench prints both margins from the devices'
own vdss. Three attempts (failure notes 1.9 and 1.12) raised M1's worst
margin from -98 mV to -60 mV (tt, 1.14 V, 105 C, wcs, extracted core), at
0.1 dB of noise figure, and the imbalance barely followed it. The supply
filter's drop of about 17 mV later took it to -68 mV. The budget stays open
with its figures in the pending list, and every corner and crossing meets
the blocker row.

8. Layout
=========

``lna_core`` is drawn by one Magic script, ``layout/lna_core.tcl``, run by
``make layout``, which places the kit's devices through Magic's sg13g2
device generators, wires them, runs Magic's own DRC (the build fails on any
error) and writes ``build/layout/lna_core.gds``. ``layout/fix_gds.py`` adds
the EXTBlock and implant layers that the kit's LVS needs over the rppd and
rhigh bodies. The kit's KLayout DRC, LVS (Magic and netgen) and extraction
are run by ``signoff run signoff/lna_core.toml``, which also holds the
core's input conductance at 1 GHz within 16.7 to 25 mS on the extracted
core at tt, ss_cold and ff_hot. The cell is 77,946 um2 (``lna_core.area_um2``).

.. image:: lna_core_layout.png
   :width: 60 %

The next table lists how the drawing meets what the review asked of it.

=========================  ===================================================
Item                       Drawing
=========================  ===================================================
Matching                   M1 with M3 in one NMOS row and M2 with M4 in one
                           PMOS row, 3 um fingers, common centroid with the CS
                           units in the middle and 2-finger dummies at the
                           ends, ties beside every CS unit in a tie ring
rfin                       TopMetal2 spine over C3, C4 and C0, Metal3 and
                           Metal4 bus along M1's sources, RT1 tapped on that
                           bus; 0.60 ohm from the pin to M1's sources and
                           0.07 to 0.09 ohm to the plates (0.83 ohm summed,
                           against 0.5 ohm, failure note 1.14)
s2                         C0's bottom plates beside M2, 1.79 ohm from the
                           plates to M2's sources (script header)
Kelvin returns             RS1's vss end on its own Metal4 to the vss pin,
                           RS2's vdd end at the vdd pin
Outputs                    top plates of C1, C2 and C5 on the outputs, bottom
                           plates on d1, d2 and csd, a TopMetal2 dummy on
                           outn; 33.4 fF and 33.3 fF to ground extracted
Gate decoupling            CG1 and CG2 beside the M1 and M2 gate straps
Supply decoupling          none in the core, which runs from the undrawn
                           ``supply_filter`` (section 12)
=========================  ===================================================

Magic's cap_cmim generator stops at 30 um plates, so C0 is twelve 30 um
plates, C1 and C2 eight 26 um plates each, C3 two 26 um plates, C4 three
30 um plates, C5 four 26 um plates and CG1, CG2 four 29 um plates each. The
schematic follows the drawn plates one instance per plate. The first drawing
gave 0.96 pF at ``rfin`` at 2.5 GHz and an S11 of -8.3 dB at ss_hot on the
extracted core. Moving the CS units to the middle of the rows, feeding the
CG gates on the drain side and the CS gates on the source side, larger
plates and TopMetal2 over the rfin plates brought it to 0.73 pF (failure
note 1.13).

Magic extracts capacitance only, so the gate resistance of M1 to M4 is
worked out from the drawn geometry by the script and written to
``build/layout/lna_core_gates.csv``: 7 ohm/sq salicided GatPoly over
W/L/12 squares for a finger contacted at both ends, the 15 ohm contacts,
and the feed from the gate's capacitor through tracks, stubs and bars with
the sheet and cut resistances of Magic's extraction tech, each part counted
by the power it dissipates. The ``noise_rg`` bench puts these as explicit
resistors in series with every extracted unit's gate, and the project row
``nf_rg`` holds that noise figure at 5.5 dB at every corner. The values are
given in the next table.

======  =======  =====  ===================  ===============  ===============
Device  Fingers  Units  Fingers per unit     r_finger (ohm)   r_feed (ohm)
======  =======  =====  ===================  ===============  ===============
M1      60       6      10                   20.96            10.34
M2      60       10     6                    20.96            15.85
M3      6        1      6                    20.96            4.27
M4      24       1      24                   20.96            2.83
======  =======  =====  ===================  ===============  ===============

The kit's sg13_lv cards at rfmode=0 have no gate sheet resistance (rshg
is 0) and only the interface term rint, so the explicit resistors are not
counted twice. The kit's rfmode=1 selects the model of its own RF
transistor layout, with a fixed gate resistance of 40 ohm (NMOS) and 22 ohm
(PMOS) and a gate sheet of 3 and 20 ohm/sq. Set on M1 to M4 of the
schematic, it reads 5.22 dB at tt and 5.95 dB at ss_hot, against 4.31 and
5.11 dB without it (noise bench, ``signoff sim --schematic``). It
describes that layout, not this one, whose effective gate resistance is
about 2 ohm for M1 and 8 ohm for M3.

9. Results
==========

The figures of this section come from the runs named with each table. The
view of every figure is named: schematic (xschem netlists), or extracted
(the drawn ``lna_core`` from its extraction, with the bias cells as
schematics).

9.1 Locked corners
------------------

.. include:: locked.rst

9.2 Crossing corners
--------------------

.. include:: crossings.rst

9.3 Mismatch
------------

The balance row holds the 30-seed run at tt, whose worst sample is given
with the other rows above and in the README. ``make mismatch`` runs the
blocker, twotone and servo benches over the same 30 seeds at tt, ff_cold
and ff, 1.26 V, -40 C with wcs passives. It was run on the schematic view
of every cell (``VIEW=schematic``), because the blocker bench takes about
10 minutes a seed on the extracted core. The nominal runs of the two views
agree within 0.05 dB on the blocker figure at these corners. The rows of
``mismatch/kosbal.toml`` hold every seed to the limit of the sign-off row
it repeats, and the table below is generated from the run (build/mismatch,
written 2026-12-24 02:06 UTC). Every seed holds the blocker figure within
1 dB at tt, but 6 seeds miss at ff_cold and 13 at the cold wcs crossing,
where the nominal figure is already 0.75 and 0.91 dB, and 5 seeds put
iip2_cs below +16 dBm at ff_cold. The servo's margin, phase margin and
csd error hold at every seed. These misses stay in the pending list.

.. include:: mismatch.rst

The share of each cell was found by scratch runs of the balance and servo
benches over the same seeds with mismatch in one cell at a time (the
kit's ``mm_ok=0`` on every device of the other cells, schematic), given in
the next table as the standard deviation over the 30 seeds.

==================  ===============  ===============  ===============  ===============
Mismatch in         Imbalance, tt    Imbalance,       csd error, tt    csd error,
                    (dB)             ff_cold (dB)     (mV)             ff_cold (mV)
==================  ===============  ===============  ===============  ===============
replica_bias        0.121            0.108            1.70             1.71
servo_ota           0.005            0.006            4.09             4.30
lna_core            0.100            0.095            1.38             1.46
==================  ===============  ===============  ===============  ===============

The single-finger 1/60 copies of M1 and M2 in ``replica_bias`` make the
larger share of the imbalance spread, a little more than the core's own
devices, and at the cold wcs crossing the larger by half (0.148 against
0.073 dB). The servo's offset moves ``csd`` by up to 12 mV but the balance
by 0.006 dB at most, because the CS pair's gain barely follows its drain
level.

9.4 Supply rejection
--------------------

The supply bench drives a small-signal source in series with the supply,
through a pin model of 1 nH and 0.5 ohm, with the loads' mid-supply held at
DC, and prints the differential output current per volt of ripple against
the differential output current per volt of source EMF. It also prints the
DC drop across the supply filter (``vddf_drop_mv``) from an operating
point. The figures at the locked corners on the extracted core are given
in the next table (``make locked``, extracted part, build/locked/extracted).

=======  =========  =======  =======  =======
Corner   Drop (mV)  0.4 GHz  1 GHz    2.5 GHz
=======  =========  =======  =======  =======
tt       16.9       -12.61   -18.06   -24.65
ss_cold  16.0       -12.69   -17.74   -23.91
ss_hot   16.9       -13.23   -18.39   -24.61
ff_cold  17.1       -11.75   -17.51   -24.44
ff_hot   17.5       -12.23   -18.13   -25.18
=======  =========  =======  =======  =======

Figures are in dB against the signal. Without the filter the same bench
read -5.0 to -7.0 dB over the band. The ripple at the output falls
steadily from 0.1 to 5 GHz at every corner, with its highest value at
0.1 GHz, where the filter no longer acts (-7.3 to -8.4 dB). The project
rows ``psr_0g4``, ``psr_1g`` and ``psr_2g5`` hold it at -8 dB at 0.4 GHz
and -15 dB at 1 and 2.5 GHz. With the CS pair at 24 and 96 um and the
replica scaled with it (4.0 mA at tt, scratch netlist, schematic), the
drop is 19 to 21 mV and the worst figures are -12.08 and -17.72 dB at
ff_cold and -24.10 dB at ss_cold.

The decap is damped by 2 ohm in series. Without it the ripple fell to
-20.9 dB at 1 GHz and -35.8 dB at 2.5 GHz, but the decap's capacitive
impedance at 1 GHz (-j1.3 ohm) turned the phase of M4's drive, which the
cancellation of the CS output's f1 + f2 product cannot bear: ``iip2_cs``
fell by 0.75 to 0.88 dB at every locked corner, to +15.63 dBm at ff_cold.
With the 2 ohm it read +16.12 dBm there and +16.56 dBm at ss_cold, 0.27
and 0.46 dB below the core without the filter (extracted core, before the
new servo and the shorter R3, which read +16.30 and +16.64 dBm in the
locked run).

The kit's sg13_lv model at rfmode=0 gives the decap no channel resistance.
The kit's NQS card (that of rfmode=1 with its fixed RF-layout gate
resistance set to zero) gives 1.0 ohm for one 600 um unit at ss_hot, so
0.13 ohm for the eight, and the capacitance falls by 7 % at 2.5 GHz. With
that card in place of the decap the rows move by 0.45 dB at most
(scratch runs at every locked corner). The decap's gate leakage is 0.54 uA a unit
at tt and 4.4 uA at ff_hot (35 uA for the eight).

The drop lowers the supply of every leaf, and the filter's impedance at RF
degenerates M4. On the extracted core the gain at 1 GHz falls by 0.07 dB
at tt and ss_hot, of which the DC drop makes 0.035 dB, the largest S11
rises by 0.03 dB at ss_hot, and the noise figure by 0.01 dB. The imbalance
at 1 GHz grows by 0.09 to 0.10 dB, so that the worst of the 30 mismatch
samples read 0.71 dB at tt and 1.05 dB at ss_cold, against 0.59 and
0.95 dB without the filter (0.78 and 1.13 dB in the locked run of the
final circuit). The function row reads 3.26 dB at ss_hot against
3.34 dB. Under the blocker M1's drain margin falls from -20 to -27 mV at
ss_hot.

10. Behavioural model
=====================

The Verilog-A model ``model/kosbal.va`` has the ports of ``kosbal`` in their
order and drops into the same benches. ``make model`` compiles it with
OpenVAF into ``build/model/kosbal.osdi``. Its equations are the following,
with v = V(rfin, vss).

* Input: gin*v + cin*dv/dt, in parallel with a series branch whose
  admittance is gac*s*tac/(1 + s*tac). The branch stands for the coupling
  networks, which add about 1 pF at 0.4 GHz and little at 2.5 GHz.
* Outputs: the differential current i(outp) - i(outn) is
  b1_dm*v + b2_dm*v^2 + b3_dm*v^3 and the common-mode current
  (i(outp) + i(outn))/2 is b1_cm*v + b2_cm*v^2 + b3_cm*v^3, each through a
  first-order high pass at flo and a first-order low pass at fhi (internal
  nodes with ``ddt``). The cubic terms act on v^3 + (dv^3/dt)/(2*pi*f3), a
  zero that lets IM3 rise with frequency as the transistors' does. The
  currents leave the pins.
* Each output has its own conductance and capacitance (gout, cout), open at
  DC like the coupling capacitors. With the 25 ohm and 250 fF mixer load they
  set the high-frequency pole of the outputs, so the fitted fhi lies above the
  sweep and is left at 1 THz.
* The supply draws idd, and iref sinks its node voltage over riref, the
  resistance that the replica shows to the reference current.

The model bench (``python3 -m measure model``, command bench ``model``)
runs at each corner on the run's netlists. It simulates the transistors in
``benches/model_ac.sp`` (operating point, ac from 10 MHz to 10 GHz, output
admittance of each output at 1 GHz) and ``benches/model_twotone.sp`` (tones
at 1.0 and 1.1 GHz, -30 and -25 dBm, windows at 340 and 500 ns as in the
two-tone bench, then 2.4 and 2.5 GHz at -30 dBm). The fit, in ``measure/model.py``, turns the load currents
into currents into a short with the measured output admittance, fits the
differential magnitude from 0.1 to 5 GHz by a narrowing grid search of the
two poles, takes b1_cm as the in-phase part of the common-mode current at
1 GHz, fits the input admittance over the same range by least squares, and
takes b2 and b3 of each mode from the f1 + f2 and the 2f1 - f2 and 2f2 - f1
products of the -30 dBm window, divided by the input tones at rfin. The
ratio of the cubic estimates of the upper and lower tone pairs gives f3 in
closed form (1.90 GHz at tt). The same two decks then run on the compiled model, and the bench prints both
gains at 1 GHz, their difference ``gain_err_db`` (the row ``model_gain``),
and IIP3 and the differential IIP2 (f1 + f2) of both.

The next table gives the comparison at the five locked corners, from the
extracted part of ``make locked`` (build/locked/extracted, written
2026-12-24 01:30 UTC; extracted core against the model fitted to it at the
same corner).

=======  ==============  ==========  ===========  ===========  ===========  ===========
Corner   Gain extracted  Gain error  IIP3         IIP3 model   IIP2         IIP2 model
         (dB)            (dB)        extracted    (dBm)        extracted    (dBm)
                                     (dBm)                     (dBm)
=======  ==============  ==========  ===========  ===========  ===========  ===========
tt       4.018           0.0045      7.09         7.47         20.33        20.90
ss_cold  4.079           0.0109      5.96         6.39         19.73        20.39
ss_hot   3.260           0.0035      6.09         5.83         16.96        17.33
ff_cold  4.621           0.0155      8.38         8.89         21.98        22.74
ff_hot   3.889           0.0098      7.76         8.04         19.28        19.66
=======  ==============  ==========  ===========  ===========  ===========  ===========

Three limits of the model's form are known. The transistors' two IM3
sidebands differed by about 4 dB (11.1 dBm below, 7.2 dBm above at tt, on
the circuit before the supply filter), because the second-order terms at
f2 - f1 move the bias, which a memoryless cubic cannot follow, so the fit
takes the larger sideband. The model's IIP3 still reads -0.26 to +0.51 dB
from the transistors' (table above), because its common-mode
cubic (about twice the differential one) reaches the differential load
current through the unequal output admittances (gout_p 3.4 mS, gout_n
1.06 mS), and real coefficients lose the phase with which it does so on the
transistors. With b3_cm set to zero the model reads 7.21 dBm at tt. The
f1 + f2 products of ``outp`` and ``outn`` lie about 60 degrees apart, so
real differential and common-mode coefficients cannot give the differential
product and each output's product at once. The fit keeps the differential
one, which the passive mixer sees, and the model's IIP2 of the CS output
alone (+24.2 dBm at tt against +17.8 dBm) is not claimed. The project row ``model_function`` holds
the fitted model's gain at 1 GHz to the function row's 3 dB, so that the
long records describe a working circuit.

10.1 Long records
-----------------

The long records are made on the model by ``make records`` (model part
run on 2026-12-23 at 16:42 UTC from the fit run ``build/records/fit``, with
the transistor points of the record benches on the extracted core). The
tables and plots are in the records folder, each naming its runs. The next
table gives the model against the transistor points.

=======  =========  ===========  ============  ============  =============
Corner   Frequency  IIP3 model   IIP3          P1dB model    P1dB
         (GHz)      (dBm)        extracted     (dBm)         extracted
                                 (dBm)                       (dBm)
=======  =========  ===========  ============  ============  =============
tt       0.4        8.09         7.73          -1.31         -2.78
tt       1.0        7.63         7.21          -0.99         -1.30
tt       2.4, 2.5   6.12         5.64          +1.31         -1.88
ss_cold  0.4        7.08         6.83          -2.29         -4.09
ss_cold  1.0        6.55         6.08          -1.94         -3.57
ss_cold  2.4, 2.5   4.89         4.42          none          -4.22
=======  =========  ===========  ============  ============  =============

IIP3 uses tones 100 MHz apart with the lower one at the frequency given
(2.4 GHz at the band edge), and P1dB one tone (2.5 GHz at the band edge),
settled for 1.5 us. The model follows the transistors' IIP3 across the band
within 0.5 dB, optimistic throughout. Its compression is 0.3 to 1.8 dB
optimistic up to 1 GHz and wrong at the band edge. The zero of the cubic
terms turns their action on the tone away from antiphase, so at 2.5 GHz the
model compresses at +1.31 dBm at tt and by no more than 0.88 dB at ss_cold
(it expands above +2 dBm), against -1.88 and -4.22 dBm on the transistors.
Compression figures near the band edge must be taken from the transistors.

The wideband IIP2 record uses tones at 1.05 and 1.56 GHz (products at
510 MHz and 2.61 GHz) and sweeps the output imbalance by scaling ``outp`` by
1 + d and ``outn`` by 1 - d at every order, d from -0.08 to +0.08, which
covers -1.2 to +1.6 dB at tt, wider than the 30 seeds (0.587 dB at tt,
0.949 dB at ss_cold). The mixer is taken as ideal, so its wideband product
is the LNA's differential product at f2 - f1. On the model the differential
IIP2 falls by about 0.8 dB for each dB of imbalance (at tt +20.43 dBm at
f2 - f1 and +20.60 dBm at f1 + f2 for the nominal 0.21 dB). The
transistors read +22.46 and +19.71 dBm nominally, and two mismatch samples
at +0.38 and -0.37 dB of imbalance move both by less than 0.4 dB. So the
model is 2.0 dB pessimistic at f2 - f1 and 0.9 dB optimistic at f1 + f2,
and the transistors' IIP2 depends less on the imbalance than the model's
scaling suggests, because mismatch does not scale every order of an output
alike.

11. Planted faults
==================

Three slips that a designer could make are planted by the sign-off's fault
check, each as a patch in ``tests/faults/`` applied to a copy of the
project. Each must turn a passing row into a failing one. They are listed
in the next table, with the figures of the patched copy on the schematic
(scratch runs of the ac and servo benches). The IP contains no logic, so
there is no logic fault.

=====================  ==========================  =======================  ==========================================
Fault                  Slip                        Caught by                Figure with the fault
=====================  ==========================  =======================  ==========================================
replica_mp2_fingers    MP2 of replica_bias with    balance_1g               imbalance at 1 GHz 1.03 to 1.42 dB at the
                       79 fingers for 97, so M3                             locked corners (limit 1 dB, at most
                       and M4 run at about four                             0.60 dB clean)
                       fifths of their current
servo_cf_plate         CF of servo_ota drawn with  servo_pm                 phase margin 44.6 to 53.2 deg at the
                       the 30 um plate of the                               locked corners (limit 60 deg)
                       core's C0 array
rs_length_stale        RS1 and RS2 drawn at the    lvs of lna_core          rppd L = 3.21 um in the layout against
                       first circuit's 3.21 um                              2.889 um in the schematic
=====================  ==========================  =======================  ==========================================

The replica fault was first caught by the fitted model's gain at ss_hot,
by 0.037 dB on the slowest bench. It moves the model's figures as well as
the transistors', because the model is fitted to the faulty circuit at
each corner (at tt its gain fell from 4.10 to 3.68 dB and its differential
IIP2 from 20.46 to 19.87 dBm in model bench runs of the patched copy before
the supply filter). The project row ``balance_1g`` now catches it on the
ac bench at every locked corner. The servo fault with CR's 20 um plate was
caught by 1.5 degrees only once the servo's sense node was made faster.

12. Budgets moved
=================

Some budgets of the plan were not held. They are listed in the next table
with the reason.

=========================  ============  ====================  ======================================
Item                       Budget        Design                Reason
=========================  ============  ====================  ======================================
CG current, each device    0.35 to 0.5   M1 0.51 mA, M2        RS 10 % lower at the same replica
                           mA            0.45 mA at tt         drop
RS1 = RS2, RD1 = RD2       0.8 to 1      RS 820, RD 670 ohm    headroom under the blocker
                           kohm
Capacitance at rfin        0.65 pF       0.72 to 0.75 pF       drawn core, S11 still -10.8 dB or
                                         extracted             better
Blocker path moves         0.5 dB        0.31 to 0.82 dB       section 4, row met
CG drain headroom          VDS > VDSAT   M1 -68 mV worst       section 7, failure note 1.9
Replica feeds              saturated     MP1 -13, MN1 -26 mV   failure note 1.12
Local supply decoupling    MIM in core   ``supply_filter``,    an undamped decap resonates with the
                                         5 ohm, 121 pF MOS     pin in the band (failure note 1.11)
                                         behind 2 ohm
replica_bias current       0.8 mA        0.81 mA               CS copy raised with the CS current
CG copy scale              1/10          1/60                  larger RS1R lets RT stay large for
                                                               noise
Servo loop gain            25 to 30 dB   24.98 to 31.1 dB      the cold corners are highest, phase
                                                               margin 74 deg or more (failure note 1.24)
Blocker from onset         0.8 dB        0.89 dB at ff, 1.26   the small-signal balance there is
                                         V, -40 C, wcs         0.76 dB settled (section 4)
NF after the               5.2 dB        5.19 dB ss_hot,       the CS stage keeps its size (failure
specification                            5.39 dB crossing      note 1.22)
Stretch noise figure       met           4.37 dB at tt         failure note 1.22
=========================  ============  ====================  ======================================

13. Bench run time
==================

The whole of ``.ci/run`` took 16.1 minutes on 8 cores with 112 minutes of
CPU time (clean clone at commit 8ba90cf, nothing else running). The spec
check of ``signoff/kosbal.toml`` took 919 s, and the fault check 4 s,
because both circuit faults are now caught on short benches. The model bench takes
about 4 minutes per corner, most of it the three transistor transients.
The blocker bench takes about 10 minutes per corner on the extracted core
against 1.5 minutes on the schematic, because the extraction gives every
finger its own device (158 MOS instances in ``lna_core`` in place of
four). The analog configuration ``signoff/lna_core.toml`` takes about
10 s.

14. Not run
===========

The schematic half of ``make locked`` was not run for this version, so
section 9.1 gives the extracted core alone. ``make mismatch`` was run on
the schematic view only (section 9.3). The long records were not run again
after the supply filter, the new servo and the shorter R3, so they describe
the circuit before them. The records were run at tt and at the worst
locked corner of each figure only.
