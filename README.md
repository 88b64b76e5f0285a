<!-- ------------------------------------------------------------------
     README.md  KOSBAL balun-LNA, results and how to run
     ------------------------------------------------------------------ -->

# KOSBAL

KOSBAL is an inductorless wideband balun-LNA for IHP SG13G2 (sg13_lv devices,
1.14 to 1.26 V). It matches a single-ended 50 ohm antenna input and delivers a
balanced differential current into a passive current-mode mixer. A
complementary common-gate pair matches the input and drives `outp`, and a
complementary common-source pair drives `outn` in antiphase, so that the noise
and distortion of the common-gate pair cancel in the differential output. Both
pairs run in class AB, which keeps the outputs balanced under a strong blocker.

## 1. Block diagram

The top level `kosbal` instantiates four leaf cells, drawn as xschem
schematics. `lna_core` is also drawn in layout, and every sign-off bench
simulates its extracted netlist. The supply pin `vdd` feeds only
`supply_filter` (5 ohm of rppd, then 121 pF of MOS decap behind 2 ohm),
and the other three cells run from its output `vddf`.

```
                 +------------------------------------------+
   rfin -------->| lna_core (drawn)                         |----> outp
   (50 ohm)      |  M1/M2 common gate, RS1 RS2 RD1 RD2, C0  |
                 |  M3/M4 common source, C3 C4 R3 R4,       |----> outn
                 |  C5 with Csh as the CS output divider    |
                 +---^-----^-----^-----^-----------^--------+
                  vg1|  vg2|  vb3|  s1r|s2r     vb4|    |csd
                 +---+-----+-----+-----+--+   +----+----v---+
   iref -------->| replica_bias           |-->| servo_ota   |
   (20 uA)       | 1/60 CG copies, M3 and |   | holds csd   |
                 | M4 copies, OTA tail    |   | at vddf / 2 |
                 +------------------------+   +-------------+

                 +------------------------+
   vdd --------->| supply_filter          |----> vddf, to all three cells
                 | 5 ohm, 121 pF + 2 ohm  |
                 +------------------------+
```

## 2. Results

The figures below were made by `signoff run signoff/kosbal.toml` when
`.ci/run` ran on a clean clone on 2026-12-24 (commit 8ba90cf). The view
"extracted" is the drawn `lna_core` from its extraction with the other
cells as schematics, "transistors" marks the rows that the specification
states for the whole circuit, and "model" the Verilog-A model fitted at the
same corner. signoff itself prints "on the schematic" for every row of that
run. It marks a bench so while any of its cells is simulated from its
schematic, and names those cells in its note, and the bias cells and the
supply filter are not drawn yet. The table gives the worst corner of each
row. The run's verdict was `SIGNOFF PASS`, with its two planted circuit
faults caught, and the stretch noise figure is printed as missed. The
datasheet, `doc/datasheet.rst`, gives every figure with its source, the
curves and the area.

| Row | Figure | Limit | Worst corner | View |
|---|---|---|---|---|
| band | 0.65 dB deviation over 0.4 to 2.5 GHz | at most 1.0 dB | ss_hot | extracted |
| s11 | -10.81 dB | at most -9 dB | ss_hot | extracted |
| nf | 5.19 dB at 1 GHz | at most 5.5 dB | ss_hot | extracted |
| nf_stretch | 4.37 dB (missed) | at most 4.0 dB, tt | tt | extracted |
| nf_rg (project row) | 5.27 dB, drawn gate resistance added | at most 5.5 dB | ff_hot | extracted |
| blocker_imbalance | 0.71 dB, from the blocker's onset | at most 1.0 dB | ff_cold | extracted |
| blocker_budget (project row) | 0.71 dB | at most 0.8 dB | ff_cold | extracted |
| iip3 | +5.96 dBm | at least -5 dBm | ss_cold | extracted |
| iip3_stretch | +7.09 dBm | at least +4 dBm, tt | tt | extracted |
| iip2_cs (project row) | +16.30 dBm | at least +16 dBm | ff_cold | extracted |
| servo_pm | 74.1 deg | at least 60 deg | ff_cold | extracted |
| servo_margin (project row) | 55.7 mV | at least 50 mV | ss_cold | extracted |
| power | 4.09 mW | at most 8.5 mW, tt | tt | transistors, extracted |
| function_tt | 4.02 dB | at least 3.0 dB, tt | tt | transistors, extracted |
| function | 3.26 dB | at least 3.0 dB | ss_hot | transistors, extracted |
| startup | 5.8 mV | at most 50 mV | ss_cold | transistors, extracted |
| balance_mismatch | 0.778 dB, 30 seeds | at most 1.0 dB | tt | extracted |
| balance_1g (project row) | 0.62 dB | at most 1.0 dB | ss_hot | extracted |
| psr_0g4, psr_1g, psr_2g5 (project rows) | -11.75, -17.51, -23.91 dB | at most -8, -15, -15 dB | ff_cold, ff_cold, ss_cold | extracted |
| model_gain | 0.0155 dB between model and transistors | at most 0.5 dB | ff_cold | model against extracted |
| model_function (project row) | 3.26 dB, the model's gain at 1 GHz | at least 3.0 dB | ss_hot | model |

The model bench also prints the model's IIP3 and differential IIP2 at 1.0
and 1.1 GHz beside the transistors': +5.83 to +8.89 dBm against +5.96 to
+8.38 dBm, and +17.33 to +22.74 dBm against +16.96 to +21.98 dBm over the
locked corners (*KOSBAL Design Note*, section 10). The long records of the
model with their transistor points are in `doc/records/`. They were made on
the circuit before the supply filter, the new servo and the shorter R3, and
were not run again.

Every row at every locked corner (`make locked`, extracted part) and at the
eight crossing corners of the verification plan (`make crossings`) on the
extracted core, and the mismatch runs of the blocker, twotone and servo
benches (`make mismatch`, schematic), are in the *KOSBAL Design Note*,
section 9, with the runs named there. At the crossings every row of the
specification is met. The project's iip2_cs reads +15.68 dBm at ss,
1.14 V, -40 C with bcs passives, and blocker_budget 0.89 dB at ff, 1.26 V,
-40 C with wcs passives, and both stay pending. Under mismatch the blocker
figure exceeds 1 dB for some seeds at ff_cold and at that crossing
(pending). The drawn core alone is signed off by
`signoff run signoff/lna_core.toml` (kind analog: the kit's KLayout DRC, LVS
by Magic and netgen, extraction, and its input conductance at 1 GHz, and
the planted layout fault), whose verdict in the same run was
`SIGNOFF PASS`, with an area of 77,946 um2. What is not met or not built
yet is listed in `signoff/pending`, which CI prints.

## 3. Commands

The commands are the following.

| Command | What it does |
|---|---|
| `make` | writes the leaf netlists, draws the core, runs every bench at tt and prints the results table |
| `make model` | compiles the Verilog-A model `model/kosbal.va` with OpenVAF into `build/model/` |
| `make layout` | draws `lna_core` with Magic into `build/layout/` and fails on any Magic DRC error |
| `make check` | builds the netlists and the layout, runs the Python tests, runs `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending` |
| `make crossings` | every bench at the eight crossing corners of `crossings/kosbal.toml`, outside CI; writes `doc/crossings.rst` (`VIEW=schematic` for the schematic) |
| `make locked` | every bench at the locked corners on the schematic and the extracted core; writes `doc/locked.rst` |
| `make mismatch` | the blocker, two-tone and servo benches over the 30 fixed seeds of the balance row at tt, ff_cold and ff, 1.26 V, -40 C with wcs passives (`mismatch/kosbal.toml`), outside CI; writes `doc/mismatch.rst` |
| `make layout-png` | renders `doc/lna_core_layout.png` from the built GDS |
| `make curves` | the ac and noise benches at the locked and crossing corners on the extracted core, into `build/curves/` |
| `make blocker-sweep` | the blocker bench at tt and ff_cold for blocker levels of -25 to -5 dBm, into `build/blocker_sweep/` |
| `make records` | the long records: `records-points` runs the record benches of `records/kosbal.toml` on the extracted core (about 2 hours on 2 cores), `records-model` fits the model at tt, ss_cold and ff_cold, sweeps it and writes the tables and plots of `doc/records/` |
| `make datasheet-plots` | draws the curves of those two runs into `doc/datasheet/` as PNGs, each with a CSV of its figures |

`make check` is the test command. `.ci/run` makes a fresh virtual
environment in `build/venv`, installs into it every Python package that the
project imports (pytest, NumPy and matplotlib), and calls `make check` from
it, so that a package already on the machine cannot hide a missing install
step. It passes with an empty `HOME`.

## 4. Required tools

The flow needs ngspice 45, xschem, Magic, KLayout with its Python module in
`$PYTHON_EXE`, Python 3 with its `venv` module, NumPy, matplotlib and pytest,
OpenVAF, GNU make and the IHP SG13G2 kit under `PDK_ROOT`. The sign-off tool `signoff` must be installed on the
machine. It is the project's sign-off and judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list, which
is not a sign-off. `make model` needs OpenVAF. The IP contains no logic, so there
is no logic bench, no logic fault and no OpenROAD flow.

## 5. Contents

The repository holds the following.

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics `lna_core`, `replica_bias`, `servo_ota`, `supply_filter`, and the netlisting rules |
| `layout/` | the Magic script of `lna_core`, the GDS completion for LVS, the picture generator and their make rules |
| `spice/kosbal.spice` | hand-written top level |
| `model/` | Verilog-A behavioural model of the whole IP |
| `benches/` | ngspice testbenches and bench templates, one per bench of the specification and the project |
| `measure/` | Python measurements (phasors, imbalance, noise figure, intercepts) and the bench runner that finds the drawn units by their nets |
| `tests/` | pytest tests, with their inputs in `tests/cases/`, and the planted fault patches in `tests/faults/` |
| `char/` | CG device characterisation decks (`tclsh char/run.tcl OUTDIR`) |
| `signoff/` | sign-off configurations of KOSBAL and of the drawn core, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `mismatch/` | the configuration of the mismatch runs of the blocker, two-tone and servo benches, run outside CI |
| `records/` | the configuration of the long records on the transistors, run outside CI |
| `doc/` | datasheet (`doc/datasheet.rst`) with its curves, design note with its generated corner tables, characterisation, design review, failure notes, the layout picture, and the long records in `doc/records/` |
