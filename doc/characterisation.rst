.. ----------------------------------------------------------------------
.. characterisation.rst  CG device sweeps at the split-source bias
.. ----------------------------------------------------------------------

=================================
KOSBAL CG Device Characterisation
=================================

1. Design
=========

The common-gate (CG) stage of the KOSBAL balun LNA is split between two
devices that share the RF input. The NMOS M1 has its source on ``rfin``, a
source resistor RS1 from ``rfin`` to vss and a drain resistor RD1 to vdd. The
PMOS M2 has its source on ``s2``, which is AC-coupled to ``rfin``, a source
resistor RS2 from ``s2`` to vdd and a drain resistor RD2 to vss. All four
resistors are rppd. The body of M1 is vss and the body of M2 is its n-well at
vdd.

Each device carries the bias current I, which drops 0.3 V to 0.4 V across its
source resistor. The gates are driven by rail-referenced replicas that set
vg1 = I·RS1 + VGS1 and vg2 = vdd − I·RS2 − \|VGS2\|.

The input match is set by the real part of the CG input admittance. It is the
sum of gm, gmb and the drain-side term of both devices plus 1/RS1 and 1/RS2.
Each device is therefore sized for gm + gmb of about 8.5 mS at tt, which
leaves about 3 mS for the two source resistors.

2. Requirements
===============

The CG devices are sized against the limits in the following table.

=====================================  =========  =================
Parameter                              Condition  Limit
=====================================  =========  =================
Supply vdd                                        1.14 V to 1.26 V
Gate margin of M1, vdd − vg1           ss_cold    at least 80 mV
Gate margin of M2, vg2 − vss           ss_cold    at least 80 mV
Re(Y) at ``rfin``, complete CG stage   2.5 GHz    near 20 mS
Total ``rfin`` capacitance             2.5 GHz    below 0.65 pF
gm + gmb of each device                tt         8 mS to 9 mS
Bias current I of each device                     0.35 mA to 0.5 mA
Source-resistor drop                              0.3 V to 0.4 V
Channel length L                                  0.13 µm to 0.2 µm
=====================================  =========  =================

The ``rfin`` capacitance limit covers the whole node, so the CG devices must
leave room for the pad, ESD protection, the coupling capacitor and wiring.

3. Recommended Sizes
====================

The following sizes are recommended for the CG devices. Both are built from
2 µm fingers.

======  ============  ====  ====  =======  ====  ======  ==============
Device  Model         L/um  W/um  Fingers  I/mA  drop/V  RS at tt/ohm
======  ============  ====  ====  =======  ====  ======  ==============
M1      sg13_lv_nmos  0.13  104   52       0.50  0.30    600
M2      sg13_lv_pmos  0.13  144   72       0.50  0.30    600
======  ============  ====  ====  =======  ====  ======  ==============

M1 takes the shortest channel and the highest current because that pair
reaches 8.5 mS with the smallest gate area and adds only 0.08 pF to ``rfin``,
while the 0.3 V drop leaves 228 mV of gate margin at ss_cold.

M2 takes the same length, current and drop because it then adds 0.11 pF
through ``s2`` and keeps 204 mV of gate margin at ss_cold, whereas a 0.4 V
drop would leave only 82 mV.

The key figures of the recommended sizes at the three corners are listed in
the next table. They come from the schematic-level run of section 4.

=================================  =====  =======  ======
Quantity                           tt     ss_cold  ff_hot
=================================  =====  =======  ======
M1 VGS (V)                         0.513  0.612    0.399
M1 gm (mS)                         7.76   8.63     7.16
M1 gmb (mS)                        0.74   0.80     0.71
M1 gm/ID (1/V)                     15.5   17.3     14.3
M1 vg1 (V)                         0.813  0.912    0.699
M1 margin vdd - vg1 (mV)           387    228      561
M2 VGS magnitude (V)               0.529  0.636    0.403
M2 gm (mS)                         7.51   8.61     6.64
M2 gmb (mS)                        0.99   1.07     0.95
M2 gm/ID (1/V)                     15.0   17.2     13.3
M2 vg2 (V)                         0.371  0.204    0.557
M2 margin vg2 - vss (mV)           371    204      557
Re(Y) of M1 with RS1 at rfin (mS)  10.71  11.47    10.21
C of M1 with RS1 at rfin (pF)      0.080  0.085    0.077
Re(Y) of M2 with RS2 at s2 (mS)    10.61  11.72    9.79
C of M2 with RS2 at s2 (pF)        0.114  0.115    0.112
Re(Y) of both (mS)                 21.32  23.20    20.01
C of both (pF)                     0.194  0.201    0.189
=================================  =====  =======  ======

4. Testbenches
==============

Every figure in this document comes from schematic-level simulation with the
device models of the IHP SG13G2 PDK (sg13_lv_nmos and sg13_lv_pmos in PSP 103,
rppd in R3) in ngspice 45. Layout parasitics are not included. The tables
were produced by the following command, run from the repository root.

.. code-block:: sh

   tclsh char/run.tcl /tmp/work_char

The script writes one folder per corner and the collected table
``characterisation.txt`` into the given folder. It stops with a non-zero exit
status when ngspice is missing, a model file is missing, a deck reports an
error or a row is absent.

The corners are defined in the next table.

=======  ======  ========  =========  =====  =====
Corner   MOS     Resistor  Capacitor  vdd/V  T/°C
=======  ======  ========  =========  =====  =====
tt       mos_tt  res_typ   cap_typ    1.20   27
ss_cold  mos_ss  res_wcs   cap_wcs    1.14   −40
ff_hot   mos_ff  res_bcs   cap_bcs    1.26   105
=======  ======  ========  =========  =====  =====

The grid contains every combination of L in {0.13, 0.16, 0.2} µm, I in
{0.35, 0.45, 0.5} mA and a drop of 0.3 V or 0.4 V.

4.1 Width Search
----------------

The width is chosen at tt by ``char/cg_size.sp`` for every point of the grid
and is then kept at all corners. The devices are built from 2 µm fingers. A
bisection over the finger count, from 1 to 255, picks the count whose
gm + gmb lies nearest 8.5 mS.

4.2 Device Bias
---------------

``char/cg_device.sp`` places each device at its CG bias. The NMOS drain is
held at vdd − drop and the PMOS drain at the drop. An ideal current source
pulls I through the source, and the gate is stepped from the control section
until the source sits at the drop within 10 µV. The gate voltage found in
this way is the replica output vg1 or vg2. The PMOS VGS and Vth are reported
as magnitudes.

The inversion coefficient is estimated from gm/ID with a slope factor n = 1.3
and UT = kT/q at the corner temperature. ::

   IC = ((2/(n·UT·gm/ID) − 1)² − 1)/4

4.3 Input Admittance
--------------------

``char/cg_input.sp`` places RS1 and RS2 at the source of each device. They are
2 µm wide rppd resistors whose length gives drop/I at the typical sheet
resistance of 260 ohm per square. A replica of each resistor, fed with I,
sets the source voltage that the gate search aims for. Each device therefore carries I at
every corner, while the drop follows the resistor corner. An AC source is
applied to ``rfin`` and to ``s2`` through a 1 F coupling capacitor, and
Re(Y) and C = Im(Y)/(2πf) are read at 2.5 GHz. The CRS column is the
capacitance of one source resistor alone, taken from its replica in the same
way.

The drains are held by ideal sources, so the drain-side term appears as gds.
A drain resistor RD lowers the device part of Re(Y) from gm + gmb + gds to
(gm + gmb + gds)/(1 + gds·RD).

5. Results
==========

5.1 Gate Margin at ss_cold
--------------------------

Every point of the grid meets the 80 mV gate margin at ss_cold for both
devices with the widths of section 4.1. The drop sets most of the margin. The
next table lists the smallest margin over the three currents at each length
and drop.

====  ======  ============  ============
L/um  drop/V  M1 margin/mV  M2 margin/mV
====  ======  ============  ============
0.13  0.30    228           204
0.13  0.40    106           82
0.16  0.30    255           222
0.16  0.40    132           104
0.20  0.30    285           237
0.20  0.40    163           120
====  ======  ============  ============

A 0.3 V drop leaves at least 204 mV for both devices at every length and
current. With a 0.4 V drop the margin shrinks to 82 mV for M2 at
L = 0.13 µm and 0.5 mA, and to 100 mV to 106 mV for M2 at 0.13 µm and
0.45 mA, M2 at 0.16 µm and 0.5 mA and M1 at 0.13 µm and 0.5 mA.

5.2 Capacitance at rfin
-----------------------

The next table gives the capacitance that both CG devices with their source
resistors add to ``rfin`` at ss_cold with a 0.3 V drop.

====  ===============  ===============  ===============
L/um  C at 0.35 mA/pF  C at 0.45 mA/pF  C at 0.50 mA/pF
====  ===============  ===============  ===============
0.13  0.449            0.242            0.201
0.16  0.544            0.319            0.266
0.20  0.698            0.430            0.364
====  ===============  ===============  ===============

L = 0.13 µm keeps the CG share of the ``rfin`` capacitance smallest at every
current. M2 contributes most of it because its width grows with L, while the
width of M1 stays near 104 µm at 0.5 mA. At L = 0.2 µm and 0.35 mA the CG
devices alone take 0.70 pF, more than the whole ``rfin`` budget. Each source
resistor adds only 0.6 fF to 1.1 fF.

5.3 Input Conductance
---------------------

Re(Y) of the complete CG stage stays between 19.31 mS and 21.32 mS at tt
over the whole grid. It moves to 22.27 mS to 23.20 mS at ss_cold and to
16.95 mS to 20.01 mS at ff_hot. The widths are fixed at tt, and gm at a
fixed current rises as the temperature falls. The recommended pair spans
20.01 mS at ff_hot to 23.20 mS at ss_cold.

5.4 Tables at tt
----------------

The next table lists the NMOS operating points at tt.

====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========
L/um  I/mA  drop/V  W/um  VGS/V  Vth/V  gm/mS  gmb/mS  gds/mS  gm/ID  IC    vg1/V  margin/mV
====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========
0.13  0.35  0.30    250   0.447  0.481  7.76   0.75    0.470   22.2   0.46  0.747  453
0.13  0.35  0.40    286   0.465  0.491  7.76   0.75    0.658   22.2   0.46  0.865  335
0.13  0.45  0.30    130   0.493  0.481  7.77   0.74    0.524   17.3   1.25  0.793  407
0.13  0.45  0.40    136   0.515  0.491  7.77   0.75    0.692   17.3   1.25  0.915  285
0.13  0.50  0.30    104   0.513  0.481  7.76   0.74    0.535   15.5   1.76  0.813  387
0.13  0.50  0.40    104   0.538  0.491  7.76   0.75    0.683   15.5   1.75  0.938  262
0.16  0.35  0.30    228   0.422  0.448  7.69   0.81    0.437   22.0   0.48  0.722  478
0.16  0.35  0.40    260   0.440  0.458  7.70   0.80    0.614   22.0   0.47  0.840  360
0.16  0.45  0.30    126   0.465  0.448  7.70   0.80    0.485   17.1   1.28  0.765  435
0.16  0.45  0.40    130   0.488  0.458  7.70   0.80    0.639   17.1   1.28  0.888  312
0.16  0.50  0.30    102   0.485  0.448  7.70   0.81    0.494   15.4   1.80  0.785  415
0.16  0.50  0.40    100   0.511  0.458  7.68   0.81    0.626   15.4   1.82  0.911  289
0.20  0.35  0.30    234   0.393  0.412  7.68   0.83    0.406   21.9   0.48  0.693  507
0.20  0.35  0.40    260   0.411  0.422  7.68   0.82    0.565   21.9   0.48  0.811  389
0.20  0.45  0.30    130   0.436  0.412  7.68   0.83    0.445   17.1   1.30  0.736  464
0.20  0.45  0.40    132   0.459  0.422  7.66   0.82    0.579   17.0   1.30  0.859  341
0.20  0.50  0.30    104   0.456  0.412  7.66   0.83    0.449   15.3   1.83  0.756  444
0.20  0.50  0.40    104   0.480  0.422  7.68   0.83    0.571   15.4   1.81  0.880  320
====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========

The next table lists the PMOS operating points at tt.

====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========
L/um  I/mA  drop/V  W/um  VGS/V  Vth/V  gm/mS  gmb/mS  gds/mS  gm/ID  IC    vg2/V  margin/mV
====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========
0.13  0.35  0.30    366   0.457  0.455  7.49   1.01    0.378   21.4   0.54  0.443  443
0.13  0.35  0.40    406   0.476  0.477  7.50   1.00    0.421   21.4   0.54  0.324  324
0.13  0.45  0.30    178   0.508  0.455  7.50   0.99    0.417   16.7   1.40  0.392  392
0.13  0.45  0.40    194   0.528  0.477  7.52   0.99    0.482   16.7   1.39  0.272  272
0.13  0.50  0.30    144   0.529  0.456  7.51   0.99    0.434   15.0   1.94  0.371  371
0.13  0.50  0.40    154   0.550  0.477  7.51   0.98    0.506   15.0   1.94  0.250  250
0.16  0.35  0.30    436   0.459  0.447  7.41   1.09    0.227   21.2   0.57  0.441  441
0.16  0.35  0.40    480   0.476  0.465  7.43   1.06    0.264   21.2   0.56  0.324  324
0.16  0.45  0.30    228   0.507  0.447  7.42   1.08    0.260   16.5   1.45  0.393  393
0.16  0.45  0.40    246   0.524  0.465  7.45   1.06    0.316   16.5   1.43  0.276  276
0.16  0.50  0.30    184   0.527  0.447  7.41   1.08    0.273   14.8   2.02  0.373  373
0.16  0.50  0.40    198   0.545  0.466  7.44   1.06    0.337   14.9   2.00  0.255  255
0.20  0.35  0.30    510   0.457  0.437  7.36   1.13    0.143   21.0   0.59  0.443  443
0.20  0.35  0.40    510   0.476  0.454  7.23   1.08    0.176   20.7   0.63  0.324  324
0.20  0.45  0.30    278   0.503  0.438  7.37   1.13    0.172   16.4   1.48  0.397  397
0.20  0.45  0.40    300   0.519  0.454  7.41   1.10    0.220   16.5   1.46  0.281  281
0.20  0.50  0.30    228   0.522  0.438  7.37   1.13    0.183   14.8   2.05  0.378  378
0.20  0.50  0.40    244   0.539  0.455  7.41   1.10    0.239   14.8   2.02  0.261  261
====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========

The next table lists the input admittance at tt. ReY1 and C1 belong to M1
with RS1 at ``rfin``, ReY2 and C2 to M2 with RS2 at ``s2``, and ReY and C are
the sums.

====  ====  ======  =======  =====  =======  =====  ======  ======  =====
L/um  I/mA  drop/V  ReY1/mS  C1/pF  ReY2/mS  C2/pF  CRS/fF  ReY/mS  C/pF
====  ====  ======  =======  =====  =======  =====  ======  ======  =====
0.13  0.35  0.30    10.15    0.171  10.05    0.260  0.8     20.19   0.431
0.13  0.35  0.40    10.04    0.196  9.80     0.285  1.1     19.84   0.481
0.13  0.45  0.30    10.54    0.096  10.41    0.137  0.6     20.95   0.233
0.13  0.45  0.40    10.34    0.102  10.12    0.148  0.8     20.45   0.251
0.13  0.50  0.30    10.71    0.080  10.61    0.114  0.6     21.32   0.194
0.13  0.50  0.40    10.45    0.081  10.25    0.121  0.7     20.70   0.202
0.16  0.35  0.30    10.10    0.165  9.90     0.352  0.8     20.00   0.518
0.16  0.35  0.40    10.00    0.191  9.64     0.384  1.1     19.64   0.574
0.16  0.45  0.30    10.50    0.102  10.27    0.204  0.6     20.76   0.306
0.16  0.45  0.40    10.27    0.108  9.95     0.218  0.8     20.22   0.326
0.16  0.50  0.30    10.68    0.087  10.43    0.170  0.6     21.11   0.256
0.16  0.50  0.40    10.36    0.088  10.09    0.181  0.7     20.45   0.269
0.20  0.35  0.30    10.08    0.184  9.80     0.478  0.8     19.89   0.662
0.20  0.35  0.40    9.95     0.208  9.36     0.479  1.1     19.31   0.688
0.20  0.45  0.30    10.45    0.119  10.17    0.294  0.6     20.62   0.413
0.20  0.45  0.40    10.19    0.125  9.86     0.315  0.8     20.05   0.440
0.20  0.50  0.30    10.61    0.102  10.36    0.250  0.6     20.97   0.351
0.20  0.50  0.40    10.34    0.105  10.00    0.266  0.7     20.33   0.371
====  ====  ======  =======  =====  =======  =====  ======  ======  =====

5.5 Tables at ss_cold
---------------------

The next table lists the NMOS operating points at ss_cold.

====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========
L/um  I/mA  drop/V  W/um  VGS/V  Vth/V  gm/mS  gmb/mS  gds/mS  gm/ID  IC    vg1/V  margin/mV
====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========
0.13  0.35  0.30    250   0.553  0.548  8.87   0.81    0.488   25.3   0.77  0.853  287
0.13  0.35  0.40    286   0.570  0.558  9.01   0.82    0.668   25.8   0.72  0.970  170
0.13  0.45  0.30    130   0.594  0.548  8.59   0.79    0.493   19.1   2.02  0.894  246
0.13  0.45  0.40    136   0.614  0.558  8.79   0.81    0.630   19.5   1.88  1.014  126
0.13  0.50  0.30    104   0.612  0.548  8.63   0.80    0.487   17.3   2.70  0.912  228
0.13  0.50  0.40    104   0.634  0.558  8.75   0.81    0.607   17.5   2.60  1.034  106
0.16  0.35  0.30    228   0.529  0.524  8.83   0.89    0.459   25.2   0.78  0.829  311
0.16  0.35  0.40    260   0.546  0.534  8.97   0.90    0.633   25.6   0.74  0.946  194
0.16  0.45  0.30    126   0.567  0.524  8.65   0.88    0.472   19.2   1.97  0.867  273
0.16  0.45  0.40    130   0.588  0.534  8.79   0.89    0.605   19.5   1.88  0.988  152
0.16  0.50  0.30    102   0.585  0.524  8.68   0.89    0.469   17.4   2.66  0.885  255
0.16  0.50  0.40    100   0.608  0.534  8.71   0.89    0.584   17.4   2.63  1.008  132
0.20  0.35  0.30    234   0.499  0.493  8.96   0.93    0.434   25.6   0.74  0.799  341
0.20  0.35  0.40    260   0.517  0.503  9.04   0.93    0.595   25.8   0.71  0.917  223
0.20  0.45  0.30    130   0.537  0.493  8.79   0.92    0.449   19.5   1.88  0.837  303
0.20  0.45  0.40    132   0.558  0.503  8.85   0.92    0.575   19.7   1.84  0.958  182
0.20  0.50  0.30    104   0.555  0.493  8.76   0.92    0.446   17.5   2.59  0.855  285
0.20  0.50  0.40    104   0.577  0.503  8.80   0.92    0.562   17.6   2.55  0.977  163
====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========

The next table lists the PMOS operating points at ss_cold.

====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========
L/um  I/mA  drop/V  W/um  VGS/V  Vth/V  gm/mS  gmb/mS  gds/mS  gm/ID  IC    vg2/V  margin/mV
====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========
0.13  0.35  0.30    366   0.576  0.561  9.26   1.16    0.488   26.4   0.65  0.264  264
0.13  0.35  0.40    406   0.596  0.582  9.19   1.15    0.553   26.3   0.67  0.144  144
0.13  0.45  0.30    178   0.619  0.561  8.75   1.09    0.517   19.4   1.91  0.221  221
0.13  0.45  0.40    194   0.640  0.582  8.72   1.08    0.615   19.4   1.93  0.100  100
0.13  0.50  0.30    144   0.636  0.561  8.61   1.07    0.530   17.2   2.72  0.204  204
0.13  0.50  0.40    154   0.658  0.582  8.55   1.06    0.640   17.1   2.77  0.082  82
0.16  0.35  0.30    436   0.560  0.537  9.04   1.25    0.296   25.8   0.71  0.280  280
0.16  0.35  0.40    480   0.577  0.555  9.01   1.22    0.356   25.7   0.73  0.163  163
0.16  0.45  0.30    228   0.600  0.537  8.63   1.19    0.328   19.2   1.99  0.240  240
0.16  0.45  0.40    246   0.618  0.555  8.61   1.16    0.415   19.1   2.00  0.122  122
0.16  0.50  0.30    184   0.618  0.537  8.48   1.16    0.340   17.0   2.84  0.222  222
0.16  0.50  0.40    198   0.636  0.555  8.48   1.14    0.439   17.0   2.84  0.104  104
0.20  0.35  0.30    510   0.547  0.520  8.91   1.29    0.191   25.4   0.76  0.293  293
0.20  0.35  0.40    510   0.566  0.536  8.66   1.23    0.245   24.7   0.85  0.174  174
0.20  0.45  0.30    278   0.586  0.520  8.55   1.24    0.222   19.0   2.04  0.254  254
0.20  0.45  0.40    300   0.602  0.536  8.56   1.21    0.300   19.0   2.04  0.138  138
0.20  0.50  0.30    228   0.603  0.520  8.45   1.22    0.234   16.9   2.87  0.237  237
0.20  0.50  0.40    244   0.620  0.536  8.45   1.19    0.322   16.9   2.87  0.120  120
====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========

The next table lists the input admittance at ss_cold.

====  ====  ======  =======  =====  =======  =====  ======  ======  =====
L/um  I/mA  drop/V  ReY1/mS  C1/pF  ReY2/mS  C2/pF  CRS/fF  ReY/mS  C/pF
====  ====  ======  =======  =====  =======  =====  ======  ======  =====
0.13  0.35  0.30    11.22    0.182  11.95    0.267  0.8     23.17   0.449
0.13  0.35  0.40    11.33    0.210  11.64    0.294  1.1     22.98   0.504
0.13  0.45  0.30    11.27    0.103  11.71    0.139  0.6     22.97   0.242
0.13  0.45  0.40    11.32    0.110  11.40    0.151  0.8     22.72   0.261
0.13  0.50  0.30    11.47    0.085  11.72    0.115  0.6     23.20   0.201
0.13  0.50  0.40    11.37    0.086  11.36    0.123  0.7     22.72   0.209
0.16  0.35  0.30    11.23    0.179  11.63    0.364  0.8     22.86   0.544
0.16  0.35  0.40    11.33    0.208  11.33    0.398  1.1     22.66   0.606
0.16  0.45  0.30    11.39    0.111  11.50    0.208  0.6     22.88   0.319
0.16  0.45  0.40    11.36    0.117  11.17    0.224  0.8     22.53   0.341
0.16  0.50  0.30    11.58    0.093  11.49    0.173  0.6     23.08   0.266
0.16  0.50  0.40    11.37    0.094  11.16    0.185  0.7     22.54   0.279
0.20  0.35  0.30    11.38    0.202  11.44    0.497  0.8     22.81   0.698
0.20  0.35  0.40    11.39    0.231  10.88    0.500  1.1     22.27   0.731
0.20  0.45  0.30    11.54    0.130  11.37    0.301  0.6     22.91   0.430
0.20  0.45  0.40    11.41    0.136  11.06    0.324  0.8     22.47   0.460
0.20  0.50  0.30    11.67    0.109  11.42    0.255  0.6     23.08   0.364
0.20  0.50  0.40    11.47    0.112  11.07    0.272  0.7     22.54   0.384
====  ====  ======  =======  =====  =======  =====  ======  ======  =====

5.6 Tables at ff_hot
--------------------

The next table lists the NMOS operating points at ff_hot.

====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========
L/um  I/mA  drop/V  W/um  VGS/V  Vth/V  gm/mS  gmb/mS  gds/mS  gm/ID  IC    vg1/V  margin/mV
====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========
0.13  0.35  0.30    250   0.325  0.393  6.75   0.69    0.414   19.3   0.27  0.625  635
0.13  0.35  0.40    286   0.343  0.403  6.76   0.68    0.576   19.3   0.27  0.743  517
0.13  0.45  0.30    130   0.377  0.393  7.12   0.71    0.487   15.8   0.73  0.677  583
0.13  0.45  0.40    136   0.400  0.403  7.04   0.70    0.653   15.7   0.77  0.800  460
0.13  0.50  0.30    104   0.399  0.393  7.16   0.71    0.510   14.3   1.07  0.699  561
0.13  0.50  0.40    104   0.425  0.403  7.05   0.70    0.665   14.1   1.13  0.825  435
0.16  0.35  0.30    228   0.300  0.354  6.65   0.73    0.386   19.0   0.30  0.600  660
0.16  0.35  0.40    260   0.318  0.365  6.67   0.72    0.540   19.1   0.30  0.718  542
0.16  0.45  0.30    126   0.349  0.354  6.90   0.74    0.448   15.3   0.83  0.649  611
0.16  0.45  0.40    130   0.373  0.365  6.82   0.73    0.597   15.2   0.87  0.773  487
0.16  0.50  0.30    102   0.371  0.354  6.91   0.74    0.465   13.8   1.21  0.671  589
0.16  0.50  0.40    100   0.399  0.365  6.79   0.73    0.601   13.6   1.28  0.799  461
0.20  0.35  0.30    234   0.272  0.314  6.55   0.74    0.359   18.7   0.33  0.572  688
0.20  0.35  0.40    260   0.291  0.325  6.56   0.73    0.496   18.7   0.33  0.691  569
0.20  0.45  0.30    130   0.323  0.314  6.69   0.74    0.407   14.9   0.93  0.623  637
0.20  0.45  0.40    132   0.347  0.325  6.63   0.73    0.534   14.7   0.96  0.747  513
0.20  0.50  0.30    104   0.346  0.314  6.68   0.74    0.417   13.4   1.36  0.646  614
0.20  0.50  0.40    104   0.371  0.325  6.65   0.74    0.535   13.3   1.38  0.771  489
====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========

The next table lists the PMOS operating points at ff_hot.

====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========
L/um  I/mA  drop/V  W/um  VGS/V  Vth/V  gm/mS  gmb/mS  gds/mS  gm/ID  IC    vg2/V  margin/mV
====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========
0.13  0.35  0.30    366   0.320  0.338  6.20   0.91    0.304   17.7   0.44  0.640  640
0.13  0.35  0.40    406   0.339  0.360  6.24   0.89    0.334   17.8   0.43  0.521  521
0.13  0.45  0.30    178   0.380  0.338  6.51   0.94    0.346   14.5   1.03  0.580  580
0.13  0.45  0.40    194   0.400  0.360  6.56   0.92    0.392   14.6   1.00  0.460  460
0.13  0.50  0.30    144   0.403  0.338  6.64   0.95    0.364   13.3   1.38  0.557  557
0.13  0.50  0.40    154   0.424  0.360  6.66   0.94    0.416   13.3   1.37  0.436  436
0.16  0.35  0.30    436   0.337  0.341  6.19   0.98    0.180   17.7   0.45  0.623  623
0.16  0.35  0.40    480   0.353  0.360  6.23   0.96    0.206   17.8   0.43  0.507  507
0.16  0.45  0.30    228   0.393  0.341  6.47   1.01    0.212   14.4   1.06  0.567  567
0.16  0.45  0.40    246   0.410  0.360  6.51   0.99    0.250   14.5   1.03  0.450  450
0.16  0.50  0.30    184   0.416  0.342  6.55   1.02    0.225   13.1   1.45  0.544  544
0.16  0.50  0.40    198   0.434  0.360  6.59   1.00    0.269   13.2   1.42  0.426  426
0.20  0.35  0.30    510   0.344  0.338  6.18   1.02    0.112   17.6   0.45  0.616  616
0.20  0.35  0.40    510   0.364  0.355  6.11   0.97    0.133   17.5   0.48  0.496  496
0.20  0.45  0.30    278   0.397  0.339  6.42   1.05    0.137   14.3   1.08  0.563  563
0.20  0.45  0.40    300   0.413  0.356  6.47   1.02    0.169   14.4   1.05  0.447  447
0.20  0.50  0.30    228   0.420  0.339  6.51   1.07    0.147   13.0   1.48  0.540  540
0.20  0.50  0.40    244   0.436  0.356  6.55   1.03    0.185   13.1   1.44  0.424  424
====  ====  ======  ====  =====  =====  =====  ======  ======  =====  ====  =====  =========

The next table lists the input admittance at ff_hot.

====  ====  ======  =======  =====  =======  =====  ======  ======  =====
L/um  I/mA  drop/V  ReY1/mS  C1/pF  ReY2/mS  C2/pF  CRS/fF  ReY/mS  C/pF
====  ====  ======  =======  =====  =======  =====  ======  ======  =====
0.13  0.35  0.30    9.14     0.166  8.70     0.253  0.8     17.84   0.420
0.13  0.35  0.40    8.97     0.190  8.44     0.277  1.1     17.42   0.467
0.13  0.45  0.30    9.97     0.092  9.46     0.134  0.6     19.42   0.227
0.13  0.45  0.40    9.62     0.098  9.13     0.145  0.8     18.75   0.243
0.13  0.50  0.30    10.21    0.077  9.79     0.112  0.6     20.01   0.189
0.13  0.50  0.40    9.77     0.078  9.40     0.118  0.7     19.17   0.196
0.16  0.35  0.30    9.05     0.160  8.64     0.340  0.8     17.69   0.500
0.16  0.35  0.40    8.89     0.182  8.37     0.369  1.1     17.26   0.552
0.16  0.45  0.30    9.74     0.097  9.35     0.199  0.6     19.09   0.296
0.16  0.45  0.40    9.38     0.102  9.00     0.212  0.8     18.38   0.314
0.16  0.50  0.30    9.96     0.083  9.64     0.166  0.6     19.60   0.249
0.16  0.50  0.40    9.48     0.083  9.26     0.177  0.7     18.74   0.261
0.20  0.35  0.30    8.94     0.176  8.60     0.459  0.8     17.54   0.635
0.20  0.35  0.40    8.75     0.197  8.20     0.459  1.1     16.95   0.656
0.20  0.45  0.30    9.50     0.113  9.27     0.286  0.6     18.77   0.399
0.20  0.45  0.40    9.12     0.118  8.93     0.306  0.8     18.05   0.424
0.20  0.50  0.30    9.67     0.097  9.57     0.244  0.6     19.24   0.341
0.20  0.50  0.40    9.27     0.100  9.17     0.259  0.7     18.44   0.359
====  ====  ======  =======  =====  =======  =====  ======  ======  =====

6. Limitations
==============

Only tt, ss_cold and ff_hot were simulated. The cross corners sf and fs and
device mismatch were not run, and they can take part of the margin at a
0.4 V drop.

The PMOS search reached the top of its range (255 fingers, 510 µm) at
L = 0.2 µm and 0.35 mA. There gm + gmb is 8.49 mS with a 0.3 V drop and
8.31 mS with a 0.4 V drop.

Devices of this width carry diffusion and wiring capacitance that the
schematic does not show, so the layout will add to the ``rfin`` figures.
