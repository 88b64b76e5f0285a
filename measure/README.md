<!-- ------------------------------------------------------------------
     README.md  Bench measurements of the measure package
     ------------------------------------------------------------------ -->

# measure

## 1. Description

The measure package turns ngspice results of the KOSBAL balun-LNA benches into
signoff figures. Transient figures come from whole-period phasors. The waveform
is resampled onto a uniform grid by cubic Hermite interpolation, with at least 64
points per period of the highest frequency asked, and a single-bin DFT is taken.
The slope at each time point is the step-weighted mean of the two neighbouring
chords. Linear interpolation would read a 2.1 GHz tone from 15 ps steps 0.03 dB
low. A cosine A*cos(2*pi*f*t + phi) gives the phasor A*exp(j*phi), with the
phase referred to t = 0 of the simulation. The package also writes the decks
of the benches that need figures of M1 to M4 themselves (section 4).

Every figure that cannot be computed raises a ValueError with the reason, and
the command line turns it into a non-zero exit with the message on stderr.

## 2. Modules

The package contains the following modules.

| Module         | Contents                                                                                         |
| -------------- | ------------------------------------------------------------------------------------------------ |
| `phasor.py`    | `phasor`, `phasors`, `level_db`                                                                  |
| `imbalance.py` | `imbalance_db`, `worst_imbalance_db`                                                             |
| `gain.py`      | `differential_gain_db`, `window_delta_db`, `move_db`                                             |
| `noise.py`     | `noise_figure_db`, `noise_figure_from_output_db`, `referred_density`, `share`, `cancellation_db` |
| `intercept.py` | `iip3`, `iip2`, `worst_intercept`                                                                |
| `wrdata.py`    | `read_wrdata`                                                                                    |
| `netlist.py`   | `find_units`, `read_gates`, `unit_resistance`, `gate_resistors`, `with_gate_resistors`           |
| `deck.py`      | `expand`, `write_deck`, `run_ngspice`                                                            |
| `record.py`    | `third_order`, `second_order`, `tone_level`, `compression_point`, `ac_imbalance`, `PointRunner`  |
| `cli.py`       | bench commands, run as `python3 -m measure`                                                      |

The noise density passed to `noise_figure_db` is the added noise referred to the
EMF of a noiseless source resistor. Note that ngspice's `inoise_spectrum` also
contains the source resistor's own noise at the simulation temperature, so that
part must be removed (or the source resistor made noiseless) first.

## 3. Bench post commands

Each command reads wrdata files from the folder in `SIGNOFF_DIR`, or from the
`--dir` option, and prints one `name = number` line per figure. Absolute file
names are used as given. Numbers accept the SPICE scale factors f, p, n, u, m,
k, meg, g and t, and any other suffix (such as `GHz`) is refused.

Every transient file holds two vectors written as `wrdata FILE i_p i_n`, which
gives the columns `time i_p time i_n`. The names line of `set wr_vecnames` is
optional. Both currents are taken as flowing into their loads, so the
differential current is `i_p - i_n`. The `blocker` ac file holds the same two
currents of a one-point ac analysis per volt of EMF, in the complex layout
`frequency re im frequency re im`. Each `noise --cancel` file holds
`inoise_spectrum`, `onoise_spectrum` and then the contributions of the devices
asked, from one noise analysis with the summary argument set.

The commands and their figures are listed below.

| Command     | Arguments                                                                                          | Figures                                                                                                             |
| ----------- | -------------------------------------------------------------------------------------------------- | ------------------------------------------------------------------------------------------------------------------- |
| `tran-gain` | `FILE --freq F --vemf V --start T --periods N`                                                     | `gain_db`, `imbalance_db`                                                                                           |
| `blocker`   | `FILE --freq F --base FB --starts T1 T2 --length L [--limit DB] [--ac FILE --vemf V] [--onset T0]` | `imbalance_db`, `imbalance_settled_db`, `window_delta_db`, with `--onset` also `imbalance_onset_db`, `onset_worst_ns`, with `--ac` also `move_p_db`, `move_n_db`, `path_move_db` |
| `twotone`   | `FILE1 FILE2 ... --pin P1 P2 ... --f1 F1 --f2 F2 --base FB --starts T1 T2 --length L [--limit DB]` | `iip3_dbm`, `iip3_p_dbm`, `iip3_n_dbm`, `im3_slope`, `iip2_cs_dbm`, `im2_cs_slope`, `im2_cs_dbc`, `window_delta_db` |
| `noise`     | `FILE --freq F [--source R] [--cancel DIFFERENTIAL SINGLE]`                                        | `nf_db`, with `--cancel` also `cg_cancel_db`, `cg_share_pct`                                                        |
| `sim`       | `TEMPLATE [--netlist FILE] [--header FILE] [--gates CSV]` (section 4)                              | every figure that the deck printed                                                                                  |

The figures are defined as follows.

| Figure            | Definition                                                                                                                                        |
| ----------------- | ------------------------------------------------------------------------------------------------------------------------------------------------- |
| `gain_db`         | 20*log10(abs(Ip - In) / (Vemf / 100 ohm)) at `--freq`                                                                                             |
| `imbalance_db`    | abs(20*log10(abs(Ip) / abs(In))), for `blocker` in the second window, or with `--onset` the worst of that and every window from T0 to the first |
| `window_delta_db` | for `blocker` the larger change of imbalance and of differential gain between the windows, for `twotone` the largest change of an intercept       |
| `move_p_db`       | 20*log10(abs(Ip) / (Vemf * abs(Ip,ac))) at `--freq` in the second window                                                                          |
| `move_n_db`       | the same for In                                                                                                                                   |
| `path_move_db`    | abs(`move_p_db` - `move_n_db`)                                                                                                                    |
| `iip3_dbm`        | IIP3 of `i_p - i_n`, the lower of the 2*F1-F2 and 2*F2-F1 products                                                                                |
| `iip3_p_dbm`      | the same for `i_p` alone                                                                                                                          |
| `iip3_n_dbm`      | the same for `i_n` alone                                                                                                                          |
| `im3_slope`       | fitted slope of the IM3 product used for `iip3_dbm` (dB/dB)                                                                                       |
| `iip2_cs_dbm`     | IIP2 of `i_n` alone at F1+F2 against its F1 fundamental                                                                                           |
| `im2_cs_slope`    | fitted slope of that F1+F2 product (dB/dB)                                                                                                        |
| `im2_cs_dbc`      | F1+F2 product of `i_n` relative to its F1 fundamental at the highest `--pin`                                                                      |
| `nf_db`           | noise figure at `--freq` from the input-referred added noise                                                                                      |
| `cg_cancel_db`    | 10*log10(Ss / Sd) of the summed contributions of the SINGLE and DIFFERENTIAL files, each referred to the input through its own gain onoise/inoise |
| `cg_share_pct`    | 100 times the summed contributions over the output noise power, DIFFERENTIAL file                                                                 |

Window lengths must be whole numbers of `--base` periods. When
`window_delta_db` exceeds the limit (0.05 dB by default), the figures are still
printed and the command exits non-zero, because the bench was not settled. The
`twotone` intercepts are printed from the second window.

For `twotone`, `--pin` gives the available power per tone from the 50 ohm source
for each file, in file order. The intercept is the mean of Pin + (P1 - P3)/2 (or
Pin + (P1 - P2) for IIP2) over the levels. It is refused with fewer than two
levels, or when a fitted slope of either window, output or sideband is outside
the small-signal range given below. A refused intercept prints no figures and
exits non-zero with the slope in the message.

| Slope       | Range      |
| ----------- | ---------- |
| fundamental | 0.9 to 1.1 |
| IM3         | 2.9 to 3.1 |
| IM2         | 1.9 to 2.1 |

Noise contributions are interpolated as powers, linearly in log frequency,
because a contribution can be exactly zero.

## 4. Benches on the drawn core

The extraction renumbers the devices of `lna_core` and draws each of M1 to M4
as several instances, so the noise and blocker benches cannot name them. Their
decks are templates, and `python3 -m measure sim TEMPLATE` writes each run's
deck from the run's netlist (`$SIGNOFF_NETLIST`), runs it in `$SIGNOFF_DIR`
with ngspice and prints every `name = number` line that the deck printed. The
same template serves the schematic, where each device is its own single unit.

The units of a device are the instances in `lna_core` whose terminal nets are
those in the next table. Drain and source may be exchanged, and a net's rc
pieces (`NET__n`) count as the net.

| Device | Model          | Gate  | Drain and source | Bulk  |
| ------ | -------------- | ----- | ---------------- | ----- |
| M1     | `sg13_lv_nmos` | `vg1` | `d1`, `rfin`     | `vss` |
| M2     | `sg13_lv_pmos` | `vg2` | `d2`, `s2`       | `vdd` |
| M3     | `sg13_lv_nmos` | `g3`  | `csd`, `vss`     | `vss` |
| M4     | `sg13_lv_pmos` | `g4`  | `csd`, `vdd`     | `vdd` |

A block of the template from a line `*@units M1` to a line `*@end` is repeated
for every unit of M1, with `{unit}` replaced by the unit's instance name (such
as `x12`, or `xm1` on the schematic). The noise template adds the units' noise
contributions as powers, and the blocker template keeps the lowest saturation
margin of any unit. The replica devices are not drawn and keep their names.

The written deck includes the run's netlist after its title line and the
corner header before `.end`, so that the header's `vdd` overrides the
template's own, and relative includes are resolved from the template's folder.
ngspice exits 0 after most errors, so a run fails on a non-zero exit and on
any log line with `error`, `failed!`, `aborted` or `fatal`. A device with no
unit fails the run before ngspice starts.

With `--gates CSV`, every unit's gate is fed through its own resistor
(`Rg_NAME`, to a new net `NAME_gate`). The file is written by the layout and
holds one row for each of M1 to M4 under the header
`device,fingers,units,fingers_per_unit,finger_w_um,gate_l_um,r_finger_ohm,r_feed_ohm`.
An instance of k fingers gets the resistor below, where F is `fingers_per_unit`.

| Instance                       | Resistor                                  |
| ------------------------------ | ----------------------------------------- |
| k at least F (a whole unit)    | `r_finger_ohm` / k + `r_feed_ohm`         |
| k below F (part of a unit)     | (F / k) * (`r_finger_ohm` / F + `r_feed_ohm`) |

The second line gives the unit's own resistor when the unit's parts are in
parallel, which is the case when the extraction gives one instance per finger.
The run fails when the file is missing or garbled, when `units` times
`fingers_per_unit` is not `fingers`, when the netlist holds another number of
fingers for a device, when a finger's width or length differs from the file by
more than 1 %, when a part does not divide its unit, and when a unit has `m`
other than 1.

## 5. Records

The long records (IIP3 and compression across the band, wideband IIP2 against
the output balance) run one deck per point, so that frequencies and levels are
set per run. `python3 -m measure record KIND` writes each point's deck from
`benches/records/KIND.sp` into the folder, runs ngspice on it, one point at a
time, and reads the result. The template does not include the top level. The
files given to `--netlist` are included in order through `top.spice` in the
folder, so the same template runs on the run's leaf cells with
`spice/kosbal.spice`, or on a file that defines `kosbal` around the model.
The point's parameters go into a header of its own (`NAME_point.spice`),
which includes the corner header last. A point that writes no output fails,
because the previous point's output is removed before each run.

The kinds are listed in the next table. Every kind also takes `--netlist FILE...`,
`--header FILE` (default `$SIGNOFF_HEADER`), `--template FILE` and `--dir`, and
every transient kind takes `--base FB --starts T1 T2 --periods N [--step S]
[--limit DB]`.

| Kind      | Arguments                                                       | Figures                                                                                                              |
| --------- | --------------------------------------------------------------- | -------------------------------------------------------------------------------------------------------------------- |
| `iip3`    | `--f1 F... --spacing D --pin P...`                              | `iip3_F_dbm`, `iip3_p_F_dbm`, `iip3_n_F_dbm` per lower tone F, `iip3_min_dbm`, `window_delta_db`                     |
| `p1db`    | `--freq F... --reference P0 --pin P... --resolution R`          | `gain_F_db`, `p1db_F_dbm`, `imbalance_1db_F_db` per tone F, `p1db_min_dbm`, `window_delta_db`                        |
| `iip2`    | `--f1 F1 --f2 F2 --pin P...`                                    | `iip2_difference_dbm`, `iip2_sum_dbm`, `im2_difference_slope`, `im2_sum_slope`, `imbalance_f1_db`, `imbalance_f2_db`, `imbalance_db`, `window_delta_db` |
| `balance` | `--f1 F1 --f2 F2`                                               | `imbalance_f1_db`, `imbalance_f2_db`, `imbalance_db`                                                                 |

A frequency F in a figure name is written in GHz with `g` for the point
(`0g4`, `1g`, `2g5`). The figures are defined as follows.

| Figure                | Definition                                                                                        |
| --------------------- | ------------------------------------------------------------------------------------------------- |
| `iip3_F_dbm`          | IIP3 of `i_p - i_n`, the lower of the 2*F1-F2 and 2*F2-F1 products, as for `twotone`              |
| `gain_F_db`           | `gain_db` of `i_p - i_n` at the reference level                                                   |
| `p1db_F_dbm`          | available power at which `gain_db` is 1 dB below its value at the reference level                 |
| `imbalance_1db_F_db`  | 20*log10(abs(Ip) / abs(In)) at `p1db_F_dbm`, signed                                               |
| `iip2_difference_dbm` | IIP2 of `i_p - i_n` at F2-F1 against its F1 fundamental                                           |
| `iip2_sum_dbm`        | the same at F1+F2                                                                                 |
| `imbalance_f1_db`     | 20*log10(abs(Ip) / abs(In)) at F1 from an ac analysis, signed, positive when `outp` is larger     |
| `imbalance_db`        | the larger magnitude of `imbalance_f1_db` and `imbalance_f2_db`                                   |
| `window_delta_db`     | the largest change of an intercept, or of gain and imbalance for `p1db`, between the two windows  |

The compression search measures the reference level and then climbs the
`--pin` ladder until the first level whose gain has dropped by 1 dB or more.
It halves the bracket until it is at most `--resolution` wide and
interpolates the level and the imbalance linearly in dB between its ends.
The run fails when the ladder ends before 1 dB of drop. The largest time step
is 32 points per period of the highest tone measured, at most 15 ps for two
tones and 25 ps for one.

Each kind writes `record_KIND.csv` (one row per frequency) and, for the
transient kinds, `record_KIND_points.csv` (one row per deck, with its
seconds) into the folder, with the corner and seed of the run. A
frequency whose intercept or compression point cannot be measured is named
on stderr, the others are printed, and the command exits non-zero.

## 6. Tests

The tests run with `python3 -m pytest -q tests` from the repository root and need
pytest, numpy and ngspice. Small wrdata samples, a schematic core and a gate
file are kept in `tests/cases/`, and longer synthetic waveforms and extracted
cores are written into a temporary folder by the tests. The tests of the corner
table generator (`doc/corner_table.py`) read the small run folder
`tests/cases/corner_run` with its configuration `tests/cases/corner_table.toml`.
