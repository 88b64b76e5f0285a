#!/usr/bin/env python3
# ------------------------------------------------------------
# corner_table.py  Row-by-corner tables from signoff values
# ------------------------------------------------------------

import argparse
import csv
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

NO_FIGURE = "no figure"
PRINTED   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


@dataclass
class Row:
    name: str
    bench: str
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    sampled: bool = False
    corners: tuple = ()

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}"
        if self.maximum is not None:
            return f"at most {self.maximum:g}"
        return ""

    def misses(self, value):
        return ((self.minimum is not None and value < self.minimum)
                or (self.maximum is not None and value > self.maximum))

    def worst(self, values):
        if self.minimum is not None and self.maximum is None:
            return min(values)
        if self.maximum is not None and self.minimum is None:
            return max(values)
        return max(values, key=lambda value: self.misses(value))


@dataclass
class Run:
    folder: Path
    written: datetime
    benches: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    views: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    sampled: set = field(default_factory=set)


# ------------------------------------------------------------
# Configuration and runs
# ------------------------------------------------------------

def read_config(path, seen=None):
    """Corners and rows of a configuration, included files first."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise ValueError(f"{path}: included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None

    corners, rows = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = read_config(name, seen)
        corners += more_corners
        rows += more_rows

    corners += data.get("corner", [])
    for spec in data.get("spec", []):
        rows.append(Row(
            name=spec["name"],
            bench=spec["figure"].split(".")[0],
            unit=spec.get("unit", ""),
            minimum=spec.get("min"),
            maximum=spec.get("max"),
            stretch=spec.get("stretch", False),
            sampled="samples" in spec,
            corners=tuple(spec.get("corners", ())),
        ))
    return corners, rows


def read_run(folder):
    """Values of one signoff run or sim folder, with the benches it ran."""
    folder = Path(folder)
    table = folder / "spec" / "values.csv"
    if not table.is_file():
        raise ValueError(f"{table}: file not found, the run left no values")
    run = Run(folder, datetime.fromtimestamp(table.stat().st_mtime, timezone.utc))

    # mismatch samples run in folders such as tt_sample_7
    for bench in sorted(path for path in (folder / "spec").iterdir() if path.is_dir()):
        run.benches[bench.name] = set()
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            if "_sample_" in corner.name:
                run.sampled.add(bench.name)
                run.benches[bench.name].add(corner.name.split("_sample_")[0])
                continue
            run.benches[bench.name].add(corner.name)
            for name, value in printed_figures(corner):
                run.figures.setdefault((bench.name, name), {})[corner.name] = value

    with table.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{table}: no column {', '.join(sorted(missing))}")
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError(f"{table}:{line}: value {record['value']!r} is not a number") from None
            corner = record["where"].split(" sample ")[0]
            run.values.setdefault((record["row"], corner), []).append(value)
            run.views.setdefault(record["row"], set()).add(record["netlist"])

    # signoff marks a row schematic while any cell of its run is, so a cell
    # that it simulated from its extraction is read from the run's netlists
    drawn = sorted(path.name.split(".")[0] for path in (folder / "netlists").glob("*.spice")
                   if ".schematic." not in path.name)
    if drawn:
        label = "extracted " + " and ".join(drawn)
        for views in run.views.values():
            if "schematic" in views:
                views.discard("schematic")
                views.add(label)
    return run


def printed_figures(folder):
    """Figures printed as 'name = number' by a deck and its post, or a command.

    A command bench keeps its inner simulator logs in the same folder, and
    only what the command printed (command.log) is read of those.
    """
    found = []
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = PRINTED.match(line)
                if match:
                    found.append((match.group(1), float(match.group(2))))
    return found


def expected_corners(row, run):
    """Corners at which a row should have a value in this run."""
    ran = run.benches.get(row.bench, set())
    found = {where for name, where in run.values if name == row.name}
    if row.corners and found <= set(row.corners) and ran & set(row.corners):
        return ran & set(row.corners)
    return ran


# ------------------------------------------------------------
# Table
# ------------------------------------------------------------

def _number(value):
    return f"{value:.2f}" if abs(value) >= 1 else f"{value:.3f}"


def build(config, folders, title, output, corner_names=None, part=False):
    corners, rows = read_config(config)
    runs = [read_run(folder) for folder in folders]

    # corners in configuration order
    ran = set().union(*(set().union(*run.benches.values()) for run in runs if run.benches))
    if corner_names:
        unknown = set(corner_names) - {corner["name"] for corner in corners}
        if unknown:
            raise ValueError(f"{config}: no corner {', '.join(sorted(unknown))}")
        shown = [corner for corner in corners if corner["name"] in corner_names]
    else:
        shown = [corner for corner in corners if corner["name"] in ran]
    if not shown:
        raise ValueError("no corner of the configuration was run")
    names = [corner["name"] for corner in shown]

    # one line per row and run
    lines, misses = [], []
    for row in rows:
        for run in runs:
            # a run without samples leaves the sampled rows out
            if row.bench not in run.benches or (row.sampled and row.bench not in run.sampled):
                continue
            expected = expected_corners(row, run)
            views = run.views.get(row.name, set())
            cells = []
            for corner in names:
                values = run.values.get((row.name, corner), [])
                value = row.worst(values) if values else None
                samples = f" (worst of {len(values)})" if len(values) > 1 else ""
                if corner not in expected:
                    cells.append("")
                elif value is None:
                    cells.append(NO_FIGURE)
                    misses.append((row, corner, None))
                elif row.misses(value):
                    cells.append(f"{_number(value)}{samples} (miss)")
                    misses.append((row, corner, value))
                else:
                    cells.append(f"{_number(value)}{samples}")
            view = " and ".join(sorted(views)) or "none"
            lines.append([row.name + (" (stretch)" if row.stretch else ""), view,
                          row.unit, row.limit(), *cells])
    if not lines:
        raise ValueError("no row of the configuration has a bench in these runs")

    # every printed figure, one line per figure and run
    figures = []
    for run in runs:
        view = _view(run)
        for (bench, name), found in run.figures.items():
            cells = []
            for corner in names:
                if corner not in run.benches[bench]:
                    cells.append("")
                elif corner in found:
                    cells.append(f"{found[corner]:.4g}")
                else:
                    cells.append(NO_FIGURE)
            figures.append([f"{bench}.{name}", view, *cells])

    views = sorted({line[1] for line in lines} - {"none"})
    text = _document(config, runs, title, output, shown, lines, misses, views, figures)
    if part:
        text = _part(text)
    return text, misses


def _document(config, runs, title, output, corners, lines, misses, views, figures):
    view_words = " and ".join(views) or "no"
    sources = "; ".join(
        f"{run.folder} ({_view(run)} view, written {run.written:%Y-%m-%d %H:%M} UTC)"
        for run in runs
    )
    rule = "-" * 70
    several = len(runs) > 1 or len(views) > 1
    header = ["Row", "View", "Unit", "Limit"] if several else ["Row", "Unit", "Limit"]
    body = [line if several else line[:1] + line[2:] for line in lines]
    printed = [line if several else line[:1] + line[2:] for line in figures]

    parts = [
        f".. {rule}",
        f".. {Path(output).name}  {title}, generated",
        f".. {rule}",
        "",
        _wrap(f"Generated by doc/corner_table.py from {config} and the run "
              f"folder{'s' if len(runs) > 1 else ''} {sources}. Rerun the generator "
              "rather than editing this file.", ".. "),
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        "1. Corners",
        "==========",
        "",
        "The corners shown are listed in the next table.",
        "",
        _table(["Corner", "Process", "vdd (V)", "Temp (C)", "Res", "Cap"],
               [[corner["name"], corner.get("process", ""), f"{corner.get('vdd', '')}",
                 f"{corner.get('temp', '')}", corner.get("res", "typ"),
                 corner.get("cap", "typ")] for corner in corners]),
        "",
        "2. Figures",
        "==========",
        "",
        _wrap(f"The next table gives every row of {config} at every corner, from "
              f"the {view_words} netlists. A value marked (miss) lies outside the "
              f"specification's limit, and \"{NO_FIGURE}\" marks a run of the bench "
              "that gave no value."),
        "",
        _table(header + [corner["name"] for corner in corners], body),
        "",
        "3. Misses",
        "=========",
        "",
    ]
    if misses:
        parts += [
            "The values that miss their limit are listed in the next table.",
            "",
            _table(["Row", "Corner", "Value", "Limit"],
                   [[row.name + (" (stretch)" if row.stretch else ""), corner,
                     NO_FIGURE if value is None else f"{_number(value)} {row.unit}".strip(),
                     row.limit()] for row, corner, value in misses]),
            "",
        ]
    else:
        parts += ["Every value lies within its limit.", ""]
    parts += [
        "4. Printed figures",
        "==================",
        "",
        _wrap("Every figure that the benches printed, rows and others, is given "
              "in the next table as printed. An empty cell is a corner at which "
              "the bench did not run."),
        "",
        _table((["Figure", "View"] if several else ["Figure"])
               + [corner["name"] for corner in corners], printed),
        "",
    ]
    return "\n".join(parts)


def _part(text):
    """The document without its title and section titles, for an include.

    Each title line is followed by its rule line of the same length, and the
    document title sits between two such rules.
    """
    lines = text.split("\n")
    kept, skip = [], 0
    for index, line in enumerate(lines):
        if skip:
            skip -= 1
            continue
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if line and set(line) == {"="} and following and lines[index + 2:index + 3] == [line]:
            skip = 2
            continue
        if line and following and set(following) == {"="} and len(following) == len(line):
            skip = 1
            continue
        kept.append(line)
    return "\n".join(kept).replace("\n\n\n", "\n\n")


def _view(run):
    return " and ".join(sorted(set().union(*run.views.values()))) or "no"


def _wrap(text, prefix=""):
    return textwrap.fill(text, 76, initial_indent=prefix, subsequent_indent=prefix,
                         break_long_words=False, break_on_hyphens=False)


def _table(header, rows):
    """reStructuredText simple table, first column never empty."""
    widths = [max(len(str(line[index])) for line in [header, *rows])
              for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def text(line):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
    return "\n".join([rule, text(header), rule, *(text(row) for row in rows), rule])


# ------------------------------------------------------------
# Command line
# ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a row-by-corner table of signoff values as reStructuredText.",
    )
    parser.add_argument("folders", nargs="+", metavar="RUN",
                        help="signoff run or sim folder (the --out folder)")
    parser.add_argument("--config", required=True, help="configuration that was run")
    parser.add_argument("--title", required=True, help="document title")
    parser.add_argument("--output", required=True, help="reStructuredText file to write")
    parser.add_argument("--corners", help="corners to show, with commas between them")
    parser.add_argument("--part", action="store_true",
                        help="leave the titles out, for an include in another document")
    args = parser.parse_args(argv)

    corners = args.corners.split(",") if args.corners else None
    try:
        text, misses = build(args.config, args.folders, args.title, args.output, corners,
                             part=args.part)
    except (ValueError, KeyError) as error:
        print(f"corner_table: error: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    print(f"corner_table: wrote {args.output}, {len(misses)} missed value(s)")
    for row, corner, value in misses:
        shown = NO_FIGURE if value is None else f"{_number(value)} {row.unit}".strip()
        print(f"  {row.name} at {corner}: {shown} ({row.limit()})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
