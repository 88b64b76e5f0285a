# ------------------------------------------------------------
# cli.py  Signoff bench post commands
# ------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .gain import differential_gain_db, window_delta_db
from .imbalance import imbalance_db
from .intercept import iip2, iip3, worst_intercept
from .noise import UNIT_AMPLITUDE, noise_figure_db
from .phasor import level_db, phasors
from .wrdata import read_wrdata

SETTLE_LIMIT_DB = 0.05

SCALE_FACTORS = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")


# ------------------------------------------------------------
# Subcommands
# ------------------------------------------------------------

def run_tran_gain(args):
    time, current_p, current_n = _currents(_path(args, args.file))
    phasor_p, phasor_n = _tone(time, current_p, current_n, args.freq, args.start,
                               args.periods, args.freq)
    return {
        "gain_db":      differential_gain_db(phasor_p, phasor_n, args.vemf),
        "imbalance_db": imbalance_db(phasor_p, phasor_n),
    }, None


def run_blocker(args):
    time, current_p, current_n = _currents(_path(args, args.file))
    periods = args.length * args.base
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise ValueError(
            f"window length {args.length:g} s is not a whole number of "
            f"{args.base:g} Hz periods"
        )

    windows = [
        _tone(time, current_p, current_n, args.freq, start, round(periods), args.base)
        for start in args.starts
    ]
    delta = window_delta_db(windows[0], windows[1])
    figures = {
        "imbalance_db":    imbalance_db(*windows[1]),
        "window_delta_db": delta,
    }
    failure = None
    if delta > args.limit:
        failure = (
            f"window_delta_db {delta:.4f} dB exceeds {args.limit:g} dB, "
            f"the bench was not settled"
        )
    return figures, failure


def run_twotone(args):
    if len(args.files) != len(args.pin):
        raise ValueError(
            f"need one --pin level per file, got {len(args.files)} file(s) and "
            f"{len(args.pin)} level(s)"
        )
    f1, f2 = args.f1, args.f2
    tones = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]

    # tone levels per file
    levels = []
    for name in args.files:
        time, current_p, current_n = _currents(_path(args, name))
        differential = phasors(time, current_p - current_n, tones, args.start,
                               args.periods, args.base)
        single = phasors(time, current_n, [f1, f1 + f2], args.start,
                         args.periods, args.base)
        levels.append(
            {
                "f1":     level_db(differential[0]),
                "f2":     level_db(differential[1]),
                "lower":  level_db(differential[2]),
                "upper":  level_db(differential[3]),
                "cs_f1":  level_db(single[0]),
                "cs_im2": level_db(single[1]),
            }
        )

    def column(key):
        return [level[key] for level in levels]

    # intercepts
    lower = iip3(args.pin, column("f1"), column("lower"))
    upper = iip3(args.pin, column("f2"), column("upper"))
    third = worst_intercept([lower, upper])
    second = iip2(args.pin, column("cs_f1"), column("cs_im2"))
    highest = int(np.argmax(args.pin))
    return {
        "iip3_dbm":    third.intercept_dbm,
        "im3_slope":   third.product_slope,
        "iip2_cs_dbm": second.intercept_dbm,
        "im2_cs_dbc":  levels[highest]["cs_im2"] - levels[highest]["cs_f1"],
    }, None


def run_noise(args):
    path = _path(args, args.file)
    data = read_wrdata(path)
    if len(data.vectors) != 1:
        raise ValueError(f"{path}: expected 1 vector (inoise_spectrum), found {len(data.vectors)}")
    frequency, density = data.scale, data.vectors[0]
    if not frequency[0] <= args.freq <= frequency[-1]:
        raise ValueError(
            f"{path}: {args.freq:g} Hz lies outside the sweep "
            f"({frequency[0]:g} to {frequency[-1]:g} Hz)"
        )

    # log-log interpolation between sweep points
    level = np.exp(np.interp(np.log(args.freq), np.log(frequency), np.log(density)))
    return {"nf_db": noise_figure_db(level, UNIT_AMPLITUDE, args.source)}, None


# ------------------------------------------------------------
# Shared steps
# ------------------------------------------------------------

def _path(args, name):
    path = Path(name)
    if path.is_absolute():
        return path
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError(f"{name}: relative file name needs --dir or SIGNOFF_DIR")
    return Path(folder) / path


def _currents(path):
    data = read_wrdata(path)
    if len(data.vectors) != 2:
        raise ValueError(
            f"{path}: expected 2 vectors (i_p, i_n), found {len(data.vectors)}"
        )
    return data.scale, data.vectors[0], data.vectors[1]


def _tone(time, current_p, current_n, frequency, start, periods, base):
    phasor_p, phasor_n = (
        phasors(time, current, [frequency], start, periods, base)[0]
        for current in (current_p, current_n)
    )
    return complex(phasor_p), complex(phasor_n)


def _value(text):
    match = NUMBER.fullmatch(text.strip())
    suffix = match.group(2).lower() if match else ""
    if not match or (suffix and suffix not in SCALE_FACTORS):
        raise argparse.ArgumentTypeError(
            f"{text!r} is not a number (SPICE suffixes f p n u m k meg g t are allowed)"
        )
    return float(match.group(1)) * SCALE_FACTORS.get(suffix, 1.0)


def _count(text):
    value = _value(text)
    if value < 1 or value != round(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of periods")
    return int(value)


# ------------------------------------------------------------
# Command line
# ------------------------------------------------------------

def build_parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="folder of the wrdata files (default $SIGNOFF_DIR)")

    parser = argparse.ArgumentParser(
        prog="python3 -m measure",
        description="Figures from ngspice wrdata files, printed as 'name = number'.",
    )
    commands = parser.add_subparsers(dest="command", required=True)

    tran = commands.add_parser(
        "tran-gain", parents=[common],
        help="differential gain and imbalance at one tone",
        description="FILE columns: time i_p time i_n (wrdata FILE i_p i_n).",
    )
    tran.add_argument("file")
    tran.add_argument("--freq", type=_value, required=True, help="tone frequency (Hz)")
    tran.add_argument("--vemf", type=_value, required=True, help="source EMF amplitude (V)")
    tran.add_argument("--start", type=_value, required=True, help="window start (s)")
    tran.add_argument("--periods", type=_count, required=True, help="whole tone periods")
    tran.set_defaults(run=run_tran_gain)

    blocker = commands.add_parser(
        "blocker", parents=[common],
        help="imbalance under a blocker and settling between two windows",
        description="FILE columns: time i_p time i_n (wrdata FILE i_p i_n).",
    )
    blocker.add_argument("file")
    blocker.add_argument("--freq", type=_value, required=True, help="wanted tone frequency (Hz)")
    blocker.add_argument("--base", type=_value, required=True,
                         help="common divisor of wanted and blocker frequencies (Hz)")
    blocker.add_argument("--starts", type=_value, nargs=2, required=True,
                         metavar=("FIRST", "SECOND"), help="window starts (s)")
    blocker.add_argument("--length", type=_value, required=True,
                         help="window length (s), whole base periods")
    blocker.add_argument("--limit", type=_value, default=SETTLE_LIMIT_DB,
                         help=f"settling limit (dB, default {SETTLE_LIMIT_DB})")
    blocker.set_defaults(run=run_blocker)

    twotone = commands.add_parser(
        "twotone", parents=[common],
        help="IIP3 of the differential output and IIP2 of the common-source path",
        description="Each FILE columns: time i_p time i_n (wrdata FILE i_p i_n).",
    )
    twotone.add_argument("files", nargs="+", metavar="FILE")
    twotone.add_argument("--pin", type=_value, nargs="+", required=True,
                         help="available power per tone for each file (dBm)")
    twotone.add_argument("--f1", type=_value, required=True, help="first tone (Hz)")
    twotone.add_argument("--f2", type=_value, required=True, help="second tone (Hz)")
    twotone.add_argument("--start", type=_value, required=True, help="window start (s)")
    twotone.add_argument("--base", type=_value, required=True,
                         help="tone spacing or common divisor (Hz)")
    twotone.add_argument("--periods", type=_count, default=1,
                         help="whole base periods in the window (default 1)")
    twotone.set_defaults(run=run_twotone)

    noise = commands.add_parser(
        "noise", parents=[common],
        help="noise figure from an input-referred noise sweep",
        description="FILE columns: frequency inoise (wrdata FILE inoise_spectrum), "
                    "with a noiseless source resistor.",
    )
    noise.add_argument("file")
    noise.add_argument("--freq", type=_value, required=True, help="spot frequency (Hz)")
    noise.add_argument("--source", type=_value, default=50.0,
                       help="source resistance (ohm, default 50)")
    noise.set_defaults(run=run_noise)

    return parser


def main(argv=None):
    parser = build_parser()
    args = parser.parse_args(argv)
    try:
        figures, failure = args.run(args)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is not a finite number ({value})")
    except ValueError as error:
        print(f"measure {args.command}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    if failure:
        print(f"measure {args.command}: error: {failure}", file=sys.stderr)
        return 1
    return 0
