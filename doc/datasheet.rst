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
of the drawn core in the clean-clone CI run named in section 4.1. The bias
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
servo_ota       255.4     481.0     152.0       888.4       estimate
supply_filter   11,454.4            226.0       11,680.4    estimate
Whole IP                                        92,509.1    estimate
==============  ========  ========  ==========  ==========  ================

The estimate was made by ``doc/area_estimate.py`` from the leaf netlists
that ``make netlist`` writes from the schematics. A transistor counts its
gate area W x L and a per-finger allowance for its contacted source and
drain strips, one strip per finger and one more at the end, each as long
as the finger is wide and 0.38 um across (a 0.16 um contact and 0.11 um
from it to the gate on each side, the kit's layout rules Cnt.a and Cnt.f).
A MIM capacitor counts its plate and a resistor its body, W x L each. Wells,
ties, guard rings, spacing and wiring are not counted. The same count
gives 35,890.0 um2 for ``lna_core``, whose drawing is 2.17 times that. A
drawn ``replica_bias`` and ``servo_ota`` will therefore take more than the
estimate, about 6,260 um2 if they grow by the core's ratio. The supply
filter is a dense array of eight decap units and fourteen resistor
stripes with no signal wiring, and its drawing is estimated at about
17,600 um2 (the units' gate pitch, gate contacts at both finger ends, a
substrate tie between rows and the stripes' contact heads), which would
make the whole IP about 101,800 um2.

4. Figures
==========

4.1 Runs
--------

Every figure comes from one of the runs in the next table. The view
"extracted core" is ``lna_core`` from the extraction of its drawing with
``replica_bias``, ``servo_ota`` and ``supply_filter`` as schematics, and
"schematic" is every cell from its schematic. Both views are transistors
throughout.

================  ============================  ======================  ================  ==============
Run               Command                       Run folder              Written (UTC)     View
================  ============================  ======================  ================  ==============
Locked            ``make locked``, extracted    build/locked/extracted  2026-12-24 01:30  extracted core
                  part
Crossings         ``make crossings``            build/crossings         2026-12-24 01:33  extracted core
Mismatch          ``make mismatch               build/mismatch          2026-12-24 02:06  schematic
                  VIEW=schematic``
Sign-off          ``signoff run`` in CI,        commit 8ba90cf          2026-12-24        extracted core
                  clean clone
Curves            ``make curves``               build/curves            2026-12-24 01:33  extracted core
Blocker sweep     ``make blocker-sweep``        build/blocker_sweep     2026-12-24 02:21  extracted core
Records           ``make records``              build/records           2026-12-23 16:42  model and
                                                                                          extracted core
================  ============================  ======================  ================  ==============

The locked and crossing runs are tabulated corner by corner in the *KOSBAL
Design Note*, sections 9.1 and 9.2, the mismatch run in section 9.3, and
the sign-off run's worst corners in the results table of the repository
overview (*KOSBAL*, section 2). The schematic half of ``make locked`` was
not run for this version. The records were made on the circuit before the
supply filter, the new servo and the shorter R3, and were not run again
(section 7). Note that ``signoff`` labels every figure of these runs
"schematic", because a bench is marked so while any of its cells is
simulated from its schematic.

4.2 Rows of the sign-off
------------------------

The next table gives every row of the sign-off with its limit, the least
and greatest figure over the five locked corners with the figure at tt,
and the least and greatest over the eight crossings, all on the extracted
core. Locked columns come from the locked run and crossing columns from the
crossing run. Rows marked (project) are the project's own, the others the
specification's. A limit marked tt is judged at tt alone. The stretch rows
and function_tt repeat the figures of nf, iip3 and function, so only their
tt figure is given, and balance_mismatch gives the worst of its 30 samples
at tt.

========================  ====  ===============  =============  ======  ==============  =====================  =====================  =====================
Row                       Unit  Limit            Least          tt      Greatest        Crossings, least       Crossings, greatest    Bench figure
========================  ====  ===============  =============  ======  ==============  =====================  =====================  =====================
band                      dB    at most 1        0.527 ff_cold  0.588   0.653 ss_hot    0.531 tt_hv_cold_bcs   0.650 tt_lv_hot_wcs    ac.band_dev_db
s11                       dB    at most -9       -11.30 ff_hot  -11.26  -10.81 ss_hot   -11.25 ss_lv_cold_bcs  -10.88 tt_lv_hot_wcs   ac.s11_max_db
nf                        dB    at most 5.5      3.64 ss_cold   4.37    5.19 ss_hot     3.52 ff_hv_cold_wcs    5.39 ss_lv_hot_bcs     noise.nf_db
nf_stretch (stretch)      dB    at most 4, tt                   4.37                                                                  noise.nf_db
nf_rg (project)           dB    at most 5.5      3.72 ss_cold   4.47    5.27 ff_hot     3.62 ff_hv_cold_wcs    5.47 ss_lv_hot_bcs     noise_rg.nf_db
blocker_imbalance         dB    at most 1        0.266 ff_hot   0.383   0.709 ff_cold   0.148 ss_lv_cold_bcs   0.888 ff_hv_cold_wcs   blocker.imbalance_db
blocker_budget (project)  dB    at most 0.8      0.266 ff_hot   0.383   0.709 ff_cold   0.148 ss_lv_cold_bcs   0.888 ff_hv_cold_wcs   blocker.imbalance_db
iip3                      dBm   at least -5      5.96 ss_cold   7.09    8.38 ff_cold    6.23 ss_lv_hot_bcs     7.84 ff_hv_cold_wcs    twotone.iip3_dbm
iip3_stretch (stretch)    dBm   at least 4, tt                  7.09                                                                  twotone.iip3_dbm
iip2_cs (project)         dBm   at least 16      16.30 ff_cold  17.28   18.83 ff_hot    15.68 ss_lv_cold_bcs   19.31 ff_hv_hot_wcs    twotone.iip2_cs_dbm
servo_pm                  deg   at least 60      74.09 ff_cold  77.38   80.03 ss_hot    74.37 tt_hv_cold_bcs   80.02 tt_lv_hot_wcs    servo.pm_deg
servo_margin (project)    mV    at least 50      55.73 ss_cold  118.94  183.55 ff_cold  56.40 ss_lv_cold_bcs   182.49 ff_hv_cold_wcs  servo.servo_margin_mv
power                     mW    at most 8.5, tt  3.41 ss_cold   4.09    4.86 ff_hot     3.47 ss_lv_cold_bcs    4.76 ff_hv_hot_wcs     power.p_mw
function_tt               dB    at least 3, tt                  4.02                                                                  function.gain_db
function                  dB    at least 3       3.26 ss_hot    4.02    4.62 ff_cold    3.08 ss_lv_hot_bcs     4.81 ff_hv_cold_wcs    function.gain_db
startup                   mV    at most 50       1.00 ff_hot    3.14    5.76 ss_cold    1.41 tt_hv_cold_bcs    4.25 tt_lv_hot_wcs     startup.vcs_err_mv
balance_mismatch          dB    at most 1, tt                   0.778                                                                 balance.imbalance_db
balance_1g (project)      dB    at most 1        0.173 ff_cold  0.303   0.616 ss_hot    0.006 ff_hv_hot_wcs    0.866 ss_lv_hot_bcs    ac.imbalance_1g_db
psr_0g4 (project)         dB    at most -8       -13.23 ss_hot  -12.61  -11.75 ff_cold  -13.15 tt_lv_hot_wcs   -11.90 tt_hv_cold_bcs  supply.psr_0g4_db
psr_1g (project)          dB    at most -15      -18.39 ss_hot  -18.06  -17.51 ff_cold  -18.81 ss_lv_hot_bcs   -17.16 ff_hv_cold_wcs  supply.psr_1g_db
psr_2g5 (project)         dB    at most -15      -25.18 ff_hot  -24.65  -23.91 ss_cold  -26.05 ss_lv_hot_bcs   -23.19 ff_hv_cold_wcs  supply.psr_2g5_db
model_gain                dB    at most 0.5      0.004 ss_hot   0.004   0.015 ff_cold   0.000 tt_lv_hot_wcs    0.018 tt_hv_cold_bcs   model.gain_err_db
model_function (project)  dB    at least 3       3.26 ss_hot    4.01    4.61 ff_cold    3.08 ss_lv_hot_bcs     4.80 ff_hv_cold_wcs    model.model_gain_db
========================  ====  ===============  =============  ======  ==============  =====================  =====================  =====================

The rows mean the following.

- band: largest deviation of the differential current gain from its 1 GHz
  value over 0.4 to 2.5 GHz.
- s11: largest input reflection from the 50 ohm source over 0.4 to 2.5 GHz.
- nf, nf_stretch: noise figure at 1 GHz from ``.noise``. nf_rg adds the
  gate resistance of every drawn unit of M1 to M4, worked out from the
  drawing, because the extraction gives none.
- blocker_imbalance: output imbalance at 1.0 GHz with a -40 dBm tone under
  a -10 dBm blocker at 1.7 GHz, the worst 10 ns window from the end of the
  blocker's 10 ns edge to the settled windows 1.7 us later.
  blocker_budget holds the same figure at 0.8 dB, which keeps 0.2 dB for
  mismatch.
- iip3, iip3_stretch: two-tone IIP3 of the differential output at 1.0 and
  1.1 GHz. iip2_cs is the IIP2 of ``outn`` alone, from the f1 + f2 product
  of the same tones.
- servo_pm: phase margin of the servo loop that holds the common-source
  drains at mid-supply. servo_margin is the least VDS - VDSAT of the servo
  OTA's devices.
- power: supply power at tt, the reference current included.
- function_tt, function: differential current gain at 1 GHz of the whole
  circuit in a transient from power-up, -40 dBm tone.
- startup: error of the common-source drains from mid-supply 20 us after a
  1 us supply ramp.
- balance_mismatch: small-signal output imbalance at 1 GHz, worst of 30
  fixed-seed mismatch samples. balance_1g is the same figure without
  mismatch at every corner.
- psr_0g4, psr_1g, psr_2g5: supply ripple to the differential output
  against the same voltage at the source, at 0.4, 1 and 2.5 GHz (section
  5).
- model_gain, model_function: the Verilog-A model's gain at 1 GHz against
  the transistors', and the model's gain itself (section 7).

Every row of the specification is met wherever it was run, apart from the
stretch noise figure. Three figures of the project miss their limit at one
crossing each: iip2_cs (+15.68 dBm at ss_lv_cold_bcs), blocker_budget
(0.888 dB at ff_hv_cold_wcs), and the plan's 5.2 dB for nf and nf_rg after
the specification (section 8).

4.3 Rows stated on the schematic
--------------------------------

The specification states three rows on the schematic. The schematic view
was run for this version only by the mismatch run, whose nominal runs
without mismatch give them at tt, ff_cold and ff_hv_cold_wcs in the next
table. The other corners were not run on the schematic.

=================  ====  ===========  ======  =======  ==============
Row                Unit  Limit        tt      ff_cold  ff_hv_cold_wcs
=================  ====  ===========  ======  =======  ==============
blocker_imbalance  dB    at most 1    0.425   0.755    0.915
iip3               dBm   at least -5  7.34    8.78     8.16
servo_pm           deg   at least 60  77.54   74.29    75.01
=================  ====  ===========  ======  =======  ==============

4.4 Further figures
-------------------

The benches print further figures that are not rows. They
are given in the next table from the same locked and crossing runs, on the
extracted core.

=================================  ====  ===============  =======  ==============  =====================  =====================
Figure                             Unit  Least            tt       Greatest        Crossings, least       Crossings, greatest
=================================  ====  ===============  =======  ==============  =====================  =====================
Differential current gain at       dB    3.26 ss_hot      4.018    4.621 ff_cold   3.079 ss_lv_hot_bcs    4.814 ff_hv_cold_wcs
1 GHz (ac.gain_1g_db)
Lower 1 dB band edge               GHz   0.07708 ss_hot   0.0862   0.09798 ff_hot  0.07667 ss_hv_hot      0.09929 ff_lv_hot
(ac.f_low_ghz)
Upper 1 dB band edge               GHz   3.031 ss_hot     3.183    3.346 ff_cold   3.039 tt_lv_hot_wcs    3.332 tt_hv_cold_bcs
(ac.f_high_ghz)
Output imbalance over the band     dB    0.3204 ff_cold   0.4722   0.8163 ss_hot   0.1913 ff_hv_cold_wcs  0.9922 ss_lv_hot_bcs
(ac.imbalance_band_db)
Output phase error over the        deg   7.137 ff_cold    8.273    9.558 ss_hot    7.305 tt_hv_cold_bcs   9.475 ss_hv_hot
band (ac.phase_err_band_deg)
Capacitance at rfin, 2.5 GHz       pF    0.7139 ss_hot    0.7257   0.7467 ff_cold  0.7151 ss_hv_hot       0.7424 tt_hv_cold_bcs
(ac.cin_pf)
IIP3 of outp alone                 dBm   -0.2074 ss_cold  0.8154   1.75 ff_hot     0.071 ss_lv_cold_bcs   1.393 ff_hv_hot_wcs
(twotone.iip3_p_dbm)
IIP3 of outn alone                 dBm   0.9538 ss_cold   2.127    3.351 ff_hot    1.28 ss_lv_cold_bcs    3.082 ff_lv_hot
(twotone.iip3_n_dbm)
Blocker imbalance, settled         dB    0.0419 ff_hot    0.1907   0.4145 ff_cold  0.0438 ff_lv_hot       0.7595 ff_hv_cold_wcs
windows (blocker.imbalance_
settled_db)
Servo loop gain (servo.lg_db)      dB    26.13 ff_hot     28.07    29.83 ss_cold   24.98 ss_lv_hot_bcs    31.1 ff_hv_cold_wcs
Supply filter drop                 mV    16.05 ss_cold    16.9     17.55 ff_hot    13.98 ss_lv_cold_bcs   20.21 ff_hv_hot_wcs
(supply.vddf_drop_mv)
=================================  ====  ===============  =======  ==============  =====================  =====================

The differential current gain is that of ``|Ip - In|`` into a 100 ohm
reference per volt of source EMF. The output imbalance is the largest
``|20 log10(|Ip| / |In|)|`` over 0.4 to 2.5 GHz, and the phase error the
largest departure of the two outputs from antiphase over the same band.

4.5 Mismatch
------------

The balance row is judged on 30 fixed-seed mismatch samples at tt, and its
figure is the worst sample, 0.778 dB on the extracted core in the locked
run. The locked run repeats the same 30 seeds at the other locked corners,
with worst samples of 0.660 dB at ff_hot, 0.711 dB at ff_cold, 1.013 dB
at ss_hot and 1.126 dB at ss_cold, where the small-signal imbalance
without mismatch is 0.62 and 0.57 dB. One seed at ss_cold (sample 4) gave
a false operating point in that run (vb3 at -2.08 V), and reads 79 dB.

The mismatch run repeats the blocker, twotone and servo benches over the
same 30 seeds at tt, ff_cold and ff_hv_cold_wcs on the schematic. Its
figures are given in the next table as the nominal run, the mean, the
standard deviation and the worst seed.

==================  ==============  =======  =====  =====  ============
Figure              Corner          Nominal  Mean   Sigma  Worst (seed)
==================  ==============  =======  =====  =====  ============
blocker, dB         tt              0.425    0.470  0.201  0.890 (30)
blocker, dB         ff_cold         0.755    0.772  0.287  1.331 (30)
blocker, dB         ff_hv_cold_wcs  0.915    0.938  0.288  1.476 (30)
iip2_cs, dBm        tt              17.29    17.29  0.348  16.09 (19)
iip2_cs, dBm        ff_cold         16.29    16.19  0.153  15.77 (19)
iip2_cs, dBm        ff_hv_cold_wcs  17.28    17.22  0.284  16.07 (19)
csd error, mV       tt              -3.14    -2.51  5.06   -13.49 (27)
csd error, mV       ff_cold         -1.82    -1.14  5.22   -12.20 (27)
csd error, mV       ff_hv_cold_wcs  -3.54    -2.85  5.24   -14.12 (27)
servo_pm, deg       ff_cold         74.29    74.26  0.409  73.47 (7)
==================  ==============  =======  =====  =====  ============

Every seed holds the blocker figure within 1 dB at tt, but 6 of the 30
seeds miss it at ff_cold and 13 at ff_hv_cold_wcs, and 5 seeds put
iip2_cs below +16 dBm at ff_cold. The servo's phase margin and the csd
error hold at every seed (*KOSBAL Design Note*, section 9.3).

5. Power and supply rejection
=============================

The supply current is 3.44 mA at tt without the supply filter, from the
operating point of the schematic in the *KOSBAL Design Note*, section 2.
Of it, the common-source pair draws 1.61 mA, M1 0.51 mA, M2 0.45 mA, the
replica bias 0.81 mA and the servo 0.039 mA. The filter's drop lowers it
to 3.41 mA. The power row (section 4.2) gives the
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
reads -11.89, -15.17 and -16.23 dB at 0.4, 1 and 2.5 GHz at ff_cold, the
worst locked corner, on the extracted core (locked run). The filter drops 16 to 18 mV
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
   run (``make curves``, build/curves, written 2026-12-24 01:33 UTC),
   extracted core.

.. figure:: datasheet/s11.png
   :width: 90 %

   Figure 2. Input reflection from the 50 ohm source over 0.4 to 2.5 GHz
   at the thirteen corners, with the -9 dB limit dashed. Every corner
   reflects most at 2.5 GHz. Curves run (``make curves``, build/curves,
   written 2026-12-24 01:33 UTC), extracted core.

.. figure:: datasheet/nf.png
   :width: 90 %

   Figure 3. Noise figure from ``.noise`` with the source at 290 K, from
   0.1 to 4.5 GHz at the thirteen corners, with 1 GHz dotted and the
   5.5 dB limit dashed. The specification sets the limit at 1 GHz, and the
   noise figure rises towards both band edges. The highest value at the
   sweep's points inside the band is 5.54 dB at ss_lv_hot_bcs (ss,
   1.14 V, 105 C, bcs passives), where 1 GHz reads 5.39 dB (the CSV's
   nf_band_max_db). The sweep has 20 points a decade. Curves run
   (``make curves``, build/curves, written 2026-12-24 01:33 UTC),
   extracted core.

.. figure:: datasheet/blocker_imbalance.png
   :width: 70 %

   Figure 4. Output imbalance ``20 log10(|Ip| / |In|)`` at 1 GHz with a
   -40 dBm tone against the level of a blocker at 1.7 GHz, in the settled
   windows, at tt and ff_cold, with each corner's small-signal imbalance
   dotted and the 1 dB limit, which applies at -10 dBm, dashed. The row's
   figure, the worse of the onset and settled windows, is the CSV's
   imbalance_db column (0.383 dB at tt and 0.709 dB at ff_cold at
   -10 dBm). At -5 dBm the common-gate devices leave saturation at the
   blocker's peaks, and the smallest VDS of M1 is -0.123 V at tt and
   -0.060 V at ff_cold (blocker.vds1_min_v as printed in the run), so that
   point lies outside the blocker level that the specification states.
   Blocker sweep run (``make blocker-sweep``, build/blocker_sweep, written
   2026-12-24 02:21 UTC), extracted core.

.. figure:: lna_core_layout.png
   :width: 60 %

   Figure 5. The drawn ``lna_core``, 245.81 um by 317.1 um, rendered by
   ``make layout-png`` from the GDS that ``make layout`` writes. The
   drawing is the one signed off in the CI run at commit 8ba90cf. The MIM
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
extracted core at the locked corners (locked run of section 4.1, model
bench).

=======  ==============  ==========  ============  ============  ============  ============
Corner   Gain (dB)       Model gain  IIP3 (dBm)    Model IIP3    IIP2 (dBm)    Model IIP2
                         error (dB)                (dBm)         differential  (dBm)
=======  ==============  ==========  ============  ============  ============  ============
tt       4.018           0.0045      7.09          7.47          20.33         20.90
ss_cold  4.079           0.0109      5.96          6.39          19.73         20.39
ss_hot   3.260           0.0035      6.09          5.83          16.96         17.33
ff_cold  4.621           0.0155      8.38          8.89          21.98         22.74
ff_hot   3.889           0.0098      7.76          8.04          19.28         19.66
=======  ==============  ==========  ============  ============  ============  ============

The specification's row holds the gain error at 0.5 dB at every corner. The
model's IIP2 of each output alone is not claimed, and it models compression
to the third order only.

The long records are made on the model by ``make records`` (model part
run on 2026-12-23 at 16:42 UTC from the fit run ``build/records/fit``, with
the transistor points of the record benches on the extracted core). They
describe the circuit before the supply filter, the new servo and the
shorter R3, and were not run again for this version. The tables and plots
are in ``doc/records/``, each naming its runs. The next table gives the
model against the transistor points.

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
nf_stretch               4.37 dB at tt, unmet. A common-source pair scaled   at most 4 dB at tt,
                         by 1.33 met it (3.84 dB) but lost the common-       stretch row
                         source output's IIP2 below +16 dBm at ff_cold and
                         ss_cold in three attempts (*KOSBAL Failures*, note
                         1.22).
Noise figure budget      nf 5.19 dB at ss_hot, 5.39 dB at ss_lv_hot_bcs;     at most 5.2 dB,
                         nf_rg 5.27 dB at ss_hot and ff_hot, 5.47 dB at      design plan
                         ss_lv_hot_bcs.
iip2_cs at one crossing  +15.68 dBm at ss_lv_cold_bcs, unmet (*KOSBAL        at least +16 dBm,
                         Failures*, note 1.10). The locked corners read      project row
                         +16.30 dBm or more.
Blocker budget at one    0.888 dB at ff_hv_cold_wcs from the onset, 0.760    at most 0.8 dB,
crossing                 dB settled (*KOSBAL Failures*, note 1.21).          project row
Blocker under mismatch   The blocker figure exceeds 1 dB for 6 of the 30     every seed within
                         seeds at ff_cold (1.33 dB worst) and 13 at          1 dB, design plan
                         ff_hv_cold_wcs (1.48 dB), and iip2_cs falls to
                         +15.77 dBm for one seed at ff_cold (mismatch run,
                         schematic, section 4.5).
Balance at the ss        The worst of 30 seeds is 1.126 dB at ss_cold and    the row is judged at
corners                  1.013 dB at ss_hot, and one seed at ss_cold gave a  tt (0.778 dB)
                         false operating point (section 4.5).
Blocker path moves       The common-gate and common-source paths move 0.30   at most 0.5 dB, design
                         to 0.84 dB apart under the blocker at the locked    plan
                         corners and 0.23 to 0.74 dB at the crossings.
                         blocker_imbalance is met everywhere.
CG drain headroom        Under the -10 dBm blocker M1's VDS falls below its  VDS above VDSAT,
                         VDSAT by up to 68 mV (tt_lv_hot_wcs) and by 27 mV   design plan
                         at ss_hot, after three attempts (*KOSBAL
                         Failures*, note 1.9).
Replica feed headroom    Under the blocker the replica feeds leave           saturation, design
                         saturation at the ss corners, MP1 by 13 mV at       plan
                         ss_cold and MN1 by 26 mV at ss_hot (*KOSBAL
                         Failures*, note 1.12).
Servo loop gain          24.98 dB at ss_lv_hot_bcs and 31.1 dB at            25 to 30 dB, design
                         ff_hv_cold_wcs, phase margin 74 degrees or more.    plan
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

The noise figure is held at 1 GHz only. The crossings ran without
mismatch, and the mismatch run was made on the schematic. The blocker is
applied at 1.7 GHz only.
