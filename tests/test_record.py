# ------------------------------------------------------------
# test_record.py  Intercept and compression records
# ------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure.cli import main
from measure.record import (Level, PointRunner, Windows, ac_imbalance, compression_point,
                            frequency_label, level_label, second_order, third_order,
                            tone_level)
from synthetic import dbm_from_emf, emf_amplitude, jittered_time, write_wrdata

CASES    = Path(__file__).resolve().parent / "cases"
STAND_IN = CASES / "standin_kosbal.spice"

LINEAR   = 0.02
CUBIC    = -0.0667
SQUARE   = 0.00316

WINDOWS  = Windows(starts=(10e-9, 30e-9), periods=2, base=100e6)


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def cubic_iip3_dbm(linear, cubic):
    return dbm_from_emf(math.sqrt(4 / 3 * linear / abs(cubic)))


def cubic_p1db_dbm(linear, cubic, reference_dbm):
    """Level 1 dB below the gain at the reference level, which is itself
    slightly compressed (0.007 dB at -30 dBm here, which moves the point
    by about 0.03 dB)."""
    ratio = 0.75 * cubic / linear
    relative = (1 + ratio * emf_amplitude(reference_dbm) ** 2) * 10 ** (-1 / 20)
    return dbm_from_emf(math.sqrt((relative - 1) / ratio))


# ------------------------------------------------------------
# Names
# ------------------------------------------------------------

@pytest.mark.parametrize("frequency, label", [
    (0.4e9, "0g4"), (1e9, "1g"), (2.5e9, "2g5"), (1.05e9, "1g05"), (30e6, "30m"),
])
def test_frequency_label(frequency, label):
    assert frequency_label(frequency) == label


@pytest.mark.parametrize("dbm, label", [(-30, "m30"), (2, "p2"), (-1.5, "m1p5"), (0, "p0")])
def test_level_label(dbm, label):
    assert level_label(dbm) == label


# ------------------------------------------------------------
# Third order
# ------------------------------------------------------------

def cubic_pair(dbm, f1, f2, cubic_p=CUBIC, cubic_n=CUBIC):
    time = jittered_time(50e-9, 2e-12)
    drive = emf_amplitude(dbm) * (tone(time, 1.0, f1) + tone(time, 1.0, f2))
    current_p = LINEAR * drive + cubic_p * drive**3
    current_n = -(LINEAR * drive + cubic_n * drive**3) + SQUARE * drive**2
    return time, current_p, current_n


@pytest.mark.parametrize("f1", [0.4e9, 2.4e9])
def test_third_order_of_cubic_matches_closed_form(f1):
    f2 = f1 + 100e6
    cubic_p, cubic_n = -0.0667, 0.04
    levels = [-40.0, -35.0]
    waveforms = [cubic_pair(level, f1, f2, cubic_p, cubic_n) for level in levels]

    result = third_order(levels, waveforms, f1, f2, WINDOWS)

    assert result.iip3.intercept_dbm == pytest.approx(
        cubic_iip3_dbm(2 * LINEAR, cubic_p + cubic_n), abs=0.02)
    assert result.iip3_p.intercept_dbm == pytest.approx(cubic_iip3_dbm(LINEAR, cubic_p), abs=0.02)
    assert result.iip3_n.intercept_dbm == pytest.approx(cubic_iip3_dbm(LINEAR, cubic_n), abs=0.02)
    assert result.window_delta_db < 0.01


def sidebands(dbm, f1, f2, lower, upper):
    time = jittered_time(50e-9, 2e-12)
    amplitude = emf_amplitude(dbm)
    output = (
        tone(time, LINEAR * amplitude, f1) + tone(time, LINEAR * amplitude, f2)
        + tone(time, lower * amplitude**3, 2 * f1 - f2)
        + tone(time, upper * amplitude**3, 2 * f2 - f1)
    )
    return time, output, -output


@pytest.mark.parametrize("lower, upper", [(0.1, 0.4), (0.4, 0.1)])
def test_third_order_takes_worse_sideband(lower, upper):
    levels = [-40.0, -35.0]
    waveforms = [sidebands(level, 1e9, 1.1e9, lower, upper) for level in levels]

    result = third_order(levels, waveforms, 1e9, 1.1e9, WINDOWS)

    # i_p - i_n doubles both the tones and the products
    assert result.iip3.intercept_dbm == pytest.approx(
        dbm_from_emf(math.sqrt(LINEAR / 0.4)), abs=0.01)
    assert result.lower.intercept_dbm == pytest.approx(
        dbm_from_emf(math.sqrt(LINEAR / lower)), abs=0.01)
    assert result.upper.intercept_dbm == pytest.approx(
        dbm_from_emf(math.sqrt(LINEAR / upper)), abs=0.01)


def test_third_order_tones_off_the_window_bins_fail():
    levels = [-40.0, -35.0]
    waveforms = [cubic_pair(level, 1.03e9, 1.13e9) for level in levels]

    with pytest.raises(ValueError, match="not a whole multiple"):
        third_order(levels, waveforms, 1.03e9, 1.13e9, WINDOWS)


def test_third_order_compressed_levels_are_refused():
    levels = [-5.0, 0.0]
    waveforms = [cubic_pair(level, 1e9, 1.1e9) for level in levels]

    with pytest.raises(ValueError, match="small-signal"):
        third_order(levels, waveforms, 1e9, 1.1e9, WINDOWS)


# ------------------------------------------------------------
# Second order
# ------------------------------------------------------------

def products(dbm, f1, f2, difference, total):
    time = jittered_time(80e-9, 2e-12)
    amplitude = emf_amplitude(dbm)
    current_p = (
        tone(time, LINEAR * amplitude, f1) + tone(time, LINEAR * amplitude, f2)
        + tone(time, difference * amplitude**2, f2 - f1)
        + tone(time, total * amplitude**2, f1 + f2)
    )
    return time, current_p, -tone(time, LINEAR * amplitude, f1)


@pytest.mark.parametrize("difference, total", [(0.001, 0.004), (0.004, 0.001)])
def test_second_order_keeps_each_product(difference, total):
    windows = Windows(starts=(10e-9, 40e-9), periods=1, base=30e6)
    levels = [-35.0, -30.0]
    waveforms = [products(level, 1.05e9, 1.56e9, difference, total) for level in levels]

    result = second_order(levels, waveforms, 1.05e9, 1.56e9, windows)

    # the f1 fundamental of i_p - i_n is twice LINEAR
    assert result.difference.intercept_dbm == pytest.approx(
        dbm_from_emf(2 * LINEAR / difference), abs=0.01)
    assert result.sum.intercept_dbm == pytest.approx(
        dbm_from_emf(2 * LINEAR / total), abs=0.01)
    assert result.difference.product_slope == pytest.approx(2.0, abs=0.01)


def test_second_order_needs_rising_tones():
    windows = Windows(starts=(10e-9, 40e-9), periods=1, base=30e6)
    levels = [-35.0, -30.0]
    waveforms = [products(level, 1.05e9, 1.56e9, 0.001, 0.001) for level in levels]

    with pytest.raises(ValueError, match="f1 < f2"):
        second_order(levels, waveforms, 1.56e9, 1.05e9, windows)


# ------------------------------------------------------------
# Compression
# ------------------------------------------------------------

def odd_polynomial(drive, coefficients):
    return sum(value * drive ** (2 * index + 1) for index, value in enumerate(coefficients))


def compressing(frequency, coefficients_p, coefficients_n, drift=0.0):
    """measure(pin) for outputs that are odd polynomials of the EMF (v, v^3, v^5)."""
    def measure(pin):
        time = jittered_time(50e-9, 2e-12)
        drive = tone(time, emf_amplitude(pin), frequency)
        settling = 1.0 + drift * np.exp(-time / 10e-9)
        current_p = settling * odd_polynomial(drive, coefficients_p)
        current_n = -odd_polynomial(drive, coefficients_n)
        return tone_level((time, current_p, current_n), frequency, pin, WINDOWS)
    return measure


def test_compression_of_cubic_matches_closed_form():
    cubic_p, cubic_n = -0.0667, -0.04
    measure = compressing(1e9, [LINEAR, cubic_p], [LINEAR, cubic_n])
    ladder = [-14, -11, -8, -6, -4, -2, 0, 2, 4]

    result = compression_point(measure, -30, ladder, resolution_db=0.25)

    expected = cubic_p1db_dbm(2 * LINEAR, cubic_p + cubic_n, reference_dbm=-30)
    assert result.pin_dbm == pytest.approx(expected, abs=0.01)
    amplitude = emf_amplitude(expected)
    output_p = LINEAR * amplitude + 0.75 * cubic_p * amplitude**3
    output_n = LINEAR * amplitude + 0.75 * cubic_n * amplitude**3
    assert result.imbalance_db == pytest.approx(20 * math.log10(output_p / output_n), abs=0.02)
    assert result.reference.gain_db == pytest.approx(20 * math.log10(2 * LINEAR * 100), abs=0.01)


@pytest.mark.parametrize("cubic_p, cubic_n", [(-0.0667, -0.01), (-0.01, -0.0667)])
def test_compression_imbalance_keeps_its_sign(cubic_p, cubic_n):
    measure = compressing(1e9, [LINEAR, cubic_p], [LINEAR, cubic_n])

    result = compression_point(measure, -30, [-14, -11, -8, -6, -4, -2, 0, 2, 4],
                               resolution_db=1)

    assert result.imbalance_db * (cubic_p - cubic_n) > 0
    assert abs(result.imbalance_db) > 0.3


def test_compression_after_expansion_takes_the_first_crossing():
    # +v^3 expands the gain by about 0.7 dB before -v^5 compresses it
    coefficients = [LINEAR, 0.06, -0.5]
    measure = compressing(1e9, coefficients, coefficients)

    result = compression_point(measure, -30, [-20, -16, -12, -10, -8, -6, -4, -2, 0],
                               resolution_db=0.25)

    # relative gain 1 + 2.25 x - 15.625 x^2 with x = A^2, 1 dB below the reference
    def relative(x):
        return 1 + 2.25 * x - 15.625 * x**2
    target = relative(emf_amplitude(-30) ** 2) * 10 ** (-1 / 20)
    x = max(np.roots([-15.625, 2.25, 1 - target]).real)
    assert result.pin_dbm == pytest.approx(dbm_from_emf(math.sqrt(x)), abs=0.02)
    assert max(level.gain_db for level in result.levels) > result.reference.gain_db + 0.5


def test_compression_interpolates_linearly_in_the_bracket():
    def measure(pin):
        # gain falls by 0.3 dB per dB above -10 dBm, so 1 dB at -6.667 dBm
        return Level(pin, 10.0 - 0.3 * max(0.0, pin + 10), 0.1 * pin, 0.0)

    result = compression_point(measure, -30, [-12, -8, -4, 0], resolution_db=4)

    assert result.pin_dbm == pytest.approx(-10 + 1 / 0.3, abs=1e-9)
    assert result.imbalance_db == pytest.approx(0.1 * (-10 + 1 / 0.3), abs=1e-9)
    assert [level.pin_dbm for level in result.levels] == [-30, -12, -8, -4]


def test_compression_halves_the_bracket():
    seen = []

    def measure(pin):
        seen.append(pin)
        return Level(pin, 10.0 - 0.3 * max(0.0, pin + 10), 0.0, 0.0)

    compression_point(measure, -30, [-12, -8, -4, 0], resolution_db=1)

    assert seen == [-30, -12, -8, -4, -6, -7]


def test_compression_never_reaching_one_db_fails():
    measure = compressing(1e9, [LINEAR], [LINEAR])

    with pytest.raises(ValueError, match="does not reach 1 dB"):
        compression_point(measure, -30, [-10, -5, 0, 5], resolution_db=1)


@pytest.mark.parametrize("ladder, message", [
    ([-10, -12, 0], "must rise"),
    ([-30, -10], "above the -30 dBm reference"),
    ([], "no levels"),
])
def test_compression_ladder_is_checked(ladder, message):
    with pytest.raises(ValueError, match=message):
        compression_point(compressing(1e9, [LINEAR, CUBIC], [LINEAR, CUBIC]), -30, ladder,
                          resolution_db=1)


def test_tone_level_drift_shows_between_windows():
    level = compressing(1e9, [LINEAR, CUBIC], [LINEAR, CUBIC], drift=0.5)(-30)

    assert level.window_delta_db > 0.05


def test_tone_level_off_the_window_bins_fails():
    with pytest.raises(ValueError, match="not a whole multiple"):
        compressing(1.03e9, [LINEAR], [LINEAR])(-30)


# ------------------------------------------------------------
# Small signal
# ------------------------------------------------------------

def test_ac_imbalance_is_signed(tmp_path):
    frequency = np.array([1.05e9, 1.305e9, 1.56e9])
    path = tmp_path / "ac.txt"
    columns = []
    for vector in (np.array([0.02, 0.02, 0.01]), np.array([-0.01, -0.01, -0.02])):
        columns += [frequency, vector, np.zeros(3)]
    np.savetxt(path, np.column_stack(columns))

    imbalance = ac_imbalance(path, [1.05e9, 1.56e9])

    assert imbalance == pytest.approx([20 * math.log10(2), -20 * math.log10(2)], abs=1e-9)


def test_ac_imbalance_without_the_frequency_fails(tmp_path):
    path = tmp_path / "ac.txt"
    np.savetxt(path, [[1e9, 1, 0, 1e9, 1, 0]])

    with pytest.raises(ValueError, match="no ac point at 1.56e"):
        ac_imbalance(path, [1e9, 1.56e9])


def test_ac_imbalance_garbled_fails():
    with pytest.raises(ValueError, match="non-numeric"):
        ac_imbalance(CASES / "garbled.txt", [1e9])


# ------------------------------------------------------------
# Point runs in ngspice
# ------------------------------------------------------------

@pytest.fixture
def ngspice_folder(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / "header.spice").write_text(".temp 27\n.option reltol=1e-5\n")
    return tmp_path


def run_record(folder, capsys, *argv):
    code = main(["record", *argv, "--dir", str(folder), "--netlist", str(STAND_IN),
                 "--header", str(folder / "header.spice")])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, captured.err


def stand_in_dbm(rfin_amplitude):
    """Available power whose EMF puts this amplitude on the 50 ohm input."""
    return dbm_from_emf(2 * rfin_amplitude)


def test_iip3_record_of_the_stand_in(ngspice_folder, capsys):
    code, figures, error = run_record(
        ngspice_folder, capsys, "iip3", "--f1", "0.4g", "2.4g", "--spacing", "100meg",
        "--pin", "-30", "-25", "--base", "100meg", "--starts", "100n", "120n", "--periods", "2")

    assert code == 0, error
    for label in ("0g4", "2g4"):
        assert figures[f"iip3_{label}_dbm"] == pytest.approx(
            stand_in_dbm(math.sqrt(4 / 3 * 0.036 / 1.34)), abs=0.15)
        assert figures[f"iip3_p_{label}_dbm"] == pytest.approx(
            stand_in_dbm(math.sqrt(4 / 3 * 0.020 / 0.84)), abs=0.15)
        assert figures[f"iip3_n_{label}_dbm"] == pytest.approx(
            stand_in_dbm(math.sqrt(4 / 3 * 0.016 / 0.50)), abs=0.15)
    assert figures["iip3_min_dbm"] == min(figures["iip3_0g4_dbm"], figures["iip3_2g4_dbm"])
    table = (ngspice_folder / "record_iip3.csv").read_text().splitlines()
    assert len(table) == 3 and table[0].startswith("corner,seed,f1_hz")
    assert len((ngspice_folder / "record_iip3_points.csv").read_text().splitlines()) == 5


def test_p1db_record_of_the_stand_in(ngspice_folder, capsys):
    code, figures, error = run_record(
        ngspice_folder, capsys, "p1db", "--freq", "1g", "--reference", "-30",
        "--pin", "-20", "-17", "-14", "-11", "-8", "--resolution", "0.5",
        "--base", "100meg", "--starts", "100n", "120n", "--periods", "2")

    assert code == 0, error
    expected = stand_in_dbm(math.sqrt((1 - 10 ** -0.05) * 4 / 3 * 0.036 / 1.34))
    assert figures["p1db_1g_dbm"] == pytest.approx(expected, abs=0.15)
    assert figures["gain_1g_db"] == pytest.approx(20 * math.log10(0.036 * 50), abs=0.15)
    assert figures["imbalance_1db_1g_db"] > 1.0


def test_p1db_record_short_of_compression_fails(ngspice_folder, capsys):
    code, figures, error = run_record(
        ngspice_folder, capsys, "p1db", "--freq", "1g", "--reference", "-30",
        "--pin", "-25", "-20", "--resolution", "1",
        "--base", "100meg", "--starts", "100n", "120n", "--periods", "2")

    assert code != 0
    assert figures == {}
    assert "does not reach 1 dB" in error


def test_iip2_record_of_the_stand_in(ngspice_folder, capsys):
    code, figures, error = run_record(
        ngspice_folder, capsys, "iip2", "--f1", "1.05g", "--f2", "1.56g",
        "--pin", "-30", "-25", "--base", "30meg", "--starts", "100n", "140n", "--periods", "1")

    assert code == 0, error

    # the cubic term compresses the two-tone fundamental by 9/4 of it
    def per_level(pin):
        amplitude = emf_amplitude(pin) / 2
        fundamental = 0.036 * amplitude - 9 / 4 * 1.34 * amplitude**3
        return pin + 20 * math.log10(fundamental / (0.05 * amplitude**2))
    expected = (per_level(-30) + per_level(-25)) / 2
    assert figures["iip2_difference_dbm"] == pytest.approx(expected, abs=0.15)
    assert figures["iip2_sum_dbm"] == pytest.approx(expected, abs=0.15)
    assert figures["imbalance_f1_db"] == pytest.approx(20 * math.log10(0.02 / 0.016), abs=0.01)
    assert figures["imbalance_f2_db"] == pytest.approx(20 * math.log10(0.02 / 0.016), abs=0.01)


def test_runner_fails_when_the_deck_writes_nothing(ngspice_folder):
    template = ngspice_folder / "quiet.sp"
    template.write_text("* quiet\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    (ngspice_folder / "tones.txt").write_text("0 1 0 1\n")
    runner = PointRunner(ngspice_folder, template, [STAND_IN], ngspice_folder / "header.spice")

    with pytest.raises(ValueError, match="wrote no tones.txt"):
        runner.run("quiet", {"f1": 1e9})


def test_runner_missing_netlist_fails(ngspice_folder):
    with pytest.raises(ValueError, match="nosuch.spice: file not found"):
        PointRunner(ngspice_folder, STAND_IN, [ngspice_folder / "nosuch.spice"],
                    ngspice_folder / "header.spice")
