# ------------------------------------------------------------
# record.py  Long records of intercepts and compression
# ------------------------------------------------------------

import csv
import math
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .deck import run_ngspice, write_deck
from .gain import differential_gain_db, window_delta_db
from .intercept import iip2, iip3, worst_intercept
from .phasor import level_db, phasors
from .wrdata import read_wrdata, sweep_index

SOURCE_OHMS       = 50.0
DROP_DB           = 1.0
POINTS_PER_PERIOD = 32
TWO_TONE_STEP_MAX = 15e-12
ONE_TONE_STEP_MAX = 25e-12
OUTPUT_STEM       = "tones"
TRANSIENT_FILE    = "tones.txt"
AC_FILE           = "tones_ac.txt"


# ------------------------------------------------------------
# Levels and names
# ------------------------------------------------------------

def emf_amplitude(dbm):
    """EMF amplitude (V) of a 50 ohm source with this available power."""
    return math.sqrt(8.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (float(dbm) / 10.0))


def frequency_label(frequency):
    """Short name of a frequency: 0g4, 1g, 2g61, 30m."""
    if frequency >= 100e6:
        text = f"{frequency / 1e9:.6g}"
        return text.replace(".", "g") if "." in text else text + "g"
    text = f"{frequency / 1e6:.6g}"
    return text.replace(".", "m") if "." in text else text + "m"


def level_label(dbm):
    """Short name of a level: m30, p2, m1p5."""
    text = f"{abs(dbm):g}".replace(".", "p")
    return ("m" if dbm < 0 else "p") + text


def signed_imbalance_db(current_p, current_n):
    """Imbalance 20*log10(|Ip| / |In|), positive when outp is larger."""
    return level_db(current_p) - level_db(current_n)


def step_for(frequency, limit, points=POINTS_PER_PERIOD):
    """Largest time step, `points` per period of `frequency`, at most `limit`."""
    return min(limit, 1.0 / (points * frequency))


# ------------------------------------------------------------
# Windows
# ------------------------------------------------------------

@dataclass(frozen=True)
class Windows:
    starts: tuple
    periods: int
    base: float

    @property
    def length(self):
        return self.periods / self.base

    @property
    def stop(self):
        return max(self.starts) + self.length

    def check(self):
        if len(self.starts) != 2 or not self.starts[0] < self.starts[1]:
            raise ValueError(f"need two window starts in rising order, got {self.starts}")
        if self.periods != round(self.periods) or self.periods < 1:
            raise ValueError(f"window must span whole base periods, got {self.periods}")
        if not self.base > 0:
            raise ValueError(f"base frequency must be positive, got {self.base:g} Hz")


def window_levels(waveform, frequencies, start, windows):
    """Tone levels (dB re 1 A) of i_p - i_n, i_p and i_n in one window."""
    time, current_p, current_n = waveform
    currents = {"diff": current_p - current_n, "p": current_p, "n": current_n}
    return {
        name: [level_db(value) for value in
               phasors(time, current, frequencies, start, windows.periods, windows.base)]
        for name, current in currents.items()
    }


def _column(levels, name, index):
    return [row[name][index] for row in levels]


def _largest_change(first, second):
    return max(abs(second[name].intercept_dbm - first[name].intercept_dbm) for name in second)


# ------------------------------------------------------------
# Third order
# ------------------------------------------------------------

@dataclass(frozen=True)
class ThirdOrder:
    iip3: object
    lower: object
    upper: object
    iip3_p: object
    iip3_n: object
    window_delta_db: float
    levels: list


def third_order(pins, waveforms, f1, f2, windows):
    """IIP3 of both sidebands of i_p - i_n and of each output, two windows.

    The figures come from the second window, and the largest change of any
    intercept between the windows shows whether the bench had settled.
    """
    windows.check()
    tones = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    results = []
    for start in windows.starts:
        levels = [window_levels(waveform, tones, start, windows) for waveform in waveforms]
        intercepts = {}
        for name in ("diff", "p", "n"):
            intercepts[name + "_lower"] = iip3(pins, _column(levels, name, 0),
                                               _column(levels, name, 2))
            intercepts[name + "_upper"] = iip3(pins, _column(levels, name, 1),
                                               _column(levels, name, 3))
        results.append((intercepts, levels))

    (first, _), (second, levels) = results
    return ThirdOrder(
        iip3=worst_intercept([second["diff_lower"], second["diff_upper"]]),
        lower=second["diff_lower"],
        upper=second["diff_upper"],
        iip3_p=worst_intercept([second["p_lower"], second["p_upper"]]),
        iip3_n=worst_intercept([second["n_lower"], second["n_upper"]]),
        window_delta_db=_largest_change(first, second),
        levels=levels,
    )


# ------------------------------------------------------------
# Second order
# ------------------------------------------------------------

@dataclass(frozen=True)
class SecondOrder:
    difference: object
    sum: object
    window_delta_db: float
    levels: list


def second_order(pins, waveforms, f1, f2, windows):
    """IIP2 of i_p - i_n at f2 - f1 and at f1 + f2, against its f1 fundamental."""
    windows.check()
    if not 0 < f1 < f2:
        raise ValueError(f"need 0 < f1 < f2, got {f1:g} Hz and {f2:g} Hz")
    tones = [f1, f2, f2 - f1, f1 + f2]
    results = []
    for start in windows.starts:
        levels = [window_levels(waveform, tones, start, windows) for waveform in waveforms]
        fundamental = _column(levels, "diff", 0)
        intercepts = {
            "difference": iip2(pins, fundamental, _column(levels, "diff", 2)),
            "sum":        iip2(pins, fundamental, _column(levels, "diff", 3)),
        }
        results.append((intercepts, levels))

    (first, _), (second, levels) = results
    return SecondOrder(
        difference=second["difference"],
        sum=second["sum"],
        window_delta_db=_largest_change(first, second),
        levels=levels,
    )


# ------------------------------------------------------------
# Compression
# ------------------------------------------------------------

@dataclass(frozen=True)
class Level:
    pin_dbm: float
    gain_db: float
    imbalance_db: float
    window_delta_db: float


@dataclass(frozen=True)
class Compression:
    pin_dbm: float
    imbalance_db: float
    reference: Level
    levels: list = field(default_factory=list)

    @property
    def window_delta_db(self):
        return max(level.window_delta_db for level in self.levels)


def tone_level(waveform, frequency, pin_dbm, windows):
    """Differential gain and signed imbalance of one tone, second window."""
    windows.check()
    time, current_p, current_n = waveform
    pairs = []
    for start in windows.starts:
        found = [
            complex(phasors(time, current, [frequency], start, windows.periods,
                            windows.base)[0])
            for current in (current_p, current_n)
        ]
        pairs.append(tuple(found))
    return Level(
        pin_dbm=float(pin_dbm),
        gain_db=differential_gain_db(*pairs[1], emf_amplitude(pin_dbm)),
        imbalance_db=signed_imbalance_db(*pairs[1]),
        window_delta_db=window_delta_db(pairs[0], pairs[1]),
    )


def compression_point(measure, reference_dbm, ladder_dbm, resolution_db, drop_db=DROP_DB):
    """Input level at which the gain has dropped by `drop_db` from the reference.

    `measure(pin)` returns a Level. The ladder is climbed until the first
    level whose drop reaches `drop_db`, the bracket is then halved until it
    is at most `resolution_db` wide, and the level and the imbalance are
    interpolated linearly in dB inside it.
    """
    ladder = [float(level) for level in ladder_dbm]
    if not ladder:
        raise ValueError("the compression ladder has no levels")
    if any(later <= earlier for earlier, later in zip(ladder, ladder[1:])):
        raise ValueError(f"the compression ladder must rise, got {ladder}")
    if ladder[0] <= reference_dbm:
        raise ValueError(
            f"the ladder must start above the {reference_dbm:g} dBm reference, "
            f"got {ladder[0]:g} dBm"
        )
    if not resolution_db > 0:
        raise ValueError(f"resolution must be positive, got {resolution_db:g} dB")

    reference = measure(reference_dbm)
    levels = [reference]

    def drop(level):
        return reference.gain_db - level.gain_db

    # climb the ladder
    below, above = reference, None
    for pin in ladder:
        level = measure(pin)
        levels.append(level)
        if drop(level) >= drop_db:
            above = level
            break
        below = level
    if above is None:
        largest = max(drop(level) for level in levels)
        raise ValueError(
            f"the gain drops by at most {largest:.3f} dB up to {ladder[-1]:g} dBm, "
            f"the sweep does not reach {drop_db:g} dB of compression"
        )

    # halve the bracket
    while above.pin_dbm - below.pin_dbm > resolution_db:
        level = measure((above.pin_dbm + below.pin_dbm) / 2)
        levels.append(level)
        if drop(level) >= drop_db:
            above = level
        else:
            below = level

    share = (drop_db - drop(below)) / (drop(above) - drop(below))
    return Compression(
        pin_dbm=below.pin_dbm + share * (above.pin_dbm - below.pin_dbm),
        imbalance_db=below.imbalance_db + share * (above.imbalance_db - below.imbalance_db),
        reference=reference,
        levels=sorted(levels, key=lambda level: level.pin_dbm),
    )


# ------------------------------------------------------------
# Small signal
# ------------------------------------------------------------

def ac_imbalance(path, frequencies):
    """Signed imbalance at each frequency of an ac wrdata file of i_p and i_n."""
    data = read_wrdata(path, complex=True)
    if len(data.vectors) != 2:
        raise ValueError(
            f"{path}: expected 2 complex vectors (i_p, i_n), found {len(data.vectors)}"
        )
    result = []
    for frequency in frequencies:
        index = sweep_index(data.scale, frequency, f"{path}: no ac point")
        result.append(signed_imbalance_db(data.vectors[0][index], data.vectors[1][index]))
    return result


# ------------------------------------------------------------
# Point runs
# ------------------------------------------------------------

class PointRunner:
    """Writes and runs one deck per point, one ngspice at a time.

    The run's netlists are included through one file in the folder, so the
    same template serves the transistors and the model.
    """

    def __init__(self, folder, template, netlists, header):
        self.folder = Path(folder)
        self.template = Path(template)
        self.header = Path(header)
        if not self.folder.is_dir():
            raise ValueError(f"{self.folder}: folder not found")
        for path in [self.template, self.header, *map(Path, netlists)]:
            if not path.is_file():
                raise ValueError(f"{path}: file not found")
        self.netlist = self.folder / "top.spice"
        self.netlist.write_text(
            "".join(f".include {Path(name).resolve()}\n" for name in netlists)
        )

    def run(self, name, parameters, outputs=(TRANSIENT_FILE,)):
        """Run the point `name` and return its output files and its seconds."""
        point_header = self.folder / f"{name}_point.spice"
        lines = [f".param {key}={value:.12g}" for key, value in parameters.items()]
        lines.append(f".include {self.header.resolve()}")
        point_header.write_text("\n".join(lines) + "\n")

        # Outputs of an earlier point are removed first, so a run that
        # writes nothing cannot pass with another point's data.
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)

        deck = self.folder / f"{name}.sp"
        deck.write_text(write_deck(self.template, {}, self.netlist, point_header))
        started = clock.monotonic()
        run_ngspice(deck, self.folder)
        seconds = clock.monotonic() - started

        written = []
        for output in outputs:
            source = self.folder / output
            if not source.is_file():
                raise ValueError(f"{deck}: ngspice wrote no {output}")
            target = self.folder / output.replace(OUTPUT_STEM, name, 1)
            source.replace(target)
            written.append(target)
        return written, seconds


def read_currents(path):
    data = read_wrdata(path)
    if len(data.vectors) != 2:
        raise ValueError(f"{path}: expected 2 vectors (i_p, i_n), found {len(data.vectors)}")
    return data.scale, data.vectors[0], data.vectors[1]


def write_table(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([_cell(row[column]) for column in columns])
    return path


def _cell(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return value
