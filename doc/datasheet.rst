.. ----------------------------------------------------------------------
.. datasheet.rst  Datasheet of the KOSBAL balun-LNA
.. ----------------------------------------------------------------------

=================
KOSBAL Datasheet
=================

1. Description
==============

KOSBAL is an inductorless wideband balun-LNA for IHP SG13G2, built with
sg13_lv devices for a 1.14 to 1.26 V supply. It matches a single-ended
50 ohm input over 0.4 to 2.5 GHz and delivers a balanced differential
current into the virtual ground of a passive current-mode mixer. A
complementary common-gate pair sets the match and drives ``outp``, and a
complementary common-source pair, AC-coupled from the same input, drives
``outn`` in antiphase, so that the noise and distortion of the common-gate
pair cancel in the differential output. Both pairs run in class AB, which
keeps the outputs balanced under a strong blocker. A replica bias set by a
20 uA reference and a servo that holds the common-source drains at
mid-supply are part of the IP.

1.1 Pins
--------

The IP is the ``kosbal`` subcircuit of the top-level SPICE netlist, with
the pins listed in the next table in netlist order.

=====  ==============  ===========================  ==================================================
Pin    Direction       DC level                     Connection
=====  ==============  ===========================  ==================================================
rfin   input           0.42 V at tt                 50 ohm RF input through an off-chip DC block,
                                                    because the pin carries M1's source bias
outp   current output  none inside the IP           mixer virtual ground at mid-supply, AC-coupled
                                                    inside by C1 and C2
outn   current output  none inside the IP           mixer virtual ground at mid-supply, AC-coupled
                                                    inside by C5
iref   bias input      0.37 V at tt                 20 uA reference current into the pin, which
                                                    sinks it to vss through an NMOS diode
vdd    supply          1.14 to 1.26 V               supply, through the IP's own RC filter (section 5)
vss    ground          0 V                          ground
=====  ==============  ===========================  ==================================================

The outputs have no DC path inside the IP, so the mixer sets their DC
level. The rfin level is that of the operating point in the *KOSBAL Design
Note*, section 2. The iref level is the operating point of the schematic at
tt in the power bench's deck, a scratch run that is not one of the recorded
runs of section 4.

2. Operating conditions
=======================

The figures of this datasheet cover the conditions in the next table.

=================================  ======  ======  ======  ====
Condition                          Min     Typ     Max     Unit
=================================  ======  ======  ======  ====
Supply, vdd                        1.14    1.2     1.26    V
Temperature                        -40     27      105     C
Process, sg13_lv devices           ss      tt      ff
Passives, rppd, rhigh, cap_cmim    bcs     typ     wcs
Reference current into iref                20              uA
Band                               0.4             2.5     GHz
=================================  ======  ======  ======  ====

The figures are given at the five locked corners of the specification and
at eight crossing corners, which pair the process, supply, temperature and
passive extremes in the other ways that the specification's ranges allow.
The corners are listed in the next table.

==============  ========  =======  =======  ========  ========
Corner          Set       Process  vdd (V)  Temp (C)  Passives
==============  ========  =======  =======  ========  ========
tt              locked    tt       1.2      27        typ
ss_cold         locked    ss       1.14     -40       wcs
ss_hot          locked    ss       1.14     105       wcs
ff_cold         locked    ff       1.26     -40       bcs
ff_hot          locked    ff       1.26     105       bcs
ss_hv_hot       crossing  ss       1.26     105       wcs
ff_lv_hot       crossing  ff       1.14     105       bcs
tt_lv_hot_wcs   crossing  tt       1.14     105       wcs
tt_hv_cold_bcs  crossing  tt       1.26     -40       bcs
ss_lv_hot_bcs   crossing  ss       1.14     105       bcs
ff_hv_cold_wcs  crossing  ff       1.26     -40       wcs
ss_lv_cold_bcs  crossing  ss       1.14     -40       bcs
ff_hv_hot_wcs   crossing  ff       1.26     105       wcs
==============  ========  =======  =======  ========  ========

Every bench drives and loads the IP in the same way, as the next table
gives.

==================  ==============================================================
Element             Bench value
==================  ==============================================================
Source              50 ohm, through a 100 pF DC block
Pad at rfin         100 fF to ground, an estimate
Load, each output   25 ohm to a mid-supply virtual ground (vdd / 2), in parallel
                    with 250 fF to ground for the mixer switches
Reference           20 uA from vdd into iref, 1 Mohm in parallel
Supply              ideal source at vdd, except in the supply rejection bench
==================  ==============================================================

The source and load resistors are noiseless, and the noise figure is
referred to the source at 290 K. The virtual ground is held from the
supply setting rather than from the vdd pin, so that supply ripple does not
reach the loads.

3. Area
=======

The core ``lna_core`` is drawn, and its area is the bounding box of the
drawing (245.81 um by 317.1 um in the GDS that ``make layout`` writes),
reported as ``lna_core.area_um2`` by ``signoff run`` on the configuration
of the drawn core in the clean-clone CI run at commit b898bde, whose
verdict was ``SIGNOFF PASS``. The bias
cells ``replica_bias`` and ``servo_ota`` and the supply filter
``supply_filter`` are not drawn. Their area is an estimate from their
devices, and the whole IP's area is given in the next table as the drawn
core plus that estimate.

==============  ========  ========  ==========  ==========  ================
Cell            MOS       MIM       Resistors   Total       Basis
                (um2)     (um2)     (um2)       (um2)
==============  ========  ========  ==========  ==========  ================
lna_core                                        77,946      drawn
replica_bias    820.7     800.0     373.6       1,994.3     estimate
servo_ota       110.4     481.0     94.2        685.6       estimate
supply_filter   11,454.4            226.0       11,680.4    estimate
Whole IP                                        92,306.3    estimate
==============  ========  ========  ==========  ==========  ================

The estimate was made by ``doc/area_estimate.py`` from the leaf netlists
that ``make netlist`` writes from the schematics. A transistor counts its
gate area W x L and a per-finger allowance for its contacted source and
drain strips, one strip per finger and one more at the end, each as long
as the finger is wide and 0.38 um across (a 0.16 um contact and 0.11 um
from it to the gate on each side, the kit's layout rules Cnt.a and Cnt.f).
A MIM capacitor counts its plate and a resistor its body, W x L each. Wells,
ties, guard rings, spacing and wiring are not counted. The same count
gives 35,893.4 um2 for ``lna_core``, whose drawing is 2.17 times that. A
drawn ``replica_bias`` and ``servo_ota`` will therefore take more than the
estimate, about 5,820 um2 if they grow by the core's ratio. The supply
filter is a dense array of eight decap units and fourteen resistor
stripes with no signal wiring, and its drawing is estimated at about
17,600 um2 (the units' gate pitch, gate contacts at both finger ends, a
substrate tie between rows and the stripes' contact heads), which would
make the whole IP about 101,400 um2.

4. Figures
==========

4.1 Runs
--------

Every figure comes from one of the runs in the next table. The view
"extracted core" is ``lna_core`` from the extraction of its drawing with
``replica_bias`` and ``servo_ota`` as schematics, and "schematic" is all
three cells from their schematics. Both views are transistors throughout.

================  ============================  ======================  ================  ==============
Run               Command                       Run folder              Written (UTC)     View
================  ============================  ======================  ================  ==============
Locked            ``make locked``               build/locked/extracted  2026-12-23 11:05  extracted core
Locked            ``make locked``               build/locked/schematic  2026-12-23 10:39  schematic
Crossings         ``make crossings``            build/crossings         2026-12-23 10:59  extracted core
Sign-off          ``signoff run`` in CI,        commit b898bde          2026-12-23        extracted core
                  clean clone
Curves            ``make curves``               build/curves            2026-12-23 13:13  extracted core
Blocker sweep     ``make blocker-sweep``        build/blocker_sweep     2026-12-23 13:52  extracted core
Records           ``make records``              build/records           2026-12-23 16:42  model and
                                                                                          extracted core
================  ============================  ======================  ================  ==============

The locked and crossing runs are tabulated corner by corner in the *KOSBAL
Design Note*, sections 9.1 and 9.2, and the sign-off run's worst corners in
the results table of the repository overview (*KOSBAL*, section 2). The
sign-off run's worst-corner figures agree with the locked run's within the
last digit given there, and its verdict was ``SIGNOFF PASS``, the
stretch noise figure printed as missed. Note that ``signoff`` labels every figure of
these runs "schematic", because the bias cells stay schematics.

4.2 Rows of the sign-off
------------------------

The next table gives every row of the sign-off with its limit, the least
and greatest figure over the five locked corners with the figure at tt,
and the least and greatest over the eight crossings, all on the extracted
core. Locked columns come from the locked run and crossing columns from the
crossing run. Rows marked (project) are the project's own, the others the
specification's. A limit marked tt is judged at tt alone. The stretch rows
and function_tt repeat the figures of nf, iip3 and function, so only their
tt figure is given.

======================  ====  ===============  =============  ======  =============  =====================  ====================  =====================
Row                     Unit  Limit            Least          tt      Greatest       Crossings, least       Crossings, greatest   Bench figure
======================  ====  ===============  =============  ======  =============  =====================  ====================  =====================
band                    dB    at most 1        0.530 ff_cold  0.590   0.655 ss_hot   0.535 tt_hv_cold_bcs   0.652 tt_lv_hot_wcs   ac.band_dev_db
s11                     dB    at most -9       -11.28 ff_hot  -11.25  -10.82 ss_hot  -11.22 ss_lv_cold_bcs  -10.89 tt_lv_hot_wcs  ac.s11_max_db
nf                      dB    at most 5.5      3.63 ss_cold   4.35    5.16 ss_hot    3.51 ff_hv_cold_wcs    5.36 ss_lv_hot_bcs    noise.nf_db
nf_stretch (stretch)    dB    at most 4, tt                   4.35                                                                noise.nf_db
                                                              unmet
nf_rg (project)         dB    at most 5.5      3.71 ss_cold   4.45    5.24 ss_hot    3.61 ff_hv_cold_wcs    5.44 ss_lv_hot_bcs    noise_rg.nf_db
blocker_imbalance       dB    at most 1        0.127 ss_hot   0.296   0.535 ff_cold  0.046 ss_lv_cold_bcs   0.883 ff_hv_cold_wcs  blocker.imbalance_db
iip3                    dBm   at least -5      6.08 ss_cold   7.21    8.49 ff_cold   6.33 ss_lv_hot_bcs     7.96 ff_hv_cold_wcs   twotone.iip3_dbm
iip3_stretch (stretch)  dBm   at least 4, tt                  7.21                                                                twotone.iip3_dbm
iip2_cs (project)       dBm   at least 16      16.39 ff_cold  17.83   19.00 ff_hot   15.84 ss_lv_cold_bcs,  19.86 ff_hv_hot_wcs   twotone.iip2_cs_dbm
                                                                                     unmet
servo_pm                deg   at least 60      73.18 ss_cold  78.61   85.43 ff_hot   71.27 ff_hv_cold_wcs   86.78 ss_lv_hot_bcs   servo.pm_deg
power                   mW    at most 8.5, tt  3.45 ss_cold   4.13    4.86 ff_hot    3.50 ss_lv_cold_bcs    4.77 ff_hv_hot_wcs    power.p_mw
function_tt             dB    at least 3, tt                  4.10                                                                function.gain_db
function                dB    at least 3       3.34 ss_hot    4.10    4.70 ff_cold   3.16 ss_lv_hot_bcs     4.91 ff_hv_cold_wcs   function.gain_db
startup                 mV    at most 50       1.49 ss_cold   8.29    15.41 ff_hot   4.29 ss_lv_cold_bcs    14.37 ff_hv_hot_wcs   startup.vcs_err_mv
balance_mismatch        dB    at most 1, tt    0.451 ff_hot   0.587   0.949 ss_cold  not run                not run               balance.imbalance_db,
                                                                                                                                  worst of 30 samples
psr_0g4 (project)       dB    at most -4       -7.00 ss_hot   -6.47   -5.70 ff_cold  -7.38 ss_lv_hot_bcs    -5.45 ff_hv_cold_wcs  supply.psr_0g4_db
psr_1g (project)        dB    at most -4       -6.86 ss_hot   -6.34   -5.57 ff_cold  -7.24 ss_lv_hot_bcs    -5.33 ff_hv_cold_wcs  supply.psr_1g_db
psr_2g5 (project)       dB    at most -4       -6.10 ss_hot   -5.66   -4.98 ff_cold  -6.52 ss_lv_hot_bcs    -4.71 ff_hv_cold_wcs  supply.psr_2g5_db
======================  ====  ===============  =============  ======  =============  =====================  ====================  =====================

The rows mean the following.

- band: largest deviation of the differential current gain from its 1 GHz
  value over 0.4 to 2.5 GHz.
- s11: largest input reflection from the 50 ohm source over 0.4 to 2.5 GHz.
- nf, nf_stretch: noise figure at 1 GHz from ``.noise``. nf_rg adds the
  gate resistance of every drawn unit of M1 to M4, worked out from the
  drawing, because the extraction gives none.
- blocker_imbalance: output imbalance at 1.0 GHz with a -40 dBm tone under
  a -10 dBm blocker at 1.7 GHz.
- iip3, iip3_stretch: two-tone IIP3 of the differential output at 1.0 and
  1.1 GHz. iip2_cs is the IIP2 of ``outn`` alone, from the f1 + f2 product
  of the same tones.
- servo_pm: phase margin of the servo loop that holds the common-source
  drains at mid-supply.
- power: supply power at tt, the reference current included.
- function_tt, function: differential current gain at 1 GHz of the whole
  circuit in a transient from power-up, -40 dBm tone.
- startup: error of the common-source drains from mid-supply 20 us after a
  1 us supply ramp.
- balance_mismatch: small-signal output imbalance at 1 GHz, worst of 30
  fixed-seed mismatch samples.
- psr_0g4, psr_1g, psr_2g5: supply ripple to the differential output
  against the same voltage at the source, at 0.4, 1 and 2.5 GHz (section
  5).

Every row of the specification is met wherever it was run, apart from the
stretch noise figure. The project's iip2_cs misses its limit at one
crossing (section 8).

4.3 Rows stated on the schematic
--------------------------------

The specification states three rows on the schematic. They are given on
the schematic in the next table, from the locked run of the schematic view.
The crossings were not run on the schematic.

=================  ====  ===========  ===============  ======  ===============
Row                Unit  Limit        Least            tt      Greatest
=================  ====  ===========  ===============  ======  ===============
blocker_imbalance  dB    at most 1    0.098 ss_hot     0.330   0.575 ff_cold
iip3               dBm   at least -5  6.30 ss_cold     7.47    8.90 ff_cold
servo_pm           deg   at least 60  73.30 ss_cold    78.73   85.52 ff_hot
=================  ====  ===========  ===============  ======  ===============

4.4 Further figures
-------------------

The ac and twotone benches print further figures that are not rows. They
are given in the next table from the same locked and crossing runs, on the
extracted core.

==============================  ====  ===============  =======  ==============  =====================  =====================
Figure                          Unit  Least            tt       Greatest        Crossings, least       Crossings, greatest
==============================  ====  ===============  =======  ==============  =====================  =====================
Differential current gain at    dB    3.343 ss_hot     4.101    4.707 ff_cold   3.16 ss_lv_hot_bcs     4.907 ff_hv_cold_wcs
1 GHz (ac.gain_1g_db)
Lower 1 dB band edge            GHz   0.07417 ss_hot   0.08284  0.0936 ff_hot   0.07365 ss_hv_hot      0.09503 ff_lv_hot
(ac.f_low_ghz)
Upper 1 dB band edge            GHz   3.029 ss_hot     3.179    3.341 ff_cold   3.037 tt_lv_hot_wcs    3.326 tt_hv_cold_bcs
(ac.f_high_ghz)
Output imbalance over the band  dB    0.2128 ff_cold   0.3801   0.735 ss_hot    0.2235 ff_lv_hot       0.912 ss_lv_hot_bcs
(ac.imbalance_band_db)
Output phase error over the     deg   7.193 ff_cold    8.284    9.528 ss_hot    7.354 tt_hv_cold_bcs   9.454 ss_hv_hot
band (ac.phase_err_band_deg)
Capacitance at rfin, 2.5 GHz    pF    0.7163 ss_hot    0.7284   0.7497 ff_cold  0.7175 ss_hv_hot       0.7452 tt_hv_cold_bcs
(ac.cin_pf)
IIP3 of outp alone              dBm   -0.1397 ss_cold  0.8682   1.786 ff_hot    0.1233 ss_lv_cold_bcs  1.453 ff_hv_hot_wcs
(twotone.iip3_p_dbm)
IIP3 of outn alone              dBm   0.9448 ss_cold   2.116    3.285 ff_hot    1.243 ss_lv_cold_bcs   3.022 ff_lv_hot
(twotone.iip3_n_dbm)
==============================  ====  ===============  =======  ==============  =====================  =====================

The differential current gain is that of ``|Ip - In|`` into a 100 ohm
reference per volt of source EMF. The output imbalance is the largest
``|20 log10(|Ip| / |In|)|`` over 0.4 to 2.5 GHz, and the phase error the
largest departure of the two outputs from antiphase over the same band.

4.5 Mismatch
------------

The balance row is judged on 30 fixed-seed mismatch samples at tt, and its
figure is the worst sample, 0.587 dB on the extracted core in the locked
run and in the sign-off run. The locked run repeats the same 30 seeds at
the other locked corners, with worst samples from 0.451 dB at ff_hot to
0.949 dB at ss_cold, where the small-signal imbalance without mismatch is
already 0.4868 dB (ac.imbalance_1g_db). Only the worst sample of each
corner is recorded, so no mean, standard deviation or distribution of the
samples is given. The crossings were run without mismatch.

5. Power and supply rejection
=============================

The supply current is 3.44 mA at tt, from the operating point of the
schematic in the *KOSBAL Design Note*, section 2. Of it, the common-source
pair draws 1.61 mA, M1 0.51 mA, M2 0.45 mA, the replica bias
0.81 mA and the servo 0.035 mA. The power row (section 4.2) gives the
supply power from the power bench, the average over 5 to 6 us after a 1 us
supply ramp, at every corner.

The supply rejection rows drive a small-signal source in series with the
supply, through a pin model of 1 nH and 0.5 ohm, and compare the
differential output current per volt of ripple with that per volt of
source EMF. The leaves run from an RC filter of the IP's own, 5 ohm of rppd
from the vdd pin and 121 pF of NMOS decap to vss behind 2 ohm of rppd. The
decap and the pin inductance resonate at about 0.46 GHz, and the filter's
resistors overdamp that resonance, so that the ripple at the output falls
steadily from 0.1 to 5 GHz. With the pin model shorted the same bench
reads -11.89, -15.16 and -16.22 dB at 0.4, 1 and 2.5 GHz at ff_cold, the
worst locked corner, on the extracted core. The filter drops 16 to 18 mV
at the locked corners, and with its impedance at RF it lowers the gain at
1 GHz by 0.07 dB (*KOSBAL Design Note*, section 9.4).

An undamped decap on the supply resonates with the feed inductance inside
the band. With 1 nH and 0.5 ohm, a 16 pF MIM decap from vdd to vss raised
the ripple at the output to +1.9 dB against the signal at 1 GHz (*KOSBAL
Failures*, note 1.11, scratch ac runs at tt). Decoupling added on vdd at
the integration can do the same, so the supply path of the integration
should be checked with the supply bench.

6. Curves
=========

The curves are drawn by ``make datasheet-plots`` from the curve and
blocker sweep runs of section 4.1, and each is checked against the figures
that its bench printed. A CSV of each curve's figures is kept beside its
picture.

.. figure:: datasheet/gain_imbalance.png
   :width: 90 %

   Figure 1. Differential current gain against its 1 GHz value from
   10 MHz to 10 GHz with the 1 dB limits and the band edges dashed (top),
   differential current gain over the band (middle) and small-signal
   output imbalance ``20 log10(|Ip| / |In|)`` over the band (bottom), at
   the five locked corners (heavier lines) and the eight crossings. Curves
   run (``make curves``, build/curves, written 2026-12-23 13:13 UTC),
   extracted core.

.. figure:: datasheet/s11.png
   :width: 90 %

   Figure 2. Input reflection from the 50 ohm source over 0.4 to 2.5 GHz
   at the thirteen corners, with the -9 dB limit dashed. Every corner
   reflects most at 2.5 GHz. Curves run (``make curves``, build/curves,
   written 2026-12-23 13:13 UTC), extracted core.

.. figure:: datasheet/nf.png
   :width: 90 %

   Figure 3. Noise figure from ``.noise`` with the source at 290 K, from
   0.1 to 4.5 GHz at the thirteen corners, with 1 GHz dotted and the
   5.5 dB limit dashed. The specification sets the limit at 1 GHz, and the
   noise figure rises towards both band edges. The highest value at the
   sweep's points inside the band is 5.51 dB at 2.24 GHz at ss_lv_hot_bcs
   (ss, 1.14 V, 105 C, bcs passives), where 1 GHz reads 5.36 dB. The
   sweep has 20 points a decade, and its next point, 2.51 GHz, lies just
   outside the band. Interpolated at 2.5 GHz as the noise bench
   interpolates at 1 GHz, the same crossing reads 5.56 dB, a figure
   worked out from the run's spectrum that is not in the CSV. Curves run
   (``make curves``, build/curves, written 2026-12-23 13:13 UTC),
   extracted core.

.. figure:: datasheet/blocker_imbalance.png
   :width: 70 %

   Figure 4. Output imbalance ``20 log10(|Ip| / |In|)`` at 1 GHz with a
   -40 dBm tone against the level of a blocker at 1.7 GHz, at tt and
   ff_cold, with each corner's small-signal imbalance dotted and the 1 dB
   limit, which applies at -10 dBm, dashed. At -5 dBm the common-gate
   devices leave saturation at the blocker's peaks, and the smallest VDS of
   M1 is -0.117 V at tt and -0.050 V at ff_cold (blocker.vds1_min_v as
   printed in the run), so that point lies outside the blocker level that
   the specification states. Blocker
   sweep run (``make blocker-sweep``, build/blocker_sweep, written
   2026-12-23 13:52 UTC), extracted core.

.. figure:: lna_core_layout.png
   :width: 60 %

   Figure 5. The drawn ``lna_core``, 245.81 um by 317.1 um, rendered by
   ``make layout-png`` from the GDS that ``make layout`` writes. The
   drawing is the one signed off in the CI run at commit b898bde. The MIM
   plates, 35,500 um2 by the count of section 3, cover close to half of
   its area.

7. Behavioural model and long records
=====================================

A Verilog-A model of the whole IP, ``model/kosbal.va``, has the pins of
``kosbal`` and drops into the same testbenches. It holds the input
admittance, differential and common-mode Taylor coefficients to the third
order with the coupling networks' low-frequency pole, a zero of the cubic
terms, and the output admittance of each output (*KOSBAL Design Note*,
section 10). Its parameters are fitted at each corner from runs of the
transistors that the sign-off makes. The next table compares it with the
extracted core at the locked corners (sign-off run of section 4.1, commit
b898bde, model bench).

=======  ==============  ==========  ============  ============  ============  ============
Corner   Gain (dB)       Model gain  IIP3 (dBm)    Model IIP3    IIP2 (dBm)    Model IIP2
                         error (dB)                (dBm)         differential  (dBm)
=======  ==============  ==========  ============  ============  ============  ============
tt       4.1005          0.0017      7.21          7.63          19.93         20.46
ss_cold  4.1623          0.0003      6.08          6.54          19.24         19.83
ss_hot   3.3430          0.0007      6.20          5.95          16.79         17.15
ff_cold  4.7070          0.0127      8.49          9.06          21.30         22.00
ff_hot   3.9780          0.0074      7.90          8.23          18.98         19.35
=======  ==============  ==========  ============  ============  ============  ============

The specification's row holds the gain error at 0.5 dB at every corner. The
model's IIP2 of each output alone is not claimed, and it models compression
to the third order only.

The long records are made on the model by ``make records`` (model part
run on 2026-12-23 at 16:42 UTC from the fit run ``build/records/fit``, with
the transistor points of the record benches on the extracted core). The
tables and plots are in ``doc/records/``, each naming its runs. The next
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

.. figure:: records/band.png
   :width: 90 %

   Figure 6. IIP3 (left, lower tone at the frequency shown) and input 1 dB
   compression (right) of the differential output across the band, the
   model as lines and the extracted core as dots, at tt and ss_cold
   (``make records``, 2026-12-23, model and extracted).

.. figure:: records/iip2_imbalance.png
   :width: 90 %

   Figure 7. Wideband IIP2 of the differential output at f2 - f1 (left)
   and f1 + f2 (right) against the output imbalance at 1.05 GHz, the model
   swept as lines at tt and ff_cold and the extracted core at tt with two
   mismatch samples as dots (``make records``, 2026-12-23, model and
   extracted).

8. Not met or not covered
=========================

The items in the next table are not met or not covered, each with its
figure. The figures are on the extracted core, from the locked and
crossing runs unless another source is named.

=======================  ==================================================  ======================
Item                     Figure                                              Target
=======================  ==================================================  ======================
nf_stretch               4.35 dB at tt, unmet (5.16 dB at ss_hot and 5.36    at most 4 dB at tt,
                         dB at ss_lv_hot_bcs). The common-source pair makes  stretch row
                         about 80 % of the added noise, so the target is
                         out of reach of this topology (*KOSBAL Design
                         Review*, finding 5).
iip2_cs at one crossing  +15.84 dBm at ss_lv_cold_bcs, unmet. M4 from 20 to  at least +16 dBm,
                         28 fingers, a flatter output divider and 5 % more   project row
                         common-source current reached +15.86 dBm at best
                         (*KOSBAL Failures*, note 1.10). The locked corners
                         read +16.39 dBm or more.
Blocker path moves       The common-gate and common-source paths move 0.31   at most 0.5 dB, design
                         to 0.82 dB apart under the blocker at the locked    plan
                         corners and up to 0.73 dB at the crossings.
                         blocker_imbalance is met everywhere.
CG drain headroom        Under the -10 dBm blocker M1's VDS falls below its  VDS above VDSAT,
                         VDSAT by up to 60 mV (tt_lv_hot_wcs) and by 20 mV   design plan
                         at ss_hot, after three attempts (*KOSBAL
                         Failures*, note 1.9). At a -5 dBm blocker both
                         common-gate devices leave saturation at tt and
                         ff_cold (figure 4).
Replica feed headroom    Under the blocker the replica feeds leave           saturation, design
                         saturation by a few mV, MP1 by 6 mV at ss_cold and  plan
                         MN1 by 15 mV at ss_hot (*KOSBAL Failures*, note
                         1.12).
rfin route resistance    0.83 ohm summed from the pin to M1's sources (0.60  at most 0.5 ohm,
                         ohm) and to the coupling plates, worked out from    design review
                         the drawn geometry (*KOSBAL Failures*, note 1.14).
                         Extraction gives it no resistance. Scaled from
                         0.18 dB for 2 ohm it costs about 0.05 dB of noise
                         figure, not simulated.
Bias cells not drawn     replica_bias, servo_ota and supply_filter are       the design plan draws
                         simulated from their schematics, and their area is  only the core
                         an estimate (section 3).
=======================  ==================================================  ======================

The noise figure is held at 1 GHz only. The mismatch run covers the
small-signal balance alone, and the crossings ran without mismatch. The
blocker is applied at 1.7 GHz only.
