#!/usr/bin/env python3
# ------------------------------------------------------------
# mismatch_table.py  Seed-by-seed spread of signoff mismatch runs
# ------------------------------------------------------------

import argparse
import csv
import importlib.util
import math
import re
import sys
from pathlib import Path

_spec = importlib.util.spec_from_file_location(
    "corner_table", Path(__file__).resolve().parent / "corner_table.py")
corner_table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(corner_table)

SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")
SAMPLE_WHERE  = re.compile(r"^(?P<corner>\S+) sample (?P<sample>\d+)$")


# ------------------------------------------------------------
# Run folder
# ------------------------------------------------------------

def read_samples(folder):
    """Printed figures of every sample and of the nominal runs.

    The samples come as {(bench, name): {corner: {sample: value}}} and the
    nominal figures as {(bench, name): {corner: value}}.
    """
    root = Path(folder) / "spec"
    if not root.is_dir():
        raise ValueError(f"{root}: no such folder, the run left no values")
    figures, nominal = {}, {}
    for bench in sorted(path for path in root.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            match = SAMPLE_FOLDER.match(run.name)
            if not match:
                for name, value in corner_table.printed_figures(run):
                    nominal.setdefault((bench.name, name), {})[run.name] = value
                continue
            printed = corner_table.printed_figures(run)
            if not printed:
                raise ValueError(f"{run}: the sample printed no figure")
            for name, value in printed:
                figures.setdefault((bench.name, name), {}).setdefault(
                    match["corner"], {})[int(match["sample"])] = value
    if not figures:
        raise ValueError(f"{root}: no mismatch sample folders")
    return figures, nominal


def read_row_samples(folder):
    """Row values of every sample, {(row, corner): {sample: value}}."""
    table = Path(folder) / "spec" / "values.csv"
    if not table.is_file():
        raise ValueError(f"{table}: file not found, the run left no values")
    values = {}
    with table.open(newline="") as handle:
        for line, record in enumerate(csv.DictReader(handle), start=2):
            match = SAMPLE_WHERE.match(record.get("where") or "")
            if not match:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{table}:{line}: value {record.get('value')!r} "
                                 "is not a number") from None
            values.setdefault((record["row"], match["corner"]), {})[int(match["sample"])] = value
    return values


# ------------------------------------------------------------
# Statistics
# ------------------------------------------------------------

def spread(samples):
    """Mean, sigma, least and greatest (value, sample) of {sample: value}."""
    if not samples:
        raise ValueError("no samples")
    values = list(samples.values())
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / max(1, len(values) - 1))
    least = min(samples.items(), key=lambda item: (item[1], item[0]))
    greatest = max(samples.items(), key=lambda item: (item[1], -item[0]))
    return mean, sigma, least, greatest


def worst_sample(row, samples):
    """Worst (sample, value) of a row, against its limit."""
    if row.minimum is not None and row.maximum is None:
        return min(samples.items(), key=lambda item: (item[1], item[0]))
    if row.maximum is not None and row.minimum is None:
        return max(samples.items(), key=lambda item: (item[1], -item[0]))
    return max(samples.items(), key=lambda item: (row.misses(item[1]),
                                                   abs(item[1]), -item[0]))


# ------------------------------------------------------------
# Document
# ------------------------------------------------------------

def build(config, folder, title, output, part=False):
    _, rows = corner_table.read_config(config)
    figures, nominal = read_samples(folder)
    row_values = read_row_samples(folder)
    corners = sorted({corner for found in figures.values() for corner in found})

    lines, misses = [], []
    for row in rows:
        for corner in corners:
            samples = row_values.get((row.name, corner))
            if not samples:
                continue
            sample, value = worst_sample(row, samples)
            missed = row.misses(value)
            if missed:
                misses.append((row, corner, sample, value))
            count = sum(row.misses(found) for found in samples.values())
            lines.append([row.name, corner, row.unit, row.limit(), str(len(samples)),
                          corner_table._number(value) + (" (miss)" if missed else ""),
                          str(sample), str(count)])
    if not lines:
        raise ValueError(f"{config}: no row has mismatch samples in {folder}")

    printed = []
    for (bench, name), found in sorted(figures.items()):
        for corner in corners:
            if corner not in found:
                continue
            mean, sigma, least, greatest = spread(found[corner])
            centre = nominal.get((bench, name), {}).get(corner)
            printed.append([f"{bench}.{name}", corner,
                            "" if centre is None else f"{centre:.4g}",
                            str(len(found[corner])), f"{mean:.4g}", f"{sigma:.3g}",
                            f"{least[1]:.4g} ({least[0]})", f"{greatest[1]:.4g} ({greatest[0]})"])

    rule = "-" * 70
    parts = [
        f".. {rule}",
        f".. {Path(output).name}  {title}, generated",
        f".. {rule}",
        "",
        corner_table._wrap(f"Generated by doc/mismatch_table.py from {config} and the "
                           f"run folder {folder}. Rerun the generator rather than "
                           "editing this file.", ".. "),
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        "1. Rows",
        "=======",
        "",
        corner_table._wrap("The next table gives the worst mismatch sample of every "
                           "sampled row at each corner, with the sample that gave it "
                           "and the number of samples that miss the limit."),
        "",
        corner_table._table(["Row", "Corner", "Unit", "Limit", "Samples", "Worst",
                             "Sample", "Misses"], lines),
        "",
        "2. Printed figures",
        "==================",
        "",
        corner_table._wrap("Every figure that the benches printed is given in the next "
                           "table over the samples, with the sample of the least and "
                           "the greatest value in parentheses, and the nominal run "
                           "without mismatch where the run holds one."),
        "",
        corner_table._table(["Figure", "Corner", "Nominal", "Samples", "Mean", "Sigma",
                             "Least", "Greatest"], printed),
        "",
    ]
    text = "\n".join(parts)
    return (corner_table._part(text) if part else text), misses


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the spread of a signoff mismatch run as reStructuredText.",
    )
    parser.add_argument("folder", metavar="RUN", help="signoff sim folder (the --out folder)")
    parser.add_argument("--config", required=True, help="configuration that was run")
    parser.add_argument("--title", required=True, help="document title")
    parser.add_argument("--output", required=True, help="reStructuredText file to write")
    parser.add_argument("--part", action="store_true",
                        help="leave the titles out, for an include in another document")
    args = parser.parse_args(argv)

    try:
        text, misses = build(args.config, args.folder, args.title, args.output, args.part)
    except (ValueError, KeyError) as error:
        print(f"mismatch_table: error: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    print(f"mismatch_table: wrote {args.output}, {len(misses)} missed row value(s)")
    for row, corner, sample, value in misses:
        print(f"  {row.name} at {corner}, sample {sample}: "
              f"{corner_table._number(value)} {row.unit} ({row.limit()})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
