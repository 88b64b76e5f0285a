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
