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

The top level `kosbal` instantiates three leaf cells, drawn as xschem
schematics.

```
                 +------------------------------------------+
   rfin -------->| lna_core                                 |----> outp
   (50 ohm)      |  M1/M2 common gate, RS1 RS2 RD1 RD2, C0  |
                 |  M3/M4 common source, C3 C4 R3 R4, C5    |----> outn
                 +---^-----^-----^-----^-----------^--------+
                  vg1|  vg2|  vb3|  s1r|s2r     vb4|    |csd
                 +---+-----+-----+-----+--+   +----+----v---+
   iref -------->| replica_bias           |-->| servo_ota   |
   (20 uA)       | 1/30 CG copies, M3 and |   | holds csd   |
                 | M4 copies, OTA tail    |   | at vdd / 2  |
                 +------------------------+   +-------------+
```

## 2. Results

Every figure below is from the schematic view (xschem netlists with estimated
wire loads, no layout drawn yet), made by `signoff run signoff/kosbal.toml`
when `.ci/run` ran on a clean clone on 2026-12-23. The netlists and
testbenches have not changed since. The table gives the worst corner of each
row, and the run's verdict was `SIGNOFF OPEN`, with model_gain the one open
item.

| Row | Figure | Limit | Worst corner | View |
|---|---|---|---|---|
| band | 0.38 dB deviation over 0.4 to 2.5 GHz | at most 1.0 dB | ss_hot | schematic |
| s11 | -10.63 dB | at most -9 dB | ss_hot | schematic |
| nf | 5.36 dB at 1 GHz | at most 5.5 dB | ss_hot | schematic |
| nf_stretch | 4.55 dB (missed) | at most 4.0 dB, tt | tt | schematic |
| blocker_imbalance | 0.68 dB | at most 1.0 dB | ss_cold | schematic |
| iip3 | +5.76 dBm | at least -5 dBm | ss_cold | schematic |
| iip3_stretch | +6.98 dBm | at least +4 dBm, tt | tt | schematic |
| iip2_cs (project row) | +16.50 dBm | at least +16 dBm | ff_cold | schematic |
| servo_pm | 72.6 deg | at least 60 deg | ss_cold | schematic |
| power | 3.27 mW | at most 8.5 mW, tt | tt | transistors (schematic) |
| function_tt | 4.03 dB | at least 3.0 dB, tt | tt | transistors (schematic) |
| function | 3.28 dB | at least 3.0 dB | ss_hot | transistors (schematic) |
| startup | 22.8 mV | at most 50 mV | ff_hot | transistors (schematic) |
| balance_mismatch | 0.373 dB, 30 seeds | at most 1.0 dB | tt | schematic |
| model_gain | not built | at most 0.5 dB | | model |

The rows that the specification states on an extracted layout (band, s11, nf)
are judged on the schematic until `lna_core` is drawn. Every figure at every
corner is in the *KOSBAL Design Note*, section 6, with the sizing runs and
the budgets that moved in sections 3 to 7. What is not met or not built yet
is listed in `signoff/pending`, which CI prints.

## 3. Commands

The two commands are the following.

| Command | What it does |
|---|---|
| `make` | writes the leaf netlists from the schematics, runs every bench at tt and prints the results table |
| `make check` | builds the netlists, runs the Python tests, runs `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending` |

`make check` is the test command, and `.ci/run` installs what it needs and
calls it. It passes with an empty `HOME`.

## 4. Required tools

The flow needs ngspice 45, xschem, Python 3 with NumPy and pytest, GNU make
and the IHP SG13G2 kit under `PDK_ROOT`. The sign-off tool `signoff` must be
installed on the machine. It is the project's sign-off and judges every row
of the specification. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is on the pending list,
which is not a sign-off.

## 5. Contents

The repository holds the following.

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics `lna_core`, `replica_bias`, `servo_ota`, and the netlisting rules |
| `spice/kosbal.spice` | hand-written top level |
| `benches/` | ngspice testbenches, one per bench of the specification |
| `measure/` | Python measurements (phasors, imbalance, noise figure, intercepts) |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `char/` | CG device characterisation decks (`tclsh char/run.tcl OUTDIR`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design note, characterisation, design review and failure notes |
