# ------------------------------------------------------------
# cli.py  Signoff bench commands
# ------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .deck import run_ngspice, write_deck
from .gain import differential_gain_db, move_db, window_delta_db
from .imbalance import imbalance_db
from .intercept import iip2, iip3, worst_intercept
from .model import (bandpass, fit_admittance, fit_bandpass, fit_zero, norton,
                    output_admittance, taylor_terms)
from .netlist import find_units, gate_resistors, read_gates, with_gate_resistors
from .noise import UNIT_AMPLITUDE, cancellation_db, noise_figure_db, referred_density, share
from .phasor import level_db, phasors
from .record import (AC_FILE, ONE_TONE_STEP_MAX, TRANSIENT_FILE, TWO_TONE_STEP_MAX,
                     PointRunner, Windows, ac_imbalance, compression_point,
                     emf_amplitude, frequency_label, level_label, read_currents,
                     second_order, step_for, third_order, tone_level, window_levels,
                     write_table)
from .wrdata import read_wrdata, sweep_index

ROOT            = Path(__file__).resolve().parents[1]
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
UNIT_BLOCK = re.compile(r"^\*@units\s", re.MULTILINE)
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
    if (args.ac is None) != (args.vemf is None):
        raise ValueError("--ac and --vemf are given together or not at all")
    time, current_p, current_n = _currents(_path(args, args.file))
    periods = _window_periods(args.length, args.base)

    windows = [
        _tone(time, current_p, current_n, args.freq, start, periods, args.base)
        for start in args.starts
    ]
    delta = window_delta_db(windows[0], windows[1])
    settled = imbalance_db(*windows[1])
    figures = {
        "imbalance_db":         settled,
        "imbalance_settled_db": settled,
        "window_delta_db":      delta,
    }

    # From the end of the blocker's edge on, every window up to the first
    # settled one is judged too, and the row takes the worse figure.
    if args.onset is not None:
        onset, worst_at = _onset_imbalance(time, current_p, current_n, args, periods)
        figures.update(
            imbalance_db=max(settled, onset),
            imbalance_onset_db=onset,
            onset_worst_ns=(worst_at - args.onset) * 1e9,
        )

    # path moves against the ac point
    if args.ac is not None:
        small_p, small_n = _ac_point(_path(args, args.ac), args.freq)
        move_p = move_db(windows[1][0], small_p, args.vemf)
        move_n = move_db(windows[1][1], small_n, args.vemf)
        figures.update(
            move_p_db=move_p,
            move_n_db=move_n,
            path_move_db=abs(move_p - move_n),
        )

    failure = None
    if delta > args.limit:
        failure = (
            f"window_delta_db {delta:.4f} dB exceeds {args.limit:g} dB, "
            f"the bench was not settled"
        )
    return figures, failure


def _onset_imbalance(time, current_p, current_n, args, periods):
    """Worst imbalance of the windows from the onset to the first settled window."""
    count = (args.starts[0] - args.onset) / args.length
    if count < 1 or abs(count - round(count)) > 1e-6 * count:
        raise ValueError(
            f"onset {args.onset:g} s is not a whole number of {args.length:g} s "
            f"windows before the first settled window at {args.starts[0]:g} s"
        )
    worst, worst_at = -1.0, None
    for index in range(round(count)):
        start = args.onset + index * args.length
        value = imbalance_db(*_tone(time, current_p, current_n, args.freq, start,
                                    periods, args.base))
        if value > worst:
            worst, worst_at = value, start
    return worst, worst_at


def run_twotone(args):
    if len(args.files) != len(args.pin):
        raise ValueError(
            f"need one --pin level per file, got {len(args.files)} file(s) and "
            f"{len(args.pin)} level(s)"
        )
    periods = _window_periods(args.length, args.base)
    waveforms = [_currents(_path(args, name)) for name in args.files]
    (first, _), (second, im2_cs_dbc) = (
        _intercepts(waveforms, args, start, periods) for start in args.starts
    )

    # settling between the windows
    delta = max(
        abs(second[name].intercept_dbm - first[name].intercept_dbm) for name in second
    )
    figures = {
        "iip3_dbm":        second["iip3"].intercept_dbm,
        "iip3_p_dbm":      second["iip3_p"].intercept_dbm,
        "iip3_n_dbm":      second["iip3_n"].intercept_dbm,
        "im3_slope":       second["iip3"].product_slope,
        "iip2_cs_dbm":     second["iip2_cs"].intercept_dbm,
        "iip2_dbm":        second["iip2"].intercept_dbm,
        "im2_cs_slope":    second["iip2_cs"].product_slope,
        "im2_cs_dbc":      im2_cs_dbc,
        "window_delta_db": delta,
    }
    failure = None
    if delta > args.limit:
        failure = (
            f"window_delta_db {delta:.4f} dB exceeds {args.limit:g} dB, "
            f"the intercepts were still moving"
        )
    return figures, failure


def _intercepts(waveforms, args, start, periods):
    f1, f2 = args.f1, args.f2
    tones = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]

    # tone levels per file and output
    levels = {"diff": [], "p": [], "n": [], "cs": [], "diff_im2": []}
    for time, current_p, current_n in waveforms:
        for name, current in (("diff", current_p - current_n), ("p", current_p),
                              ("n", current_n)):
            found = phasors(time, current, tones, start, periods, args.base)
            levels[name].append([level_db(value) for value in found])
        found = phasors(time, current_n, [f1, f1 + f2], start, periods, args.base)
        levels["cs"].append([level_db(value) for value in found])
        found = phasors(time, current_p - current_n, [f1, f1 + f2], start, periods, args.base)
        levels["diff_im2"].append([level_db(value) for value in found])

    def column(name, index):
        return [row[index] for row in levels[name]]

    def third_order(name):
        lower = iip3(args.pin, column(name, 0), column(name, 2))
        upper = iip3(args.pin, column(name, 1), column(name, 3))
        return worst_intercept([lower, upper])

    intercepts = {
        "iip3":    third_order("diff"),
        "iip3_p":  third_order("p"),
        "iip3_n":  third_order("n"),
        "iip2_cs": iip2(args.pin, column("cs", 0), column("cs", 1)),
        "iip2":    iip2(args.pin, column("diff_im2", 0), column("diff_im2", 1)),
    }
    highest = levels["cs"][int(np.argmax(args.pin))]
    return intercepts, highest[1] - highest[0]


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
    figures = {"nf_db": noise_figure_db(level, UNIT_AMPLITUDE, args.source)}

    # CG channel noise, differential output against outp alone
    if args.cancel:
        differential, single = (
            _contributions(_path(args, name), args.freq) for name in args.cancel
        )
        figures["cg_cancel_db"] = cancellation_db(
            referred_density(single[2:], single[1], single[0], UNIT_AMPLITUDE),
            referred_density(differential[2:], differential[1], differential[0],
                             UNIT_AMPLITUDE),
        )
        figures["cg_share_pct"] = 100.0 * share(differential[2:], differential[1],
                                                UNIT_AMPLITUDE)
    return figures, None


def run_sim(args):
    folder = Path(args.dir or _environment("SIGNOFF_DIR"))
    netlist = Path(args.netlist or _environment("SIGNOFF_NETLIST"))
    header = Path(args.header or _environment("SIGNOFF_HEADER"))

    # A template without unit blocks takes any netlist, the model's too.
    needs_units = args.gates or UNIT_BLOCK.search(_read(args.template))
    units = find_units(netlist) if needs_units else {}

    # gate resistors
    if args.gates:
        resistors = gate_resistors(units, read_gates(args.gates))
        gated = folder / f"{netlist.stem}_gates.spice"
        gated.write_text(with_gate_resistors(netlist, resistors))
        netlist = gated

    deck = folder / Path(args.template).name
    deck.write_text(write_deck(args.template, units, netlist, header))
    return dict(run_ngspice(deck, folder)), None


def run_model(args):
    folder = Path(args.dir or _environment("SIGNOFF_DIR"))
    netlist = Path(args.netlist or _environment("SIGNOFF_NETLIST")).resolve()
    header = Path(args.header or _environment("SIGNOFF_HEADER"))
    osdi = Path(args.osdi).resolve()
    if not osdi.is_file():
        raise ValueError(f"{osdi}: file not found, make model compiles it")
    top_level = Path(args.top).resolve()
    if not top_level.is_file():
        raise ValueError(f"{top_level}: file not found")

    # transistors
    transistors = folder / "transistors"
    transistors.mkdir(exist_ok=True)
    top = transistors / "top.spice"
    top.write_text(f"* KOSBAL transistors\n.include {netlist}\n.include {top_level}\n")
    measured = _bench(args.ac, top, header, transistors)
    _bench(args.twotone, top, header, transistors)

    # fit and model
    parameters = fit_model(transistors, args, measured)
    modelled = folder / "model"
    modelled.mkdir(exist_ok=True)
    card = modelled / "kosbal_model.spice"
    card.write_text(model_card(parameters, osdi, os.environ.get("SIGNOFF_CORNER", "unknown")))
    predicted = _bench(args.ac, card, header, modelled)
    _bench(args.twotone, card, header, modelled)

    # comparison
    twotone = [_twotone_figures(args, where) for where in (transistors, modelled)]
    gain, model_gain = (_figure(found, "gain_1g_db") for found in (measured, predicted))
    return {
        "gain_db":           gain,
        "model_gain_db":     model_gain,
        "gain_err_db":       abs(model_gain - gain),
        "iip3_dbm":          twotone[0]["iip3_dbm"],
        "model_iip3_dbm":    twotone[1]["iip3_dbm"],
        "iip2_dbm":          twotone[0]["iip2_dbm"],
        "model_iip2_dbm":    twotone[1]["iip2_dbm"],
    }, None


def fit_model(folder, args, printed):
    """Model parameters from the transistors' ac and two-tone files."""
    load = (args.rload, args.cload)

    # output admittance of each output
    outputs = []
    for name, index in (("model_zout_p.txt", 0), ("model_zout_n.txt", 1)):
        data = read_wrdata(folder / name, complex=True)
        if len(data.vectors) != 2:
            raise ValueError(f"{name}: expected 2 complex vectors (v_p, v_n)")
        voltage = data.vectors[index][sweep_index(data.scale, args.freq)]
        outputs.append(output_admittance(args.freq, voltage, *load))

    # transfer and input admittance
    data = read_wrdata(folder / "model_ac.txt", complex=True)
    if len(data.vectors) != 4:
        raise ValueError("model_ac.txt: expected 4 complex vectors (i_p, i_n, v_rfin, i_src)")
    sweep = data.scale
    current_p, current_n, voltage, source = data.vectors
    short_p = norton(sweep, current_p, outputs[0], *load)
    short_n = norton(sweep, current_n, outputs[1], *load)
    differential = (short_p - short_n) / voltage
    common = (short_p + short_n) / 2 / voltage
    fitted = fit_bandpass(sweep, differential, args.fit_start, args.fit_stop, args.freq)
    point = sweep_index(sweep, args.freq)
    ratio = complex(common[point] / differential[point])
    admittance = fit_admittance(sweep, -source / voltage - 2j * np.pi * sweep * args.cpad,
                                args.fit_start, args.fit_stop)

    # Taylor terms from the lower level's settled window
    periods = _window_periods(args.length, args.base)
    shaped = (fitted.low_hz, fitted.high_hz)
    b2_dm, b3_dm, b2_cm, b3_cm = _taylor(folder, args.fit_file, args.f1, args.f2, args.base,
                                         periods, args.starts[1], outputs, load, shaped)

    # third-order zero from the upper tone pair
    upper = args.upper_pair
    periods = _window_periods(args.length, upper[1] - upper[0])
    _, high_dm, _, _ = _taylor(folder, args.upper_file, upper[0], upper[1], upper[1] - upper[0],
                               periods, args.starts[1], outputs, load, shaped)
    zero = fit_zero(2 * args.f2 - args.f1, 2 * upper[1] - upper[0], abs(high_dm / b3_dm))
    at_fit = abs(1 + 1j * (2 * args.f2 - args.f1) / zero)
    b3_dm, b3_cm = b3_dm / at_fit, b3_cm / at_fit

    # supply and reference
    idd = _figure(printed, "idd_ma") * 1e-3
    viref = _figure(printed, "viref_v")
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
    sink = args.iref + (vdd - viref) / args.rref
    if viref <= 0 or sink <= 0:
        raise ValueError(f"reference node at {viref:g} V sinks {sink:g} A")

    return {
        "gin":    admittance.conductance,
        "cin":    admittance.capacitance,
        "gac":    admittance.branch_conductance,
        "tac":    admittance.branch_tau,
        "idd":    idd - sink,
        "riref":  viref / sink,
        "b1_dm":  fitted.gain,
        "b2_dm":  b2_dm,
        "b3_dm":  b3_dm,
        "flo_dm": fitted.low_hz,
        "fhi_dm": fitted.high_hz,
        "b1_cm":  fitted.gain * ratio.real,
        "b2_cm":  b2_cm,
        "b3_cm":  b3_cm,
        "flo_cm": fitted.low_hz,
        "fhi_cm": fitted.high_hz,
        "f3":     zero,
        "gout_p": outputs[0][0],
        "cout_p": outputs[0][1],
        "gout_n": outputs[1][0],
        "cout_n": outputs[1][1],
    }


def _taylor(folder, files, f1, f2, base, periods, start, outputs, load, shaped):
    """Second- and third-order terms of both modes from one two-tone window."""
    time, tone_p, tone_n = _currents(folder / files[0])
    rfin = read_wrdata(folder / files[1])
    if len(rfin.vectors) != 1 or not np.array_equal(rfin.scale, time):
        raise ValueError(f"{files[1]}: expected v(rfin) on the time points of {files[0]}")
    inputs = phasors(time, rfin.vectors[0], [f1, f2], start, periods, base)
    products = np.array([2 * f1 - f2, 2 * f2 - f1, f1 + f2])
    short_p = norton(products, phasors(time, tone_p, products, start, periods, base),
                     outputs[0], *load)
    short_n = norton(products, phasors(time, tone_n, products, start, periods, base),
                     outputs[1], *load)
    shape = bandpass(products, *shaped)
    b2_dm, b3_dm = taylor_terms(inputs, short_p - short_n, shape)
    b2_cm, b3_cm = taylor_terms(inputs, (short_p + short_n) / 2, shape)
    return b2_dm, b3_dm, b2_cm, b3_cm


def model_card(parameters, osdi, corner):
    """Subcircuit kosbal around the compiled model, with its parameters."""
    width = max(len(name) for name in parameters)
    lines = [
        f"* KOSBAL behavioural model fitted at corner {corner}, written by measure model",
        ".subckt kosbal rfin outp outn iref vdd vss",
        "Nmodel rfin outp outn iref vdd vss kosbal_fit",
        ".ends kosbal",
        "",
        ".model kosbal_fit kosbal",
    ]
    lines += [f"+ {name:<{width}} = {value:.8e}" for name, value in parameters.items()]
    lines += ["", ".control", f"pre_osdi {osdi}", ".endc", ""]
    return "\n".join(lines)


def _bench(template, top, header, folder):
    deck = folder / Path(template).name
    deck.write_text(write_deck(template, {}, top, header))
    return dict(run_ngspice(deck, folder))


def _twotone_figures(args, folder):
    options = argparse.Namespace(
        files=[str(folder / name) for name in args.twotone_files], pin=args.pin,
        f1=args.f1, f2=args.f2, base=args.base, starts=args.starts, length=args.length,
        limit=SETTLE_LIMIT_DB, dir=None)
    figures, failure = run_twotone(options)
    if failure:
        raise ValueError(f"{folder.name}: {failure}")
    return figures


def _figure(printed, name):
    if name not in printed:
        raise ValueError(f"the bench printed no {name}")
    return printed[name]


# ------------------------------------------------------------
# Records
# ------------------------------------------------------------

def run_record_iip3(args):
    windows = _record_windows(args)
    runner = _record_runner(args, "iip3")
    context = _record_context()
    summary, points, figures, problems = [], [], {}, []

    for f1 in args.f1:
        f2 = f1 + args.spacing
        label = frequency_label(f1)
        tones = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
        step = args.step or step_for(max(tones), TWO_TONE_STEP_MAX)
        waveforms, seconds = [], 0.0

        # one deck per level
        for pin in args.pin:
            (path,), elapsed = runner.run(
                f"iip3_{label}_{level_label(pin)}",
                _tone_parameters(windows, step, amplitude=emf_amplitude(pin), f1=f1, f2=f2),
            )
            waveform = read_currents(path)
            waveforms.append(waveform)
            seconds += elapsed
            levels = window_levels(waveform, tones, windows.starts[1], windows)["diff"]
            points.append(dict(context, f1_hz=f1, f2_hz=f2, pin_dbm=pin, f1_db=levels[0],
                               f2_db=levels[1], im3_lower_db=levels[2],
                               im3_upper_db=levels[3], step_s=step, seconds=elapsed))
            write_table(runner.folder / "record_iip3_points.csv", IIP3_POINT_COLUMNS, points)

        try:
            result = third_order(args.pin, waveforms, f1, f2, windows)
        except ValueError as error:
            problems.append(f"{label}: {error}")
            continue
        figures[f"iip3_{label}_dbm"] = result.iip3.intercept_dbm
        figures[f"iip3_p_{label}_dbm"] = result.iip3_p.intercept_dbm
        figures[f"iip3_n_{label}_dbm"] = result.iip3_n.intercept_dbm
        summary.append(dict(
            context, f1_hz=f1, f2_hz=f2,
            iip3_dbm=result.iip3.intercept_dbm,
            iip3_lower_dbm=result.lower.intercept_dbm,
            iip3_upper_dbm=result.upper.intercept_dbm,
            iip3_p_dbm=result.iip3_p.intercept_dbm,
            iip3_n_dbm=result.iip3_n.intercept_dbm,
            im3_lower_slope=result.lower.product_slope,
            im3_upper_slope=result.upper.product_slope,
            window_delta_db=result.window_delta_db,
            step_s=step, seconds=seconds,
        ))
        write_table(runner.folder / "record_iip3.csv", IIP3_COLUMNS, summary)

    return _record_figures(figures, summary, "iip3_min_dbm", "iip3_dbm", problems, args)


def run_record_p1db(args):
    windows = _record_windows(args)
    runner = _record_runner(args, "p1db")
    context = _record_context()
    summary, points, figures, problems = [], [], {}, []

    for frequency in args.freq:
        label = frequency_label(frequency)
        step = args.step or step_for(frequency, ONE_TONE_STEP_MAX)
        spent = []

        # one deck per level, climbed and halved by the search
        def measure(pin):
            (path,), elapsed = runner.run(
                f"p1db_{label}_{level_label(pin)}",
                _tone_parameters(windows, step, amplitude=emf_amplitude(pin),
                                 frequency=frequency),
            )
            level = tone_level(read_currents(path), frequency, pin, windows)
            spent.append(elapsed)
            points.append(dict(context, frequency_hz=frequency, pin_dbm=pin,
                               gain_db=level.gain_db, imbalance_db=level.imbalance_db,
                               window_delta_db=level.window_delta_db, step_s=step,
                               seconds=elapsed))
            points.sort(key=lambda row: (args.freq.index(row["frequency_hz"]), row["pin_dbm"]))
            write_table(runner.folder / "record_p1db_points.csv", P1DB_POINT_COLUMNS, points)
            return level

        try:
            result = compression_point(measure, args.reference, args.pin, args.resolution)
        except ValueError as error:
            problems.append(f"{label}: {error}")
            continue
        figures[f"gain_{label}_db"] = result.reference.gain_db
        figures[f"p1db_{label}_dbm"] = result.pin_dbm
        figures[f"imbalance_1db_{label}_db"] = result.imbalance_db
        summary.append(dict(
            context, frequency_hz=frequency, gain_db=result.reference.gain_db,
            p1db_dbm=result.pin_dbm, imbalance_db=result.imbalance_db,
            window_delta_db=result.window_delta_db, runs=len(spent),
            step_s=step, seconds=sum(spent),
        ))
        write_table(runner.folder / "record_p1db.csv", P1DB_COLUMNS, summary)

    return _record_figures(figures, summary, "p1db_min_dbm", "p1db_dbm", problems, args)


def run_record_iip2(args):
    windows = _record_windows(args)
    runner = _record_runner(args, "iip2")
    context = _record_context()
    f1, f2 = args.f1, args.f2
    tones = [f1, f2, f2 - f1, f1 + f2]
    step = args.step or step_for(max(tones), TWO_TONE_STEP_MAX)
    waveforms, points, imbalance = [], [], None

    # one deck per level
    for pin in args.pin:
        (path, ac_path), elapsed = runner.run(
            f"iip2_{level_label(pin)}",
            _tone_parameters(windows, step, amplitude=emf_amplitude(pin), f1=f1, f2=f2),
            outputs=(TRANSIENT_FILE, AC_FILE),
        )
        waveform = read_currents(path)
        waveforms.append(waveform)
        if imbalance is None:
            imbalance = ac_imbalance(ac_path, [f1, f2])
        levels = window_levels(waveform, tones, windows.starts[1], windows)["diff"]
        points.append(dict(context, f1_hz=f1, f2_hz=f2, pin_dbm=pin, f1_db=levels[0],
                           f2_db=levels[1], im2_difference_db=levels[2],
                           im2_sum_db=levels[3], step_s=step, seconds=elapsed))
        write_table(runner.folder / "record_iip2_points.csv", IIP2_POINT_COLUMNS, points)

    result = second_order(args.pin, waveforms, f1, f2, windows)
    figures = {
        "iip2_difference_dbm": result.difference.intercept_dbm,
        "iip2_sum_dbm":        result.sum.intercept_dbm,
        "im2_difference_slope": result.difference.product_slope,
        "im2_sum_slope":       result.sum.product_slope,
        "imbalance_f1_db":     imbalance[0],
        "imbalance_f2_db":     imbalance[1],
        "imbalance_db":        max(abs(value) for value in imbalance),
        "window_delta_db":     result.window_delta_db,
    }
    write_table(runner.folder / "record_iip2.csv", IIP2_COLUMNS, [dict(
        context, f1_hz=f1, f2_hz=f2,
        iip2_difference_dbm=result.difference.intercept_dbm,
        iip2_sum_dbm=result.sum.intercept_dbm,
        im2_difference_slope=result.difference.product_slope,
        im2_sum_slope=result.sum.product_slope,
        imbalance_f1_db=imbalance[0], imbalance_f2_db=imbalance[1],
        window_delta_db=result.window_delta_db,
        step_s=step, seconds=sum(point["seconds"] for point in points),
    )])
    return figures, _settling_failure(result.window_delta_db, args.limit)


def run_record_balance(args):
    runner = _record_runner(args, "balance")
    (ac_path,), _ = runner.run("balance", {"f1": args.f1, "f2": args.f2}, outputs=(AC_FILE,))
    imbalance = ac_imbalance(ac_path, [args.f1, args.f2])
    write_table(runner.folder / "record_balance.csv", BALANCE_COLUMNS, [dict(
        _record_context(), f1_hz=args.f1, f2_hz=args.f2,
        imbalance_f1_db=imbalance[0], imbalance_f2_db=imbalance[1],
    )])
    return {
        "imbalance_f1_db": imbalance[0],
        "imbalance_f2_db": imbalance[1],
        "imbalance_db":    max(abs(value) for value in imbalance),
    }, None


IIP3_COLUMNS = ["corner", "seed", "f1_hz", "f2_hz", "iip3_dbm", "iip3_lower_dbm",
                "iip3_upper_dbm", "iip3_p_dbm", "iip3_n_dbm", "im3_lower_slope",
                "im3_upper_slope", "window_delta_db", "step_s", "seconds"]
IIP3_POINT_COLUMNS = ["corner", "seed", "f1_hz", "f2_hz", "pin_dbm", "f1_db", "f2_db",
                      "im3_lower_db", "im3_upper_db", "step_s", "seconds"]
P1DB_COLUMNS = ["corner", "seed", "frequency_hz", "gain_db", "p1db_dbm", "imbalance_db",
                "window_delta_db", "runs", "step_s", "seconds"]
P1DB_POINT_COLUMNS = ["corner", "seed", "frequency_hz", "pin_dbm", "gain_db",
                      "imbalance_db", "window_delta_db", "step_s", "seconds"]
IIP2_COLUMNS = ["corner", "seed", "f1_hz", "f2_hz", "iip2_difference_dbm", "iip2_sum_dbm",
                "im2_difference_slope", "im2_sum_slope", "imbalance_f1_db",
                "imbalance_f2_db", "window_delta_db", "step_s", "seconds"]
BALANCE_COLUMNS = ["corner", "seed", "f1_hz", "f2_hz", "imbalance_f1_db", "imbalance_f2_db"]
IIP2_POINT_COLUMNS = ["corner", "seed", "f1_hz", "f2_hz", "pin_dbm", "f1_db", "f2_db",
                      "im2_difference_db", "im2_sum_db", "step_s", "seconds"]


def _record_windows(args):
    windows = Windows(tuple(args.starts), args.periods, args.base)
    windows.check()
    return windows


def _record_runner(args, kind):
    folder = args.dir or _environment("SIGNOFF_DIR")
    header = args.header or _environment("SIGNOFF_HEADER")
    template = args.template or ROOT / "benches" / "records" / f"{kind}.sp"
    return PointRunner(folder, template, args.netlist, header)


def _record_context():
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed":   os.environ.get("SIGNOFF_SEED", ""),
    }


def _tone_parameters(windows, step, **tones):
    """Tone and transient parameters of one point.

    Saving starts ten steps before the first window, so that the
    resampling has data on both sides of its edge.
    """
    return dict(
        tones,
        tstep=step,
        tstop=windows.stop + 2 * step,
        tsave=max(0.0, windows.starts[0] - 10 * step),
    )


def _record_figures(figures, summary, least_name, column, problems, args):
    if summary:
        figures[least_name] = min(row[column] for row in summary)
        figures["window_delta_db"] = max(row["window_delta_db"] for row in summary)
    failures = list(problems)
    if summary:
        settling = _settling_failure(figures["window_delta_db"], args.limit)
        if settling:
            failures.append(settling)
    if not figures:
        raise ValueError("; ".join(failures) or "no point was measured")
    return figures, "; ".join(failures) or None


def _settling_failure(delta, limit):
    if delta > limit:
        return (f"window_delta_db {delta:.4f} dB exceeds {limit:g} dB, "
                f"the bench was not settled")
    return None


# ------------------------------------------------------------
# Shared steps
# ------------------------------------------------------------

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set; give the file or folder as an option")
    return value


def _read(name):
    try:
        return Path(name).read_text()
    except FileNotFoundError:
        raise ValueError(f"{name}: file not found") from None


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


def _contributions(path, frequency):
    """Densities at one frequency: inoise, onoise, then each contribution."""
    data = read_wrdata(path)
    if len(data.vectors) < 3:
        raise ValueError(
            f"{path}: expected inoise, onoise and at least one contribution, "
            f"found {len(data.vectors)} vector(s)"
        )
    sweep = data.scale
    if not sweep[0] <= frequency <= sweep[-1]:
        raise ValueError(
            f"{path}: {frequency:g} Hz lies outside the sweep "
            f"({sweep[0]:g} to {sweep[-1]:g} Hz)"
        )

    # Powers are interpolated in log frequency, because a contribution
    # can be exactly zero (an unused edge transistor).
    return [
        math.sqrt(np.interp(np.log(frequency), np.log(sweep), vector**2))
        for vector in data.vectors
    ]


def _ac_point(path, frequency):
    data = read_wrdata(path, complex=True)
    if len(data.vectors) != 2:
        raise ValueError(
            f"{path}: expected 2 complex vectors (i_p, i_n), found {len(data.vectors)}"
        )
    index = sweep_index(data.scale, frequency, f"{path}: no ac point")
    return complex(data.vectors[0][index]), complex(data.vectors[1][index])


def _window_periods(length, base):
    periods = length * base
    if periods < 0.5 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise ValueError(
            f"window length {length:g} s is not a whole number of "
            f"{base:g} Hz periods"
        )
    return round(periods)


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
    blocker.add_argument("--ac", metavar="FILE",
                         help="small-signal currents per volt of EMF "
                              "(wrdata FILE i_p i_n of an ac analysis)")
    blocker.add_argument("--vemf", type=_value,
                         help="wanted tone EMF amplitude (V), with --ac")
    blocker.add_argument("--onset", type=_value,
                         help="end of the blocker's edge (s): every window from here "
                              "to the first settled one is judged too")
    blocker.set_defaults(run=run_blocker)

    twotone = commands.add_parser(
        "twotone", parents=[common],
        help="IIP3 of each output and IIP2 of the common-source path, two windows",
        description="Each FILE columns: time i_p time i_n (wrdata FILE i_p i_n).",
    )
    twotone.add_argument("files", nargs="+", metavar="FILE")
    twotone.add_argument("--pin", type=_value, nargs="+", required=True,
                         help="available power per tone for each file (dBm)")
    twotone.add_argument("--f1", type=_value, required=True, help="first tone (Hz)")
    twotone.add_argument("--f2", type=_value, required=True, help="second tone (Hz)")
    twotone.add_argument("--base", type=_value, required=True,
                         help="tone spacing or common divisor (Hz)")
    twotone.add_argument("--starts", type=_value, nargs=2, required=True,
                         metavar=("FIRST", "SECOND"), help="window starts (s)")
    twotone.add_argument("--length", type=_value, required=True,
                         help="window length (s), whole base periods")
    twotone.add_argument("--limit", type=_value, default=SETTLE_LIMIT_DB,
                         help=f"settling limit (dB, default {SETTLE_LIMIT_DB})")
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
    noise.add_argument("--cancel", nargs=2, metavar=("DIFFERENTIAL", "SINGLE"),
                       help="CG noise files of the differential output and of outp, "
                            "each wrdata FILE inoise onoise CONTRIBUTION...")
    noise.set_defaults(run=run_noise)

    sim = commands.add_parser(
        "sim", parents=[common],
        help="write a bench deck for the run's netlist and run it",
        description="Repeats each *@units block of TEMPLATE for every unit of M1 to M4 "
                    "in the netlist, runs ngspice in the folder and prints what the "
                    "deck printed.",
    )
    sim.add_argument("template")
    sim.add_argument("--netlist", help="cells of the run (default $SIGNOFF_NETLIST)")
    sim.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    sim.add_argument("--gates", metavar="CSV",
                     help="gate geometry of M1 to M4; feeds every unit's gate "
                          "through its own resistor")
    sim.set_defaults(run=run_sim, digits="{:.6g}")

    model = commands.add_parser(
        "model", parents=[common],
        help="fit the behavioural model to the transistors and compare them",
        description="Runs the ac and two-tone templates on the transistors, fits the "
                    "model's parameters, runs the same templates on the compiled model "
                    "and prints both gains, IIP3 and IIP2 and the gain error. Load, pad "
                    "and reference defaults are those of benches/io.spice.",
    )
    model.add_argument("--ac", default="benches/model_ac.sp", help="ac template")
    model.add_argument("--twotone", default="benches/model_twotone.sp",
                       help="two-tone template")
    model.add_argument("--osdi", default="build/model/kosbal.osdi", help="compiled model")
    model.add_argument("--top", default="spice/kosbal.spice", help="top level of the cells")
    model.add_argument("--netlist", help="cells of the run (default $SIGNOFF_NETLIST)")
    model.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    model.add_argument("--freq", type=_value, default=1e9, help="comparison frequency (Hz)")
    model.add_argument("--fit-start", type=_value, default=100e6,
                       help="lowest frequency of the fits (Hz)")
    model.add_argument("--fit-stop", type=_value, default=5e9,
                       help="highest frequency of the fits (Hz)")
    model.add_argument("--rload", type=_value, default=25.0, help="load resistor (ohm)")
    model.add_argument("--cload", type=_value, default=250e-15, help="load capacitor (F)")
    model.add_argument("--cpad", type=_value, default=100e-15, help="pad estimate at rfin (F)")
    model.add_argument("--iref", type=_value, default=20e-6, help="reference current (A)")
    model.add_argument("--rref", type=_value, default=1e6,
                       help="resistor beside the reference source (ohm)")
    model.add_argument("--vdd", type=_value, default=1.2,
                       help="supply when SIGNOFF_VDD is not set (V)")
    model.add_argument("--twotone-files", nargs="+", default=["twotone_30.txt", "twotone_25.txt"],
                       help="current files of the two-tone template, one per level")
    model.add_argument("--fit-file", nargs=2, default=["twotone_30.txt", "rfin_30.txt"],
                       metavar=("CURRENTS", "RFIN"), help="two-tone files the fit reads")
    model.add_argument("--upper-file", nargs=2, default=["twotone_upper.txt", "rfin_upper.txt"],
                       metavar=("CURRENTS", "RFIN"),
                       help="two-tone files of the upper pair, for the third-order zero")
    model.add_argument("--upper-pair", type=_value, nargs=2, default=[2.4e9, 2.5e9],
                       metavar=("F1", "F2"), help="upper tone pair (Hz)")
    model.add_argument("--pin", type=_value, nargs="+", default=[-30.0, -25.0],
                       help="available power per tone for each file (dBm)")
    model.add_argument("--f1", type=_value, default=1.0e9, help="first tone (Hz)")
    model.add_argument("--f2", type=_value, default=1.1e9, help="second tone (Hz)")
    model.add_argument("--base", type=_value, default=100e6, help="tone spacing (Hz)")
    model.add_argument("--starts", type=_value, nargs=2, default=[340e-9, 500e-9],
                       metavar=("FIRST", "SECOND"), help="window starts (s)")
    model.add_argument("--length", type=_value, default=20e-9, help="window length (s)")
    model.set_defaults(run=run_model)

    # long records, one deck per point
    record = commands.add_parser(
        "record",
        help="IIP3, compression, IIP2 and balance records, one deck per point",
        description="Writes one deck per point from a template in benches/records, "
                    "runs them one at a time in the folder and prints the figures.",
    )
    kinds = record.add_subparsers(dest="kind", required=True)

    point = argparse.ArgumentParser(add_help=False, parents=[common])
    point.add_argument("--netlist", nargs="+", required=True, metavar="FILE",
                       help="files that define the kosbal cell, included in order")
    point.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    point.add_argument("--template", help="deck template (default benches/records/KIND.sp)")

    timed = argparse.ArgumentParser(add_help=False, parents=[point])
    timed.add_argument("--base", type=_value, required=True,
                       help="common divisor of the tones (Hz)")
    timed.add_argument("--starts", type=_value, nargs=2, required=True,
                       metavar=("FIRST", "SECOND"), help="window starts (s)")
    timed.add_argument("--periods", type=_count, required=True,
                       help="window length in whole base periods")
    timed.add_argument("--step", type=_value,
                       help="largest time step (s, default 32 points per period of "
                            "the highest tone measured, capped)")
    timed.add_argument("--limit", type=_value, default=SETTLE_LIMIT_DB,
                       help=f"settling limit (dB, default {SETTLE_LIMIT_DB})")

    record_iip3 = kinds.add_parser("iip3", parents=[timed],
                                   help="IIP3 of each tone pair at two or more levels")
    record_iip3.add_argument("--f1", type=_value, nargs="+", required=True,
                             help="lower tone of each pair (Hz)")
    record_iip3.add_argument("--spacing", type=_value, required=True,
                             help="upper tone minus lower tone (Hz)")
    record_iip3.add_argument("--pin", type=_value, nargs="+", required=True,
                             help="available power per tone (dBm)")
    record_iip3.set_defaults(run=run_record_iip3)

    record_p1db = kinds.add_parser("p1db", parents=[timed],
                                   help="input 1 dB compression point of each tone")
    record_p1db.add_argument("--freq", type=_value, nargs="+", required=True,
                             help="tone frequencies (Hz)")
    record_p1db.add_argument("--reference", type=_value, required=True,
                             help="small-signal reference level (dBm)")
    record_p1db.add_argument("--pin", type=_value, nargs="+", required=True,
                             help="rising ladder of levels above the reference (dBm)")
    record_p1db.add_argument("--resolution", type=_value, required=True,
                             help="widest level bracket to interpolate in (dB)")
    record_p1db.set_defaults(run=run_record_p1db)

    record_iip2 = kinds.add_parser("iip2", parents=[timed],
                                   help="IIP2 at f2 - f1 and f1 + f2, and the balance")
    record_iip2.add_argument("--f1", type=_value, required=True, help="first tone (Hz)")
    record_iip2.add_argument("--f2", type=_value, required=True, help="second tone (Hz)")
    record_iip2.add_argument("--pin", type=_value, nargs="+", required=True,
                             help="available power per tone (dBm)")
    record_iip2.set_defaults(run=run_record_iip2)

    record_balance = kinds.add_parser("balance", parents=[point],
                                      help="signed small-signal imbalance at two frequencies")
    record_balance.add_argument("--f1", type=_value, required=True, help="first frequency (Hz)")
    record_balance.add_argument("--f2", type=_value, required=True, help="second frequency (Hz)")
    record_balance.set_defaults(run=run_record_balance)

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

    digits = getattr(args, "digits", "{:.4f}")
    for name, value in figures.items():
        print(f"{name} = {digits.format(value)}")
    if failure:
        print(f"measure {args.command}: error: {failure}", file=sys.stderr)
        return 1
    return 0
