#!/usr/bin/env python3
# ------------------------------------------------------------
# datasheet_plots.py  Datasheet curves from signoff run folders
# ------------------------------------------------------------

import argparse
import csv
import re
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")

import matplotlib.image                                    # noqa: E402
import matplotlib.pyplot as pyplot                         # noqa: E402
import matplotlib.ticker                                   # noqa: E402

pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.color": "#e0e0e0",
                        "figure.dpi": 100})

# measure package of this checkout
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.deck import TROUBLE                            # noqa: E402
from measure.noise import UNIT_AMPLITUDE, noise_figure_db  # noqa: E402
from measure.wrdata import read_wrdata                     # noqa: E402

SOURCE_OHMS     = 50.0
REFERENCE_OHMS  = 100.0
SPOT_HZ         = 1e9
BAND_HZ         = (0.4e9, 2.5e9)
BAND_DROP_DB    = 1.0
COLOUR_STEP     = 32
PRINTED         = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
LEVEL_FOLDER    = re.compile(r"^(?P<corner>.+)_blocker_dbm_(?P<level>[-+]?\d+(?:\.\d*)?)$")

# Printed figures that the curves must reproduce, to a little more than
# the rounding of the printed digits
AGREEMENT = {
    "gain_1g_db":   1e-4,
    "band_dev_db":  1e-4,
    "s11_max_db":   1e-4,
    "f_low_ghz":    1e-5,
    "f_high_ghz":   1e-4,
    "nf_db":        1e-4,
    "imbalance_db": 3e-4,
}


@dataclass
class Run:
    folder: Path
    written: datetime
    view: str

    def note(self):
        return f"{self.folder}, written {self.written:%Y-%m-%d %H:%M} UTC, {self.view}"


@dataclass
class Corner:
    name: str
    frequency: np.ndarray
    gain_db: np.ndarray
    imbalance_db: np.ndarray
    s11_db: np.ndarray
    wide_frequency: np.ndarray
    wide_drop_db: np.ndarray
    noise_frequency: np.ndarray
    nf_db: np.ndarray
    gain_1g_db: float
    band_dev_db: float
    f_low_hz: float
    f_high_hz: float
    nf_1g_db: float


# ------------------------------------------------------------
# Curves
# ------------------------------------------------------------

def differential_gain_db(current_p, current_n, reference_ohms=REFERENCE_OHMS):
    """Differential current gain 20*log10(|Ip - In| * 100 ohm) per volt of EMF.

    Both currents flow into their loads, so antiphase outputs add.
    """
    difference = np.abs(np.asarray(current_p, dtype=complex) - np.asarray(current_n, dtype=complex))
    if np.any(difference == 0):
        raise ValueError("differential output current Ip - In is zero")
    return 20.0 * np.log10(difference * reference_ohms)


def signed_imbalance_db(current_p, current_n):
    """20*log10(|Ip| / |In|), positive where outp is the larger."""
    magnitude_p = np.abs(np.asarray(current_p, dtype=complex))
    magnitude_n = np.abs(np.asarray(current_n, dtype=complex))
    if np.any(magnitude_p == 0) or np.any(magnitude_n == 0):
        raise ValueError("an output current is zero, imbalance is undefined")
    return 20.0 * np.log10(magnitude_p / magnitude_n)


def s11_db(node_voltage, source_current, source_ohms=SOURCE_OHMS):
    """Input reflection from the voltage behind the source resistor.

    The current is ngspice's i(vsrc), which flows into the source's positive
    terminal, so the current into the circuit is its negative.
    """
    current = -np.asarray(source_current, dtype=complex)
    if np.any(current == 0):
        raise ValueError("source current is zero, input impedance is undefined")
    impedance = np.asarray(node_voltage, dtype=complex) / current
    reflection = np.abs((impedance - source_ohms) / (impedance + source_ohms))
    if np.any(reflection == 0):
        raise ValueError("input is matched exactly, S11 in dB is undefined")
    return 20.0 * np.log10(reflection)


def value_at(frequency, values, spot):
    """Value at one frequency of the sweep, which must hold it exactly."""
    frequency = np.asarray(frequency, dtype=float)
    match = np.flatnonzero(np.abs(frequency - spot) <= 1e-6 * spot)
    if match.size == 0:
        raise ValueError(f"the sweep has no point at {spot:g} Hz")
    return float(np.asarray(values)[match[0]])


def band_edges(frequency, drop_db):
    """First rising and last falling crossing of zero, linear in frequency.

    `drop_db` is the gain against its 1 GHz value plus the allowed drop, as
    the ac bench forms it, so it is positive inside the band.
    """
    frequency = np.asarray(frequency, dtype=float)
    drop = np.asarray(drop_db, dtype=float)
    rising = np.flatnonzero((drop[:-1] < 0) & (drop[1:] >= 0))
    falling = np.flatnonzero((drop[:-1] >= 0) & (drop[1:] < 0))
    if rising.size == 0 or falling.size == 0:
        raise ValueError("the wide sweep does not hold both band edges")

    def crossing(index):
        low, high = drop[index], drop[index + 1]
        return frequency[index] + (frequency[index + 1] - frequency[index]) * low / (low - high)
    return float(crossing(rising[0])), float(crossing(falling[-1]))


def noise_figure_curve(frequency, density):
    """Noise figure of each sweep point from inoise_spectrum, noiseless source."""
    return noise_figure_db(np.asarray(density, dtype=float), UNIT_AMPLITUDE, SOURCE_OHMS)


def noise_figure_at(frequency, density, spot):
    """Noise figure at one frequency, log-log interpolated as the noise bench does."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= spot <= frequency[-1]:
        raise ValueError(f"{spot:g} Hz lies outside the noise sweep "
                         f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    level = np.exp(np.interp(np.log(spot), np.log(frequency), np.log(density)))
    return noise_figure_db(level, UNIT_AMPLITUDE, SOURCE_OHMS)


def worst(values, key=abs):
    """Entry of the largest key, the first one of equal keys."""
    values = list(values)
    if not values:
        raise ValueError("no values to take the worst of")
    return max(values, key=key)


# ------------------------------------------------------------
# Run folders
# ------------------------------------------------------------

def read_run(folder):
    """Date and view of a signoff sim folder."""
    folder = Path(folder)
    table = folder / "spec" / "values.csv"
    if not table.is_file():
        raise ValueError(f"{table}: file not found, the run left no values")
    written = datetime.fromtimestamp(table.stat().st_mtime, timezone.utc)

    netlists = sorted((folder / "netlists").glob("*.spice"))
    if not netlists:
        raise ValueError(f"{folder / 'netlists'}: no netlists, the view is unknown")
    drawn = [path.name.split(".")[0] for path in netlists if ".schematic." not in path.name]
    drawn_only = [path.name.split(".")[0] for path in netlists if ".schematic." in path.name]
    if drawn:
        view = f"extracted {' and '.join(drawn)}"
        if drawn_only:
            view += f", {' and '.join(drawn_only)} as schematics"
    else:
        view = "schematic"
    return Run(folder, written, view)


def bench_folder(run_folder, bench, corner):
    folder = Path(run_folder) / "spec" / bench / corner
    if not folder.is_dir():
        raise ValueError(f"{folder}: no run of {bench} at {corner}")
    return folder


def printed_figures(folder, log):
    path = Path(folder) / log
    if not path.is_file():
        raise ValueError(f"{path}: file not found")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if TROUBLE.search(line):
            raise ValueError(f"{path}: the run failed ({line.strip()})")
        match = PRINTED.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def printed(figures, name, folder):
    if name not in figures:
        raise ValueError(f"{folder}: the bench printed no {name}")
    return figures[name]


def agree(name, curve_value, printed_value, folder):
    if abs(curve_value - printed_value) > AGREEMENT[name]:
        raise ValueError(
            f"{folder}: {name} is {curve_value:.6g} from the curves and "
            f"{printed_value:.6g} as printed"
        )


def ac_vectors(path):
    data = read_wrdata(path, complex=True)
    if len(data.vectors) != 4:
        raise ValueError(
            f"{path}: expected 4 complex vectors (i(vprobp), i(vprobn), v(srcb), "
            f"i(vsrc)), found {len(data.vectors)}"
        )
    return data.scale.real, data.vectors


def read_corner(run_folder, name):
    """Curves of one corner from its ac and noise runs."""
    ac = bench_folder(run_folder, "ac", name)
    frequency, (current_p, current_n, node, source) = ac_vectors(ac / "ac_band.txt")
    wide_frequency, (wide_p, wide_n, _, _) = ac_vectors(ac / "ac_wide.txt")
    if frequency[0] > BAND_HZ[0] or frequency[-1] < BAND_HZ[1]:
        raise ValueError(f"{ac / 'ac_band.txt'}: the sweep does not cover 0.4 to 2.5 GHz")

    gain = differential_gain_db(current_p, current_n)
    gain_1g = value_at(frequency, gain, SPOT_HZ)
    reflection = s11_db(node, source)
    drop = differential_gain_db(wide_p, wide_n) - gain_1g + BAND_DROP_DB
    f_low, f_high = band_edges(wide_frequency, drop)

    # the bench's own figures, which the curves must reproduce
    figures = printed_figures(ac, "run.log")
    agree("gain_1g_db", gain_1g, printed(figures, "gain_1g_db", ac), ac)
    band_dev = float(np.max(np.abs(gain - gain_1g)))
    agree("band_dev_db", band_dev, printed(figures, "band_dev_db", ac), ac)
    agree("s11_max_db", float(reflection.max()), printed(figures, "s11_max_db", ac), ac)
    agree("f_low_ghz", f_low / 1e9, printed(figures, "f_low_ghz", ac), ac)
    agree("f_high_ghz", f_high / 1e9, printed(figures, "f_high_ghz", ac), ac)

    noise = bench_folder(run_folder, "noise", name)
    data = read_wrdata(noise / "noise.txt")
    if len(data.vectors) != 1:
        raise ValueError(f"{noise / 'noise.txt'}: expected 1 vector (inoise_spectrum), "
                         f"found {len(data.vectors)}")
    nf_1g = noise_figure_at(data.scale, data.vectors[0], SPOT_HZ)
    agree("nf_db", nf_1g, printed(printed_figures(noise, "command.log"), "nf_db", noise), noise)

    return Corner(
        name=name,
        frequency=frequency,
        gain_db=gain,
        imbalance_db=signed_imbalance_db(current_p, current_n),
        s11_db=reflection,
        wide_frequency=wide_frequency,
        wide_drop_db=drop - BAND_DROP_DB,
        noise_frequency=data.scale,
        nf_db=noise_figure_curve(data.scale, data.vectors[0]),
        gain_1g_db=gain_1g,
        band_dev_db=band_dev,
        f_low_hz=f_low,
        f_high_hz=f_high,
        nf_1g_db=nf_1g,
    )


def read_blocker_sweep(run_folder, corners, levels):
    """Blocker figures for each corner and level, in level order.

    The bench prints the imbalance as a magnitude, and its sign is taken
    from the small-signal point and the two path moves, whose difference
    is the change of 20*log10(|Ip| / |In|) under the blocker.
    """
    root = Path(run_folder) / "spec" / "blocker"
    if not root.is_dir():
        raise ValueError(f"{root}: no blocker runs")
    found = {}
    for folder in root.iterdir():
        match = LEVEL_FOLDER.match(folder.name)
        if folder.is_dir() and match:
            found[(match.group("corner"), float(match.group("level")))] = folder

    sweep = {}
    for corner in corners:
        points = []
        for level in levels:
            folder = found.get((corner, level))
            if folder is None:
                raise ValueError(f"{root}: no blocker run at {corner}, {level:g} dBm")
            figures = printed_figures(folder, "command.log")
            small = read_wrdata(folder / "blocker_ac.txt", complex=True)
            if len(small.vectors) != 2:
                raise ValueError(f"{folder / 'blocker_ac.txt'}: expected 2 complex vectors "
                                 f"(i(vprobp), i(vprobn)), found {len(small.vectors)}")
            small_signal = value_at(small.scale.real,
                                    signed_imbalance_db(*small.vectors), SPOT_HZ)
            move_p = printed(figures, "move_p_db", folder)
            move_n = printed(figures, "move_n_db", folder)
            signed = small_signal + move_p - move_n
            # The moves are those of the settled windows. A bench that also
            # judges the blocker's onset prints the settled figure apart, and
            # its imbalance_db is the worse of the two.
            magnitude = printed(figures, "imbalance_db", folder)
            settled = figures.get("imbalance_settled_db", magnitude)
            agree("imbalance_db", abs(signed), settled, folder)
            points.append({
                "level_dbm":       level,
                "imbalance_db":    magnitude,
                "signed_db":       signed,
                "small_signal_db": small_signal,
                "move_p_db":       move_p,
                "move_n_db":       move_n,
                "window_delta_db": printed(figures, "window_delta_db", folder),
            })
        sweep[corner] = points
    return sweep


def read_limits(path):
    """Limits of the specification's rows, by row name."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    limits = {spec["name"]: spec for spec in data.get("spec", [])}
    for name in ("band", "s11", "nf", "blocker_imbalance"):
        if "max" not in limits.get(name, {}):
            raise ValueError(f"{path}: row {name} has no max")
    return {name: limits[name]["max"] for name in ("band", "s11", "nf", "blocker_imbalance")}


# ------------------------------------------------------------
# Plots
# ------------------------------------------------------------

def _styles(corners, locked):
    """Dark tab20 colours first, then the light ones, and heavier locked corners."""
    colours = matplotlib.colormaps["tab20"].colors
    styles = {}
    for index, corner in enumerate(corners):
        styles[corner.name] = {
            "color": colours[2 * index if index < 10 else 2 * (index - 10) + 1],
            "linewidth": 1.5 if corner.name in locked else 0.9,
            "label": corner.name,
        }
    return styles


def _limit(axis, value, horizontal=True, label=None):
    line = axis.axhline if horizontal else axis.axvline
    line(value, color="black", linestyle="--", linewidth=1.0, label=label)


def _frequency_axis(axis, low, high):
    axis.set_xlim(low / 1e9, high / 1e9)
    axis.set_xlabel("Frequency (GHz)")
    if axis.get_xscale() == "log":
        axis.xaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
        axis.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
        axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())


def _save(figure, path, source):
    """PNG with a text chunk that names the generator and the runs.

    Colours are rounded to eight levels a channel, which halves the file
    and leaves the antialiased lines looking the same.
    """
    figure.canvas.draw()
    picture = np.asarray(figure.canvas.buffer_rgba())[:, :, :3].astype(float)
    picture = (np.round(picture / COLOUR_STEP) * COLOUR_STEP).clip(0, 255).astype(np.uint8)
    pyplot.close(figure)
    matplotlib.image.imsave(path, picture, pil_kwargs={"optimize": True}, metadata={
        "Comment": f"Generated by doc/datasheet_plots.py from {source}",
    })


def plot_gain(corners, locked, limits, path, source):
    styles = _styles(corners, locked)
    figure, (wide, gain, imbalance) = pyplot.subplots(3, 1, figsize=(7.0, 7.6))
    for corner in corners:
        style = styles[corner.name]
        wide.semilogx(corner.wide_frequency / 1e9, corner.wide_drop_db, **style)
        gain.plot(corner.frequency / 1e9, corner.gain_db, **style)
        imbalance.plot(corner.frequency / 1e9, corner.imbalance_db, **style)

    # wide sweep against the band limits
    for value in (-limits["band"], limits["band"]):
        _limit(wide, value)
    for edge in BAND_HZ:
        _limit(wide, edge / 1e9, horizontal=False)
    _frequency_axis(wide, 1e7, 1e10)
    wide.set_ylim(-4, 2)
    wide.set_ylabel("Gain against 1 GHz (dB)")
    wide.set_title("Differential gain against its 1 GHz value, limits dashed")

    _frequency_axis(gain, *BAND_HZ)
    gain.set_ylabel("Differential gain (dB)")
    gain.set_title("Differential current gain, 100 ohm reference")

    _frequency_axis(imbalance, *BAND_HZ)
    imbalance.set_ylabel("|Ip| / |In| (dB)")
    imbalance.set_title("Output imbalance, small signal")

    handles, labels = gain.get_legend_handles_labels()
    figure.legend(handles, labels, loc="center right", fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0, 0.8, 1))
    _save(figure, path, source)


def plot_s11(corners, locked, limits, path, source):
    styles = _styles(corners, locked)
    figure, axis = pyplot.subplots(figsize=(7.0, 3.6))
    for corner in corners:
        axis.plot(corner.frequency / 1e9, corner.s11_db, **styles[corner.name])
    _limit(axis, limits["s11"], label=f"limit {limits['s11']:g} dB")
    _frequency_axis(axis, *BAND_HZ)
    axis.set_ylabel("S11 (dB)")
    axis.set_title("Input reflection, 50 ohm source")
    axis.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7, frameon=False)
    figure.tight_layout()
    _save(figure, path, source)


def plot_nf(corners, locked, limits, path, source):
    styles = _styles(corners, locked)
    figure, axis = pyplot.subplots(figsize=(7.0, 3.6))
    for corner in corners:
        axis.semilogx(corner.noise_frequency / 1e9, corner.nf_db, **styles[corner.name])
    _limit(axis, limits["nf"], label=f"limit {limits['nf']:g} dB at 1 GHz")
    axis.axvline(SPOT_HZ / 1e9, color="grey", linestyle=":", linewidth=1.0)
    _frequency_axis(axis, corners[0].noise_frequency[0], corners[0].noise_frequency[-1])
    axis.set_ylabel("Noise figure (dB)")
    axis.set_title("Noise figure from .noise, source at 290 K")
    axis.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7, frameon=False)
    figure.tight_layout()
    _save(figure, path, source)


def plot_blocker(sweep, limits, path, source):
    figure, axis = pyplot.subplots(figsize=(5.6, 3.4))
    colours = matplotlib.colormaps["tab10"].colors
    for index, (corner, points) in enumerate(sweep.items()):
        axis.plot([point["level_dbm"] for point in points],
                  [point["signed_db"] for point in points], marker="o",
                  color=colours[index], label=corner)
        axis.axhline(points[0]["small_signal_db"], color=colours[index], linestyle=":",
                     linewidth=1.0, label=f"{corner}, small signal")
    limit = limits["blocker_imbalance"]
    _limit(axis, limit, label=f"limit {limit:g} dB at -10 dBm")
    _limit(axis, -limit)
    axis.set_ylim(-1.2 * limit, 1.2 * limit)
    axis.set_xticks([point["level_dbm"] for point in points])
    axis.set_xlabel("Blocker at 1.7 GHz (dBm)")
    axis.set_ylabel("|Ip| / |In| at 1 GHz (dB)")
    axis.set_title("Output imbalance under a blocker, -40 dBm tone")
    axis.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7, frameon=False)
    figure.tight_layout()
    _save(figure, path, source)


# ------------------------------------------------------------
# Tables
# ------------------------------------------------------------

def write_csv(path, source, header, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by doc/datasheet_plots.py from {source}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def gain_rows(corners):
    rows = []
    for corner in corners:
        inside = (corner.frequency >= BAND_HZ[0]) & (corner.frequency <= BAND_HZ[1])
        imbalance = worst(corner.imbalance_db[inside])
        rows.append([corner.name, f"{corner.gain_1g_db:.3f}", f"{corner.band_dev_db:.3f}",
                     f"{corner.f_low_hz / 1e9:.4f}", f"{corner.f_high_hz / 1e9:.3f}",
                     f"{imbalance:.3f}"])
    return rows


def s11_rows(corners):
    rows = []
    for corner in corners:
        index = int(np.argmax(corner.s11_db))
        rows.append([corner.name, f"{corner.s11_db[index]:.2f}",
                     f"{corner.frequency[index] / 1e9:.2f}"])
    return rows


def nf_rows(corners):
    rows = []
    for corner in corners:
        inside = (corner.noise_frequency >= BAND_HZ[0]) & (corner.noise_frequency <= BAND_HZ[1])
        rows.append([corner.name, f"{corner.nf_1g_db:.2f}",
                     f"{corner.nf_db[inside].min():.2f}", f"{corner.nf_db[inside].max():.2f}"])
    return rows


def blocker_rows(sweep):
    return [[corner, f"{point['level_dbm']:g}", f"{point['imbalance_db']:.4f}",
             f"{point['signed_db']:.4f}", f"{point['move_p_db']:.4f}",
             f"{point['move_n_db']:.4f}", f"{point['window_delta_db']:.4f}"]
            for corner, points in sweep.items() for point in points]


# ------------------------------------------------------------
# Command line
# ------------------------------------------------------------

def _names(text):
    names = [name for name in text.split(",") if name]
    if not names:
        raise argparse.ArgumentTypeError("give at least one name")
    return names


def _levels(text):
    try:
        return [float(level) for level in _names(text)]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of levels in dBm") from None


def build(args):
    limits = read_limits(args.limits)
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    notes = []

    # frequency curves
    run = read_run(args.curves)
    corners = [read_corner(args.curves, name) for name in args.corners]
    locked = set(args.locked or ())
    source = f"{run.folder} ({run.view}, written {run.written:%Y-%m-%d %H:%M} UTC)"
    plots = [
        ("gain_imbalance", plot_gain,
         ["corner", "gain_1g_db", "band_dev_db", "f_low_ghz", "f_high_ghz",
          "imbalance_worst_db"], gain_rows),
        ("s11", plot_s11, ["corner", "s11_max_db", "at_ghz"], s11_rows),
        ("nf", plot_nf, ["corner", "nf_1g_db", "nf_band_min_db", "nf_band_max_db"], nf_rows),
    ]
    for name, plot, header, rows in plots:
        plot(corners, locked, limits, output / f"{name}.png", source)
        write_csv(output / f"{name}.csv", source, header, rows(corners))
        notes.append(f"{name}.png: {run.note()}")

    # blocker sweep
    sweep_run = read_run(args.blocker)
    sweep = read_blocker_sweep(args.blocker, args.blocker_corners, args.levels)
    source = (f"{sweep_run.folder} ({sweep_run.view}, written "
              f"{sweep_run.written:%Y-%m-%d %H:%M} UTC)")
    plot_blocker(sweep, limits, output / "blocker_imbalance.png", source)
    write_csv(output / "blocker_imbalance.csv", source,
              ["corner", "blocker_dbm", "imbalance_db", "signed_db", "move_p_db",
               "move_n_db", "window_delta_db"], blocker_rows(sweep))
    notes.append(f"blocker_imbalance.png: {sweep_run.note()}")
    return notes


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the datasheet's curves as PNGs, with a CSV of their figures.",
    )
    parser.add_argument("--curves", required=True,
                        help="signoff sim folder of the ac and noise benches")
    parser.add_argument("--corners", required=True, type=_names,
                        help="corners of the curves, with commas between them")
    parser.add_argument("--locked", type=_names,
                        help="corners drawn with heavier lines, with commas between them")
    parser.add_argument("--blocker", required=True,
                        help="signoff sim folder of the blocker level sweep")
    parser.add_argument("--blocker-corners", required=True, type=_names,
                        help="corners of the blocker sweep")
    parser.add_argument("--levels", required=True, type=_levels,
                        help="blocker levels in dBm, with commas between them")
    parser.add_argument("--limits", default="signoff/kosbal.limits.toml",
                        help="limits file of the specification")
    parser.add_argument("--output", default="doc/datasheet", help="folder of the PNGs")
    args = parser.parse_args(argv)

    try:
        notes = build(args)
    except ValueError as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"datasheet_plots: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
