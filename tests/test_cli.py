# ------------------------------------------------------------
# test_cli.py  Bench post commands on synthetic wrdata files
# ------------------------------------------------------------

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.cli import main
from synthetic import dbm_from_emf, emf_amplitude, jittered_time, write_wrdata

ROOT = Path(__file__).resolve().parents[1]

F1      = 1.0e9
F2      = 1.1e9
BLOCKER = 1.7e9

LINEAR  = 0.02
CUBIC   = -0.0667
SQUARE  = 0.00316


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def run(argv, capsys):
    code = main(argv)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


@pytest.fixture
def signoff_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# ------------------------------------------------------------
# tran-gain
# ------------------------------------------------------------

def write_balun(folder, sign_n=-1.0):
    time = jittered_time(20e-9, 2e-12)
    current_p = tone(time, 12e-3, F1, 0.4)
    current_n = sign_n * tone(time, 10e-3, F1, 0.4)
    return write_wrdata(folder / "tran.txt", time, current_p, current_n)


def test_tran_gain_antiphase_outputs_add(signoff_dir, capsys):
    write_balun(signoff_dir)

    code, figures, _ = run(
        ["tran-gain", "tran.txt", "--freq", "1g", "--vemf", "1", "--start", "5n",
         "--periods", "10"],
        capsys,
    )

    assert code == 0
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2.2), abs=1e-3)
    assert figures["imbalance_db"] == pytest.approx(20 * math.log10(1.2), abs=1e-3)


def test_tran_gain_in_phase_outputs_subtract(signoff_dir, capsys):
    write_balun(signoff_dir, sign_n=1.0)

    code, figures, _ = run(
        ["tran-gain", "tran.txt", "--freq", "1e9", "--vemf", "0.5", "--start", "5e-9",
         "--periods", "10"],
        capsys,
    )

    assert code == 0
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-3)


# ------------------------------------------------------------
# blocker
# ------------------------------------------------------------

def write_blocked(folder, settling):
    time = jittered_time(40e-9, 2e-12)
    envelope = 1.0 + settling * np.exp(-time / 5e-9)
    current_p = tone(time, 10e-3, F1) * envelope + tone(time, 40e-3, BLOCKER)
    current_n = -tone(time, 9e-3, F1) - tone(time, 38e-3, BLOCKER, 0.2)
    return write_wrdata(folder / "blocker.txt", time, current_p, current_n)


BLOCKER_ARGS = ["blocker", "blocker.txt", "--freq", "1g", "--base", "100meg",
                "--starts", "10n", "30n", "--length", "10n"]


def test_blocker_settled(signoff_dir, capsys):
    write_blocked(signoff_dir, settling=0.0)

    code, figures, error = run(BLOCKER_ARGS, capsys)

    assert code == 0, error
    assert figures["imbalance_db"] == pytest.approx(20 * math.log10(10 / 9), abs=1e-3)
    assert figures["window_delta_db"] < 1e-3


def test_blocker_not_settled_prints_then_fails(signoff_dir, capsys):
    write_blocked(signoff_dir, settling=0.3)

    code, figures, error = run(BLOCKER_ARGS, capsys)

    assert code != 0
    assert figures["window_delta_db"] > 0.05
    assert "not settled" in error


def test_blocker_window_outside_data(signoff_dir, capsys):
    write_blocked(signoff_dir, settling=0.0)
    argv = BLOCKER_ARGS[:-4] + ["10n", "35n", "--length", "10n"]

    code, figures, error = run(argv, capsys)

    assert code != 0
    assert figures == {}
    assert "outside the data" in error


def test_blocker_length_off_base_periods(signoff_dir, capsys):
    write_blocked(signoff_dir, settling=0.0)
    argv = BLOCKER_ARGS[:-1] + ["15n"]

    code, figures, error = run(argv, capsys)

    assert code != 0
    assert figures == {}
    assert "whole number" in error


def write_onset(folder, dip_p, dip_n):
    """Blocker stepped on at 10 ns; each output dips in the 20 to 30 ns window."""
    time = jittered_time(60e-9, 2e-12)
    window = (time >= 20e-9) & (time < 30e-9)
    blocked = time >= 10e-9
    current_p = tone(time, 10e-3, F1) * np.where(window, dip_p, 1.0)
    current_n = -tone(time, 9e-3, F1) * np.where(window, dip_n, 1.0)
    current_p += blocked * tone(time, 40e-3, BLOCKER)
    current_n -= blocked * tone(time, 38e-3, BLOCKER, 0.2)
    return write_wrdata(folder / "blocker.txt", time, current_p, current_n)


ONSET_ARGS = ["blocker", "blocker.txt", "--freq", "1g", "--base", "100meg",
              "--starts", "40n", "50n", "--length", "10n", "--onset", "10n"]


@pytest.mark.parametrize("dip_p, dip_n", [(0.8, 1.0), (1.0, 1.25)])
def test_blocker_onset_worst_window(signoff_dir, capsys, dip_p, dip_n):
    write_onset(signoff_dir, dip_p, dip_n)

    code, figures, error = run(ONSET_ARGS, capsys)

    assert code == 0, error
    settled = 20 * math.log10(10 / 9)
    onset = abs(20 * math.log10(10 * dip_p / (9 * dip_n)))
    assert figures["imbalance_settled_db"] == pytest.approx(settled, abs=1e-3)
    assert figures["imbalance_onset_db"] == pytest.approx(onset, abs=1e-3)
    assert figures["imbalance_db"] == pytest.approx(max(settled, onset), abs=1e-3)
    assert figures["onset_worst_ns"] == pytest.approx(10.0, abs=1e-6)


def test_blocker_onset_settled_is_worse(signoff_dir, capsys):
    write_onset(signoff_dir, 1.0, 1.0)
    argv = ONSET_ARGS[:-1] + ["20n"]

    code, figures, error = run(argv, capsys)

    assert code == 0, error
    assert figures["imbalance_onset_db"] < figures["imbalance_settled_db"] + 1e-6
    assert figures["imbalance_db"] == pytest.approx(figures["imbalance_settled_db"], abs=1e-9)


@pytest.mark.parametrize("onset", ["45n", "15n"])
def test_blocker_onset_off_the_window_grid(signoff_dir, capsys, onset):
    write_onset(signoff_dir, 0.8, 1.0)
    argv = ONSET_ARGS[:-1] + [onset]

    code, figures, error = run(argv, capsys)

    assert code != 0
    assert figures == {}
    assert "whole number" in error


def test_blocker_onset_before_the_data(signoff_dir, capsys):
    write_onset(signoff_dir, 0.8, 1.0)
    argv = ONSET_ARGS[:-2] + ["--onset=-10n"]

    code, figures, error = run(argv, capsys)

    assert code != 0
    assert figures == {}
    assert "outside the data" in error


def write_ac(folder, current_p, current_n, frequencies=(0.9e9, 1.0e9, 1.1e9)):
    path = folder / "blocker_ac.txt"
    rows = [
        f" {f:.10e} {current_p.real:.10e} {current_p.imag:.10e}"
        f" {f:.10e} {current_n.real:.10e} {current_n.imag:.10e}\n"
        for f in frequencies
    ]
    path.write_text("".join(rows))
    return path


def write_moved(folder, move_p_db, move_n_db):
    """Blocker run whose 1 GHz currents moved from 1 mA/V and -0.9 mA/V."""
    emf = 6.325e-3
    time = jittered_time(40e-9, 2e-12)
    current_p = tone(time, 1e-3 * emf * 10 ** (move_p_db / 20), F1, 0.3)
    current_n = -tone(time, 0.9e-3 * emf * 10 ** (move_n_db / 20), F1, 0.3)
    current_p += tone(time, 40e-3, BLOCKER)
    write_wrdata(folder / "blocker.txt", time, current_p, current_n)
    write_ac(folder, 1e-3 * cmath.exp(0.3j), -0.9e-3 * cmath.exp(0.3j))


MOVE_ARGS = BLOCKER_ARGS + ["--ac", "blocker_ac.txt", "--vemf", "6.325m"]


@pytest.mark.parametrize("move_p, move_n", [(-1.0, 0.5), (0.5, -1.0)])
def test_blocker_path_moves(signoff_dir, capsys, move_p, move_n):
    write_moved(signoff_dir, move_p, move_n)

    code, figures, error = run(MOVE_ARGS, capsys)

    assert code == 0, error
    assert figures["move_p_db"] == pytest.approx(move_p, abs=1e-3)
    assert figures["move_n_db"] == pytest.approx(move_n, abs=1e-3)
    assert figures["path_move_db"] == pytest.approx(1.5, abs=1e-3)


def test_blocker_without_ac_prints_no_moves(signoff_dir, capsys):
    write_moved(signoff_dir, -1.0, 0.5)

    code, figures, error = run(BLOCKER_ARGS, capsys)

    assert code == 0, error
    assert "path_move_db" not in figures


def test_blocker_ac_needs_emf(signoff_dir, capsys):
    write_moved(signoff_dir, -1.0, 0.5)

    code, figures, error = run(BLOCKER_ARGS + ["--ac", "blocker_ac.txt"], capsys)

    assert code != 0
    assert figures == {}
    assert "--vemf" in error


def test_blocker_ac_without_the_tone_frequency(signoff_dir, capsys):
    write_moved(signoff_dir, -1.0, 0.5)
    write_ac(signoff_dir, 1e-3, -1e-3, frequencies=(0.5e9, 1.5e9))

    code, figures, error = run(MOVE_ARGS, capsys)

    assert code != 0
    assert figures == {}
    assert "no ac point at 1e+09 Hz" in error


def test_blocker_ac_garbled(signoff_dir, capsys):
    write_moved(signoff_dir, -1.0, 0.5)
    (signoff_dir / "blocker_ac.txt").write_text(" 1e9 1e-3 0 1e9 abc 0\n")

    code, figures, error = run(MOVE_ARGS, capsys)

    assert code != 0
    assert figures == {}
    assert "non-numeric field 'abc'" in error


# ------------------------------------------------------------
# twotone
# ------------------------------------------------------------

def write_cubic(folder, dbm, cubic_p=CUBIC, cubic_n=CUBIC, settling=0.0):
    time = jittered_time(40e-9, 2e-12)
    drive = emf_amplitude(dbm) * (tone(time, 1.0, F1) + tone(time, 1.0, F2))
    drift = 1.0 + settling * np.exp(-time / 5e-9)
    current_p = LINEAR * drive + cubic_p * drift * drive**3
    current_n = -(LINEAR * drive + cubic_n * drive**3) + SQUARE * drive**2
    name = f"twotone_{-dbm:.0f}.txt"
    write_wrdata(folder / name, time, current_p, current_n)
    return name


def write_sidebands(folder, dbm, lower, upper):
    time = jittered_time(40e-9, 2e-12)
    amplitude = emf_amplitude(dbm)
    output = (
        tone(time, LINEAR * amplitude, F1)
        + tone(time, LINEAR * amplitude, F2)
        + tone(time, lower * amplitude**3, 2 * F1 - F2)
        + tone(time, upper * amplitude**3, 2 * F2 - F1)
    )
    product = tone(time, SQUARE * amplitude**2, F1 + F2)
    name = f"sidebands_{-dbm:.0f}.txt"
    write_wrdata(folder / name, time, output, -output + product)
    return name


def twotone_args(files, levels):
    return (
        ["twotone", *files, "--pin", *[str(level) for level in levels],
         "--f1", "1g", "--f2", "1.1g", "--base", "100meg", "--starts", "10n", "25n",
         "--length", "10n"]
    )


def cubic_iip3_dbm(linear, cubic):
    return dbm_from_emf(math.sqrt(4 / 3 * linear / abs(cubic)))


def test_twotone_cubic_matches_closed_form(signoff_dir, capsys):
    levels = [-40.0, -35.0]
    files = [write_cubic(signoff_dir, level) for level in levels]

    code, figures, error = run(twotone_args(files, levels), capsys)

    assert code == 0, error
    assert figures["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(LINEAR, CUBIC), abs=0.02)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["iip2_cs_dbm"] == pytest.approx(dbm_from_emf(LINEAR / SQUARE), abs=0.02)
    assert figures["im2_cs_slope"] == pytest.approx(2.0, abs=0.01)
    assert figures["iip2_dbm"] == pytest.approx(dbm_from_emf(2 * LINEAR / SQUARE), abs=0.02)
    assert figures["im2_cs_dbc"] == pytest.approx(
        20 * math.log10(SQUARE * emf_amplitude(-35.0) / LINEAR), abs=0.02
    )
    assert figures["window_delta_db"] < 0.01


def test_twotone_each_output_and_their_difference(signoff_dir, capsys):
    # opposite cubic terms, so the differential output cancels part of them
    cubic_p, cubic_n = -0.0667, 0.04
    levels = [-40.0, -35.0]
    files = [write_cubic(signoff_dir, level, cubic_p, cubic_n) for level in levels]

    code, figures, error = run(twotone_args(files, levels), capsys)

    assert code == 0, error
    assert figures["iip3_p_dbm"] == pytest.approx(cubic_iip3_dbm(LINEAR, cubic_p), abs=0.02)
    assert figures["iip3_n_dbm"] == pytest.approx(cubic_iip3_dbm(LINEAR, cubic_n), abs=0.02)
    assert figures["iip3_dbm"] == pytest.approx(
        cubic_iip3_dbm(2 * LINEAR, cubic_p + cubic_n), abs=0.02
    )


@pytest.mark.parametrize("lower, upper", [(0.1, 0.4), (0.4, 0.1)])
def test_twotone_takes_worse_sideband(signoff_dir, capsys, lower, upper):
    levels = [-40.0, -35.0]
    files = [write_sidebands(signoff_dir, level, lower, upper) for level in levels]

    code, figures, error = run(twotone_args(files, levels), capsys)

    assert code == 0, error
    assert figures["iip3_dbm"] == pytest.approx(
        dbm_from_emf(math.sqrt(LINEAR / 0.4)), abs=0.01
    )


def test_twotone_levels_in_either_file_order(signoff_dir, capsys):
    levels = [-35.0, -40.0]
    files = [write_cubic(signoff_dir, level) for level in levels]

    code, figures, error = run(twotone_args(files, levels), capsys)

    assert code == 0, error
    assert figures["im2_cs_dbc"] == pytest.approx(
        20 * math.log10(SQUARE * emf_amplitude(-35.0) / LINEAR), abs=0.02
    )


def test_twotone_drift_prints_then_fails(signoff_dir, capsys):
    levels = [-40.0, -35.0]
    files = [write_cubic(signoff_dir, level, settling=2.0) for level in levels]

    code, figures, error = run(twotone_args(files, levels), capsys)

    assert code != 0
    assert figures["window_delta_db"] > 0.05
    assert "still moving" in error


def test_twotone_one_level_is_refused(signoff_dir, capsys):
    files = [write_cubic(signoff_dir, -40.0)]

    code, figures, error = run(twotone_args(files, [-40.0]), capsys)

    assert code != 0
    assert figures == {}
    assert "at least 2 input levels" in error


def test_twotone_compressed_levels_are_refused(signoff_dir, capsys):
    levels = [-5.0, 0.0]
    files = [write_cubic(signoff_dir, level) for level in levels]

    code, figures, error = run(twotone_args(files, levels), capsys)

    assert code != 0
    assert figures == {}
    assert "small-signal" in error


def test_twotone_window_off_base_periods(signoff_dir, capsys):
    levels = [-40.0, -35.0]
    files = [write_cubic(signoff_dir, level) for level in levels]
    argv = twotone_args(files, levels)[:-1] + ["15n"]

    code, figures, error = run(argv, capsys)

    assert code != 0
    assert figures == {}
    assert "whole number" in error


# ------------------------------------------------------------
# Files, folders and arguments
# ------------------------------------------------------------

def test_missing_file_names_the_file(signoff_dir, capsys):
    code, figures, error = run(
        ["tran-gain", "absent.txt", "--freq", "1g", "--vemf", "1", "--start", "5n",
         "--periods", "10"],
        capsys,
    )

    assert code != 0
    assert figures == {}
    assert "absent.txt: file not found" in error


def test_relative_file_needs_a_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    code, _, error = run(
        ["tran-gain", "tran.txt", "--freq", "1g", "--vemf", "1", "--start", "5n",
         "--periods", "10"],
        capsys,
    )

    assert code != 0
    assert "SIGNOFF_DIR" in error


def test_unit_suffix_is_refused(signoff_dir, capsys):
    with pytest.raises(SystemExit) as exit_info:
        main(["tran-gain", "tran.txt", "--freq", "1GHz", "--vemf", "1", "--start", "5n",
              "--periods", "10"])

    assert exit_info.value.code != 0
    assert "not a number" in capsys.readouterr().err


def test_module_entry_point_with_dir_option(tmp_path):
    write_balun(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}

    result = subprocess.run(
        [sys.executable, "-m", "measure", "tran-gain", "--dir", str(tmp_path), "tran.txt",
         "--freq", "1g", "--vemf", "1", "--start", "5n", "--periods", "10"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )

    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    gain = float(result.stdout.splitlines()[0].split(" = ")[1])
    assert names == ["gain_db", "imbalance_db"]
    assert gain == pytest.approx(20 * math.log10(2.2), abs=1e-3)


# ------------------------------------------------------------
# noise
# ------------------------------------------------------------

def write_noise(folder, densities, frequencies=(0.5e9, 1.0e9, 2.0e9)):
    path = folder / "noise.txt"
    path.write_text("".join(f" {f:.10e}  {d:.10e} \n" for f, d in zip(frequencies, densities)))
    return path


def test_noise_equal_to_source_gives_3db(signoff_dir, capsys):
    source = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    write_noise(signoff_dir, [2 * source, source, 0.5 * source])
    code, figures, _ = run(["noise", "noise.txt", "--freq", "1e9"], capsys)
    assert code == 0
    assert figures["nf_db"] == pytest.approx(3.0103, abs=1e-3)


def test_noise_interpolates_between_points(signoff_dir, capsys):
    source = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    write_noise(signoff_dir, [source, 4 * source], frequencies=(0.5e9, 2.0e9))
    code, figures, _ = run(["noise", "noise.txt", "--freq", "1e9"], capsys)
    assert code == 0
    assert figures["nf_db"] == pytest.approx(10 * math.log10(5), abs=1e-3)


def test_noise_outside_sweep_is_refused(signoff_dir, capsys):
    write_noise(signoff_dir, [1e-9, 1e-9, 1e-9])
    code, figures, error = run(["noise", "noise.txt", "--freq", "5e9"], capsys)
    assert code == 1 and not figures
    assert "outside the sweep" in error


def test_noise_two_vectors_are_refused(signoff_dir, capsys):
    (signoff_dir / "noise.txt").write_text(" 1e9 1e-9 1e9 2e-9 \n 2e9 1e-9 2e9 2e-9 \n")
    code, figures, error = run(["noise", "noise.txt", "--freq", "1e9"], capsys)
    assert code == 1 and not figures
    assert "expected 1 vector" in error


def write_contributions(folder, name, gain, parts, frequencies=(0.5e9, 1.0e9, 2.0e9)):
    """Noise file of one output: inoise, onoise, then each contribution."""
    output = 1e-9
    columns = [output / gain, output, *parts]
    rows = ["".join(f" {f:.10e}  {value:.10e}" for value in columns) + " \n"
            for f in frequencies]
    (folder / name).write_text("".join(rows))
    return name


CANCEL_ARGS = ["noise", "noise.txt", "--freq", "1e9", "--cancel", "diff.txt", "p.txt"]


def write_cancelled(folder):
    source = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    write_noise(folder, [source, source, source])
    # Referred to the input: (3e-11^2 + 4e-11^2) / 0.4^2 at the differential
    # output against (1e-10^2) / 0.2^2 at outp alone, so 16 to 1.
    write_contributions(folder, "diff.txt", 0.4, [3e-11, 0.0, 4e-11])
    write_contributions(folder, "p.txt", 0.2, [1e-10, 0.0, 0.0])


def test_noise_cancellation_and_share(signoff_dir, capsys):
    write_cancelled(signoff_dir)

    code, figures, error = run(CANCEL_ARGS, capsys)

    assert code == 0, error
    assert figures["nf_db"] == pytest.approx(3.0103, abs=1e-3)
    assert figures["cg_cancel_db"] == pytest.approx(10 * math.log10(16), abs=1e-3)
    assert figures["cg_share_pct"] == pytest.approx(100 * 25e-22 / 1e-18, abs=1e-4)


def test_noise_cancellation_files_swapped_turns_negative(signoff_dir, capsys):
    write_cancelled(signoff_dir)
    argv = CANCEL_ARGS[:-2] + ["p.txt", "diff.txt"]

    code, figures, error = run(argv, capsys)

    assert code == 0, error
    assert figures["cg_cancel_db"] == pytest.approx(-10 * math.log10(16), abs=1e-3)


def test_noise_cancellation_needs_contributions(signoff_dir, capsys):
    write_cancelled(signoff_dir)
    write_contributions(signoff_dir, "p.txt", 0.2, [])

    code, figures, error = run(CANCEL_ARGS, capsys)

    assert code == 1 and not figures
    assert "at least one contribution" in error


def test_noise_cancellation_missing_file(signoff_dir, capsys):
    write_cancelled(signoff_dir)
    (signoff_dir / "p.txt").unlink()

    code, figures, error = run(CANCEL_ARGS, capsys)

    assert code == 1 and not figures
    assert "p.txt: file not found" in error
