<!-- ------------------------------------------------------------------
     README.md  Long records of the model and the transistors
     ------------------------------------------------------------------ -->

# KOSBAL Records

## 1. Records

The long records are IIP3 and input 1 dB compression across the band, and
the wideband IIP2 against the output imbalance. Each record is a bench of
`records/kosbal.toml` that runs `python3 -m measure record` with one deck per
point from a template in `benches/records`. The same benches run on the
model, and the points below show the transistors at the same settings.
Every figure here comes from the extracted `lna_core`, with `replica_bias`
and `servo_ota` as schematics, from the runs named on the first line of
each table. The run folders are not kept in the repository.

The record settings are given in the next table.

| Record  | Tones                                          | Levels (dBm per tone)                           | Windows                   |
| ------- | ---------------------------------------------- | ----------------------------------------------- | ------------------------- |
| IIP3    | f1 of 0.4, 1.0 and 2.4 GHz, f2 = f1 + 100 MHz  | -30 and -25                                     | 20 ns at 340 and 500 ns   |
| P1dB    | 0.4, 1.0 and 2.5 GHz                           | -30 reference, ladder -14 to +6, 1 dB bracket   | 20 ns at 1.2 and 1.5 us   |
| IIP2    | 1.05 and 1.56 GHz                              | -30 and -25                                     | 33.3 ns at 340 and 500 ns |
| Balance | 1.05 and 1.56 GHz, ac                          |                                                 |                           |

## 2. IIP3

The IIP3 of the differential output (the worse sideband) and of each
output are given in the next table (`iip3_transistors.csv`).

| Corner  | f1, f2 (GHz) | IIP3 (dBm) | outp alone (dBm) | outn alone (dBm) |
| ------- | ------------ | ---------- | ---------------- | ---------------- |
| tt      | 0.4, 0.5     | +7.73      | +0.81            | +2.21            |
| tt      | 1.0, 1.1     | +7.21      | +0.87            | +2.12            |
| tt      | 2.4, 2.5     | +5.64      | +0.88            | +2.39            |
| ss_cold | 0.4, 0.5     | +6.83      | -0.12            | +0.92            |
| ss_cold | 1.0, 1.1     | +6.08      | -0.14            | +0.95            |
| ss_cold | 2.4, 2.5     | +4.42      | -0.19            | +1.29            |

At 1.0 and 1.1 GHz the record agrees with the twotone bench of the
sign-off (+7.21 dBm at tt and +6.09 dBm at ss_cold). The largest change between the windows is 0.048 dB, at ss_cold
and 0.4 GHz, against the 0.05 dB limit.

## 3. Compression

The input 1 dB compression point of the differential output and the signed
imbalance at that level are given in the next table
(`p1db_transistors.csv`). As the level rises, `outp` falls against `outn`,
so the imbalance is negative at the 1 dB point.

| Corner  | Frequency (GHz) | Gain at -30 dBm (dB) | P1dB (dBm) | Imbalance at P1dB (dB) |
| ------- | --------------- | -------------------- | ---------- | ---------------------- |
| tt      | 0.4             | 4.15                 | -2.78      | -3.59                  |
| tt      | 1.0             | 4.09                 | -1.30      | -3.51                  |
| tt      | 2.5             | 3.48                 | -1.88      | -3.36                  |
| ss_cold | 0.4             | 4.23                 | -4.09      | -4.97                  |
| ss_cold | 1.0             | 4.16                 | -3.57      | -5.22                  |
| ss_cold | 2.5             | 3.51                 | -4.22      | -4.51                  |

The largest time step is 25 ps at 0.4 and 1.0 GHz and 12.5 ps at 2.5 GHz.
At 2.5 GHz and tt, halving the step to 6.25 ps moved the gain by 0.021 dB
at -30 dBm and by 0.009 dB at 0 dBm (driver runs on the header and cells of
the IIP3 run at tt, outside signoff). The gain and the imbalance of every
level change by at most 0.025 dB between the windows.

## 4. IIP2 and balance

The IIP2 of the differential output at the two second-order products and
the small-signal imbalance at the tones are given in the next table
(`iip2_transistors.csv`). The two samples are the first two of
`--seed 22`, chosen from ac runs of the balance bench because their
imbalance has opposite signs (`balance_transistors.csv` holds the nominal
point, the specification's samples 1 to 30 and these two).

| Point           | IIP2 at 510 MHz (dBm) | IIP2 at 2.61 GHz (dBm) | Imbalance at 1.05 GHz (dB) | Imbalance at 1.56 GHz (dB) |
| --------------- | --------------------- | ---------------------- | -------------------------- | -------------------------- |
| tt nominal      | +22.46                | +19.71                 | +0.207                     | +0.261                     |
| tt, seed 220001 | +22.11                | +19.49                 | +0.378                     | +0.432                     |
| tt, seed 220002 | +22.41                | +19.80                 | -0.375                     | -0.322                     |

Across 0.75 dB of imbalance the IIP2 moves by less than 0.4 dB, so the
second-order products of the differential output on the transistors are not
set by the imbalance alone at these points.

## 5. Model records

`make records` sweeps the Verilog-A model, fitted by the model bench at tt,
ss_cold and ff_cold, through the same benches and writes `band.csv` with
`band.png` (IIP3 at 21 tone pairs and P1dB at 8 tones, at tt and ss_cold) and
`iip2_imbalance.csv` with `iip2_imbalance.png` (the wideband IIP2 with outp
scaled by 1 + d and outn by 1 - d, d from -0.08 to +0.08, at tt and
ff_cold). Each file names its runs and is written by `doc/records.py`. The
model's IIP3 and IIP2 runs take a 3 ps step, because its products at
-30 dBm lie near the numerical floor of a transient at the transistor runs'
step above 1.6 GHz (a 1.5 ps step moves the 2.4 GHz IIP3 by 0.001 dB). The
model's compression at 2.5 GHz and ss_cold does not reach 1 dB up to
+12 dBm, which `band.csv` lists as not measured. The comparison with the
transistor points is given in the *KOSBAL Design Note*, section 10.1.
