.. ----------------------------------------------------------------------
.. design_review.rst  Review findings and the runs that cover them
.. ----------------------------------------------------------------------

=====================
KOSBAL Design Review
=====================

1. Findings on the plan
=======================

The plan was reviewed before sizing, and every finding was worked through
as a failing case by hand calculation. The table below keeps each finding
with its severity, the fix taken in the design, and the test or run of this
project that covers it. Figures are from the schematic (xschem netlists
with estimated wire loads) in the sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix taken
     - Covered by
   * - 1
     - critical
     - A series CG stack needs VGS1 + abs(VGS2) of 1.10 to 1.21 V at ss,
       -40 C, 1.14 V against about 0.98 V of gate range.
     - Split sources. M1's source is rfin, M2's source s2 is coupled by
       C0, and each gate is referenced to its own rail.
     - function and s11 rows at ss_cold. The startup bench prints vg1
       and vg2 at every corner, and the gate margins at ss_cold are in
       section 3 of the design note.
   * - 2
     - critical
     - A CG length of 0.3 um or more puts over 1 pF on rfin, and S11 at
       2.5 GHz rises above -9 dB.
     - L = 0.13 um for M1 and M2, wells on their rails, cparasitic wire
       estimates on rfin and s2.
     - s11 row at every corner. The ac bench prints cin_pf at 2.5 GHz.
   * - 3
     - critical
     - A CS stage with 0 dBm IIP3 compresses 3 to 4 dB under a -10 dBm
       blocker while the CG path holds, giving 3 to 4 dB of imbalance.
     - CS compression made to track the CG path, chosen from blocker runs
       of the core with RS1 and RS2 in place (see finding 10).
     - blocker_imbalance and iip3 rows at every corner. The tracking runs
       are in section 4 of the design note.
   * - 4
     - major
     - A servo loop of 60 dB crosses near 200 MHz, and poles from 0.5 MHz
       leave about 27 degrees of phase margin.
     - Single-stage OTA into R4 and C4 on the M4 gate, so R4 C4 is the one
       dominant pole. RO from the replica level sets the loop gain.
     - servo_pm row at every corner (Tian's method), startup row at every
       corner. The crossings of the verification plan are not run yet and
       are listed as pending.
   * - 5
     - major
     - The noise figure of the first plan is 4.3 to 5.5 dB, and the 4 dB
       stretch target is out of reach.
     - RS and RD of about 900 ohm, C3 and C4 over 30 times the CS gate
       capacitance, noise figure watched at the hot corners.
     - nf row at every corner. nf_stretch is printed and listed as unmet.
   * - 6
     - major
     - Replica copies of about 0.33 um2 give a sigma of imbalance near
       0.33 dB, and one of 30 samples may exceed 1 dB.
     - CG replicas at 1/30 with 30 times the source resistor, the M3
       replica at 1/3, replica current 0.6 mA. The 30 samples give a
       standard deviation of 0.095 dB.
     - balance_mismatch row, 30 fixed seeds at tt.
   * - 7
     - major
     - Sizing the CS against gm1 + gm2 from the operating point misses gmb
       and leaves 0.85 dB of imbalance.
     - CS sized against the simulated output currents of the whole core.
       The ac bench reports Re(Yin) at 1 GHz.
     - ac bench, imbalance_1g_db and gin_1g_ms at every corner.
   * - 8
     - major
     - A function bench that switches the tone on at power-up measures an
       unpowered circuit and needs millions of steps.
     - The supply ramps in 1 us with the tone off, and the tone starts at
       3 us under a 2 ns envelope. Ten periods are taken after 3.02 us.
     - function_tt and function rows. CPU time per bench is in section 7
       of the design note.
   * - 9
     - major
     - The DC block, the CS gate networks and the servo outlast a 15 ns
       blocker run, so the bench reads a drifting transient.
     - The blocker bench waits 1.7 us, five times the slowest bias time
       constant under the blocker, and compares two 10 ns windows 350 ns
       apart.
     - blocker_imbalance row. The measurement exits non-zero when
       window_delta_db exceeds 0.05 dB.
   * - 10
     - critical
     - Each CG device's rectified blocker current flows through its own
       source resistor. rfin rises and s2 falls, and the CG path
       compresses while the CS path holds.
     - The replica sources of M1 and M2 are tied to rfin and s2 through
       RT1 and RT2, so vg1 and vg2 follow the self-bias. The tracking runs
       are in section 4 of the design note.
     - blocker_imbalance row at every corner.
   * - 11
     - major
     - With RS = RD = 588 ohm at 0.6 mA, the noise figure reaches 5.9 to
       6.2 dB at 105 C.
     - RS = RD of about 900 ohm at 0.44 and 0.46 mA.
     - nf row at every corner, worst at ss_hot.
   * - 12
     - major
     - At constant reference current gm falls 17 % at 105 C, and the gain
       drops below the 3 dB row.
     - The 900 ohm resistors and a CS sized for balance keep the gain above
       3 dB at 105 C.
     - function row at ss_hot and ff_hot.
   * - 13
     - minor
     - A C0 of 8 pF against about 100 ohm at s2 loses 1 to 1.6 dB in M2's
       branch at 0.4 GHz.
     - C0 of 16.2 pF, four cap_cmim plates of 52 um, with the bottom plate
       estimate on s2.
     - ac bench band_dev_db and imbalance_band_db.

2. Findings of the second review
================================

A second review of the plan raised three more cases. Each was run on the
shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix taken
     - Covered by
   * - 14
     - major
     - The N/P second-order cancellation of the CS pair was not set, and
       no figure read an even-order product. The first cut gave the CS
       output an IIP2 of +15.1 dBm at tt, no better than an uncancelled
       pair.
     - M4 widened against M3 until the f1 + f2 product of the CS output
       was lowest (section 5 of the design note).
     - The twotone bench prints iip2_cs_dbm and im2_cs_dbc at every corner,
       and the project's own row iip2_cs holds it at +16 dBm or more.
   * - 15
     - major
     - Once lna_core is drawn, the schematic rows would run without the
       estimated wire loads, and a row could turn green with no change to
       the design.
     - Not built yet. The estimated loads stay in the lna_core schematic
       that the schematic rows simulate, and are updated from extraction.
       Only the LVS netlist and the extracted benches leave them out.
     - Listed as pending with the layout of lna_core.
   * - 16
     - major
     - A settling check with two adjacent windows passes while a slow bias
       filter is still moving.
     - The case held. Under the blocker the M4 gate settles with a time
       constant of up to 330 ns, slower than the servo's small-signal
       crossover suggests, and vb4 still moved 8 mV between the windows at
       750 ns and 900 ns at ss_cold. The windows are now at 1.70 us and
       2.05 us. The replica tracking of the CG sources settles within
       140 ns and is covered by the same wait.
     - blocker bench, window_delta_db at every corner (0.000 dB).

3. Review of the source tracking
================================

Tying the replica sources to the core sources changed the architecture,
so the change was reviewed again against the specification and the plan,
by calculation and by 15 simulations of the changed netlists. The findings
are kept in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix taken
     - Covered by
   * - 17
     - major
     - The CG and CS paths still move 0.60 dB apart at tt and 1.04 dB at
       ss_cold under the blocker, against the 0.5 dB budget. The row reads
       0.68 dB at ss_cold only because the small-signal imbalance there is
       +0.35 dB, of the opposite sign.
     - None yet. A tracking of 0.9 brought the moves to 0.37 dB at tt and
       about 0.6 dB at ss_cold, but raised the noise figure at ss_hot to
       5.45 dB, 0.05 dB from the limit, so 0.8 was kept. Open and listed
       as pending.
     - blocker_imbalance row at every corner. The moves are in section 4
       of the design note.
   * - 18
     - major
     - Under the blocker at ss_cold, vg1 rises to 115 mV below vdd and vg2
       falls to 96 mV, below the saturation voltages of the replica feeds
       MP1 (158 mV) and MN1 (129 mV), and the replica currents drop 8 % and
       7 %.
     - None yet. Feeds four times wider from their own diodes still lost
       5.5 % and 6.7 % at ss_cold, because vg1 then rose to 95 mV below
       vdd, and were not kept. The fix needs headroom for the feeds and is
       part of closing the corners. Open and listed as pending.
     - blocker_imbalance row at the ss corners.
   * - 19
     - minor
     - The tracking settles with a time constant of 105 to 127 ns and
       slows the servo's recovery through C4, so the 750 ns wait was too
       short.
     - Already handled by the windows at 1.70 us and 2.05 us (finding 16).
     - blocker bench, window_delta_db.
   * - 20
     - minor
     - rfin rises 82 mV at ss_cold under the blocker, and the CG drain
       voltage falls to 0.205 V on average, with an instantaneous minimum
       of 0.087 V at ss_hot. No figure fails today.
     - The blocker bench prints the smallest VDS1 and VSD2 of the second
       window (vds1_min_v, vsd2_min_v). A headroom budget under the
       blocker is open and listed as pending.
     - blocker bench at every corner.
   * - 21
     - minor
     - Budgets of the plan are broken as written. CG copies are 1/30
       (budget 1/10), M4's copy is 1/8.6, and the tracking doubles the CG
       current spread to 1.5 to 1.9 %.
     - Recorded in section 7 of the design note. The measured imbalance
       spread stays within its budget.
     - balance_mismatch row (standard deviation 0.095 dB).
   * - 22
     - minor
     - The noise figure misses its budget, 4.55 dB at tt (4.5) and 5.36 dB
       at ss_hot (5.3). M3 and M4 make 82 % of the added noise there, and
       RT1 and RT2 add 0.02 dB.
     - Recorded in section 7 of the design note. The first cut already
       read 5.37 dB at ss_hot.
     - nf row at every corner.
   * - 23
     - minor
     - The rfin capacitance is 0.69 to 0.73 pF against the 0.65 pF budget.
     - Recorded in section 7 of the design note. S11 stays at -10.6 dB or
       better.
     - ac bench, cin_pf and the s11 row.
   * - 24
     - minor
     - The ac bench never sampled 2.5 GHz. Its last point in the band was
       2.37 GHz, and at 2.5 GHz S11 at ss_hot is -10.63 dB where -10.98 dB
       was reported.
     - Fixed. Band, match and capacitance now come from a 10 MHz grid from
       0.4 to 2.5 GHz, and the band edges from a separate wide sweep.
     - ac bench, band and s11 rows.

The review also worked through the points below and found them within
budget. The DC loop gain of the tracking, taken with the loop broken at the
CG gates, is 0.54 to 0.62 at every corner, with one operating point over a
full gate sweep, so there is no second state at power-up. A 3-sigma offset
of the M1 replica moves the imbalance by 0.18 dB and S11 by 0.09 dB. RF on
the tracking taps is 2 % of the rfin swing, as the RT and CT divider
predicts.

4. Review of the first circuit
==============================

The landed first circuit was reviewed by reading its schematics, benches
and documents and by running short benches, and its figures were
cross-checked by independent methods. The findings follow the project's
numbering and are kept in the next table with the fix taken and the run
that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix taken
     - Covered by
   * - 25
     - critical
     - Blocker imbalance 1.10 dB at ff, 1.26 V, -40 C, wcs passives, with
       M1's VDS at 0.087 V at the blocker's peaks, and the replica feeds
       MP1 and MN1 out of saturation at ss_cold.
     - The blocker bench prints VDS minus VDSAT of M1, M2, MP1 and MN1 from
       the devices' own vdss. The small-signal balance was re-centred
       (CS current against CG current), RD was lowered 20 % and RS with
       its replica drop 10 %, and MP1 got its own wide mirror. The
       crossing reads 0.83 dB on the schematic. M1's margin and the feeds
       stay a few tens of mV short at hot corners (design note, section 7),
       and that budget stays open in the pending list.
     - blocker row at every corner and at every crossing (``make
       crossings``); margins printed by the blocker bench
   * - 26
     - critical
     - Noise figure 5.53 dB at ss, 1.14 V, 105 C, bcs passives, and only
       0.14 dB left at ss_hot for the layout.
     - A capacitive divider (Csh with C5) on the CS output with the CS
       current raised to restore balance, C1 and C2 at 8 pF, 1/60 replicas
       (design note, sections 6 and 7, with the trade table and three
       recorded attempts in failure note 1.7).
     - nf row at every corner and crossing; nf_rg row with the drawn gate
       resistance
   * - 27
     - major
     - vdd reaches the output 5.5 dB below the signal at 1 GHz.
     - The local MIM decap that was asked for was drawn and measured: it
       resonates with any series inductance of the supply pin inside the
       band and raised the supply gain by up to 16 dB, so it was taken out
       (failure note 1.11). CG2 now decouples vg2 to vss, which gains about
       1 dB. A supply bench prints the rejection with and without a 1 nH,
       0.5 ohm pin model.
     - supply bench at every corner; project rows psr_0g4, psr_1g,
       psr_2g5 at -4 dB
   * - 28
     - major
     - Magic extracts capacitance only, so the extracted noise figure has
       no gate or rfin route resistance; rfmode=1 models another layout.
     - The layout script works out each gate's resistance from its drawn
       geometry into a gate file, and the noise_rg bench puts it as
       explicit resistors on every extracted unit. The rfin and s2 route
       resistances are worked out from the drawn geometry: the rfin route
       is 0.83 ohm summed over its four paths (0.60 ohm to M1's sources),
       above the 0.5 ohm asked, and stays in the pending list. The rfmode=1
       figures are recorded in the design note, section 8.
     - nf_rg row at every corner
   * - 29
     - minor
     - The CS-output IIP2 was read where the IM2 slope is 1.9, before the
       servo had settled.
     - Tones at -30 and -25 dBm, two windows at 340 and 500 ns, and the
       measurement fails when a slope is more than 0.1 off or the windows
       differ by more than 0.05 dB.
     - twotone bench and its tests; iip2_cs row
   * - 30
     - minor
     - outp carries two bottom plates and outn one, hidden by equal
       estimates.
     - Top plates of C1, C2 and C5 on the outputs, bottom plates on d1, d2
       and csd, and a TopMetal2 dummy on outn: 33.4 and 33.3 fF to ground
       extracted.
     - ac bench on the extracted core (imbalance at 0.4, 1 and 2.5 GHz)
   * - 31
     - minor
     - The source tracking multiplies a rail offset between RS1 or RS2 and
       its replica by 2.1 to 2.5.
     - RS1's vss end and RS2's vdd end run on their own wires to the pins.
     - the drawing and its LVS; no bench injects a rail offset

5. Review of the corner-closing change
======================================

The divider, the new bias and the dropped decap changed the architecture,
so the change was reviewed again against the specification and the plan by
calculation and by 40 simulations of the changed schematic netlists. The
findings and what was done are kept in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix taken
     - Covered by
   * - 32
     - major
     - M1's VDS minus VDSAT under the blocker still -80 mV at tt, 1.14 V,
       105 C, wcs: an 8 % raise of the replica feeds took back most of the
       lower RD.
     - The feed raise was dropped, and RS1, RS2 and their replica drop were
       lowered 10 %. The margin is now -59 mV there (schematic), at
       0.05 dB of noise figure. The budget stays open with that figure.
     - blocker bench margins at every corner and crossing
   * - 33
     - major
     - MP1 and MN1 still leave saturation under the blocker (-23 mV and
       -9 mV at ss_cold).
     - The lower replica drop lowers vg1 and raises vg2. The margins are
       -6 mV and +1 mV at ss_cold and -4 mV and -15 mV at ss_hot on the
       drawn core. The budget stays open with these figures.
     - blocker bench margins
   * - 34
     - major
     - The divider tilts the balance across the band (1.04 dB at 2.5 GHz
       at ss_lv_hot_bcs, 9 to 10 degrees of phase error), and the 1 GHz
       balance leans towards outp.
     - The CS current was raised 5 % to re-centre the 1 GHz balance
       (+0.20 dB at tt on the drawn core). A flatter divider cut the tilt
       to 0.1 dB but cost 1 dB of CS-output IIP2 and was not kept. The ac
       bench prints the imbalance at 0.4, 1 and 2.5 GHz and the phase
       error over the band.
     - ac bench at every corner and crossing
   * - 35
     - major
     - The supply budget (local MIM decoupling) is left open. A damped
       decap of 200 pF with 2.2 ohm in series would give -15 dB at 1 GHz.
     - Recorded as a budget moved: 200 pF of MIM is about 130,000 um2,
       more than the whole core, and the rejection is held by the psr rows
       with the figures of the design note, section 9.4.
     - supply bench, psr rows
   * - 36
     - minor
     - MN1 and MN3B were single 3.05 um fingers against MN0's 4 um
       fingers, so the M2 replica feed fell where the M1 feed rose.
     - Every NMOS mirror device now has 1 um fingers at L = 1 um, with its
       ratio set by finger count.
     - replica_bias schematic; M1 and M2 currents in the design note,
       section 2
   * - 37
     - minor
     - Budgets moved without a record (RD, CG current, RS drop, replica
       current).
     - Recorded in the design note, section 12.
     - design note

6. Review of the model, the records and the faults
==================================================

The Verilog-A model, its fit and bench, the record benches and generator,
and the planted faults were reviewed by reading the code against the
model's equations and by short runs: the model bench at tt, the model alone
in small decks, the model records at tt, the fitting code on corrupted
copies of its files, and two of the faults on patched copies (the model
bench at ss_hot and the servo bench at three corners). The rs_length_stale
fault, the records at ss_cold and ff_cold and a whole sign-off run were not
part of it. The findings and what was done are kept in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix taken
     - Covered by
   * - 38
     - major
     - ``make records-model`` failed on its first record: above 1.6 GHz the
       model's IM3 at -30 dBm lay on the numerical floor of a transient at
       the transistor runs' 12 to 15 ps step (IM3 slopes 2.77 to 2.88), and
       passing points read up to 0.8 dB high.
     - The model runs of the IIP3 and IIP2 records take a 3 ps step. At
       2.4 GHz a 1.5 ps step moves the model's IIP3 by 0.001 dB.
     - ``make records``, model tables in the records folder
   * - 39
     - major
     - The model's IIP3 was flat across the band (about 7.6 to 7.7 dBm at
       tt) while the transistors fall to 5.64 dBm at 2.4 GHz, 2.0 dB
       apart. Its compression at 1 GHz reads -1.98 against -1.30 dBm and its
       imbalance at P1dB -9.2 against -3.5 dB.
     - A zero f3 of the cubic terms, fitted in CI from a second tone pair at
       2.4 and 2.5 GHz (1.90 GHz at tt). The model's IIP3 now falls from
       8.09 to 6.12 dBm from 0.4 to 2.4 GHz, following the transistors at
       0.4 to 0.5 dB. Compression beyond the third order is not modelled,
       and the records give the difference at each transistor point.
     - model bench at every corner, the records' transistor points
   * - 40
     - minor
     - The design note said that the model's IIP3 is that of the worse
       sideband, while it reads 0.4 to 0.6 dB above it at tt, ss_cold and ff_cold. Setting b3_cm to
       zero gives 7.213 dBm at tt, so the gap is the common-mode cubic
       reaching the differential load current through the unequal output
       admittances with its phase lost.
     - The design note now gives that cause and the gap (-0.25 to +0.57 dB
       over the locked corners). The coefficients were not changed.
     - model bench prints both IIP3 figures at every corner
   * - 41
     - minor
     - The pending list and the README still called the model unbuilt.
     - Both rewritten from the whole sign-off run of this change.
     - CI prints the pending list
   * - 42
     - minor
     - The replica_mp2_fingers fault is caught by 0.037 dB (model gain
       2.963 dB at ss_hot against 3 dB).
     - None; the runs are deterministic. To be checked again when the gain
       near ss_hot moves.
     - fault check of the sign-off run

7. Review of the drawn core, the model and the documents
========================================================

The design with its drawn core, model and datasheet was reviewed by
reading the sources and running short benches on a clean clone, and by
``.ci/run`` on a clean clone on a machine without the project's Python
packages. The findings on the circuit, the supply, the servo, mismatch
and CI are kept in the next table with what was done. The findings on the
layout script, the hand resistances, the matching units, the core's area
and the model's fit are taken up with the drawing of the whole IP and the
model work that follows it, and stand in the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix taken
     - Covered by
   * - 43
     - critical
     - The blocker bench judged only settled windows. From the blocker's
       onset at ff_cold the imbalance read 0.918 dB at 120 ns against
       0.575 dB settled, with ``csd`` falling by 0.3 V.
     - The bench steps the blocker on with a 10 ns edge and judges every
       10 ns window from the end of the edge to the settled windows, and
       ``blocker_imbalance`` takes the worse figure. The cause is the CS
       gates following the rise of ``rfin`` (failure note 1.21). R3 was
       lowered to 10.1 kohm, and the project row ``blocker_budget`` holds
       0.8 dB at the locked corners. One crossing stays above it.
     - blocker bench at every corner and crossing; ``blocker_budget``;
       ``make mismatch``
   * - 44
     - major
     - Supply ripple reached the output at -6.47, -6.34 and -5.66 dB of the
       signal at 0.4, 1 and 2.5 GHz, and the rows held only -4 dB.
     - ``supply_filter``: 5 ohm of rppd and 121 pF of MOS decap behind
       2 ohm, feeding every leaf (failure notes 1.11 and 1.23). The rows
       are -8, -15 and -15 dB.
     - supply bench, ``psr_0g4``, ``psr_1g``, ``psr_2g5``
   * - 45
     - major
     - The servo tail MT1 had -2 mV of saturation margin at ss_hot, and the
       loop gain was 20.4 dB at ff_hot.
     - Sense ratio 5/6 against 5/12 of the supply, wider tail and pair at
       0.5 um, rppd RO (failure note 1.24). The servo bench prints every
       device's margin, and the project row ``servo_margin`` holds 50 mV.
     - servo bench at every corner and crossing
   * - 46
     - major
     - Mismatch covered small-signal balance only.
     - ``make mismatch`` runs the blocker, twotone and servo benches over
       the 30 seeds at tt, ff_cold and ff, 1.26 V, -40 C with wcs passives,
       and scratch runs with mismatch in one cell at a time give each
       cell's share (design note, section 9.3).
     - ``make mismatch``, design note table
   * - 47
     - major
     - The stretch noise figure was said to be out of reach of the
       topology, while a CS stage scaled by 1.33 read 3.77 dB.
     - The scaled stage met the stretch target (3.84 dB extracted) but lost
       the CS output's IIP2 at ff_cold and ss_cold in three recorded
       attempts (failure note 1.22). The stage keeps its sizes, and the
       stretch row stays pending with the reason.
     - noise bench, ``nf_stretch``; failure note 1.22
   * - 55
     - major
     - The replica fault was caught by 0.037 dB at one corner, on the
       slowest bench.
     - The fault is aimed at the project row ``balance_1g`` on the ac
       bench (nominal imbalance at 1 GHz at most 1 dB at every corner),
       which reads 1.03 to 1.42 dB with the fault and at most 0.60 dB
       clean at the locked corners (schematic). The servo fault was
       aimed at the 30 um plate, caught by 7 to 15 degrees.
     - fault check of the sign-off run
   * - 58
     - major
     - ``.ci/run`` failed on a machine without matplotlib, which a
       package already on the machine had hidden.
     - ``.ci/run`` makes a fresh virtual environment in ``build/venv`` and
       installs pytest, NumPy and matplotlib into it.
     - ``.ci/run`` on a clean clone
