# ------------------------------------------------------------
# test_datasheet_plots.py  Datasheet curves from run folders
# ------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from synthetic import write_wrdata

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("datasheet_plots",
                                               ROOT / "doc" / "datasheet_plots.py")
datasheet_plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(datasheet_plots)

SOURCE_DENSITY = 4 * 1.380649e-23 * 290.0 * 50.0
LIMITS         = ROOT / "signoff" / "kosbal.limits.toml"


# ------------------------------------------------------------
# Synthetic run folders
# ------------------------------------------------------------

def write_complex(path, scale, *vectors):
    """Complex wrdata columns, frequency re im for each vector."""
    with open(path, "w") as handle:
        for index, frequency in enumerate(scale):
            handle.write("".join(f" {frequency: .10e} {vector[index].real: .10e} "
                                 f"{vector[index].imag: .10e}" for vector in vectors) + " \n")
    return path


def outputs(frequency, gain=1.6, low=0.05e9, high=5e9, ratio=1.0):
    """Antiphase output currents of a band-pass with two real poles.

    The differential gain |Ip - In| * 100 ohm is `gain` at mid-band, and
    |Ip| / |In| is `ratio`.
    """
    shape = 1.0 / ((1 + low / (1j * frequency)) * (1 + 1j * frequency / high))
    total = gain / 100.0 * shape
    current_p = total * ratio / (1 + ratio)
    return current_p, current_p - total


def source(frequency, impedance):
    """v(srcb) and i(vsrc) of a 1 V source through 50 ohm into `impedance`."""
    current = 1.0 / (50.0 + impedance) * np.ones_like(frequency)
    return impedance * current, -current


def write_corner(folder, name, impedance=100.0, added=SOURCE_DENSITY, printed=None):
    ac = folder / "spec" / "ac" / name
    ac.mkdir(parents=True)
    band = np.linspace(0.4e9, 2.5e9, 211)
    wide = 10 ** np.linspace(6, 10, 161)
    for path, frequency in ((ac / "ac_band.txt", band), (ac / "ac_wide.txt", wide)):
        write_complex(path, frequency, *outputs(frequency), *source(frequency, impedance))

    # what the bench would print for these curves
    gain = datasheet_plots.differential_gain_db(*outputs(band))
    gain_1g = datasheet_plots.value_at(band, gain, 1e9)
    drop = datasheet_plots.differential_gain_db(*outputs(wide)) - gain_1g + 1
    f_low, f_high = datasheet_plots.band_edges(wide, drop)
    reflection = abs((impedance - 50) / (impedance + 50))
    figures = {
        "gain_1g_db":  gain_1g,
        "band_dev_db": np.max(np.abs(gain - gain_1g)),
        "s11_max_db":  20 * math.log10(reflection),
        "f_low_ghz":   f_low / 1e9,
        "f_high_ghz":  f_high / 1e9,
    }
    figures.update(printed or {})
    (ac / "run.log").write_text("".join(f"{key} = {value:.6e}\n" for key, value in figures.items()
                                        if key != "nf_db"))

    noise = folder / "spec" / "noise" / name
    noise.mkdir(parents=True)
    spectrum = 10 ** np.linspace(8, math.log10(5e9), 34)
    write_wrdata(noise / "noise.txt", spectrum, np.full(34, math.sqrt(added)))
    nf = (printed or {}).get("nf_db", 10 * math.log10(1 + added / SOURCE_DENSITY))
    (noise / "command.log").write_text(f"nf_db = {nf:.4f}\ncg_cancel_db = 16.0\n")


def write_run(folder, corners, **options):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    (folder / "netlists").mkdir()
    (folder / "netlists" / "lna_core.spice").write_text("* extracted\n")
    (folder / "netlists" / "servo_ota.schematic.spice").write_text("* schematic\n")
    for name in corners:
        write_corner(folder, name, **options)
    return folder


def write_sweep(folder, corners, levels, small_signal_db=0.2):
    """Blocker runs whose outp path compresses by 0.03 dB per dB of blocker."""
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    (folder / "netlists").mkdir()
    (folder / "netlists" / "lna_core.spice").write_text("* extracted\n")
    ratio = 10 ** (small_signal_db / 20)
    for corner in corners:
        for level in levels:
            run = folder / "spec" / "blocker" / f"{corner}_blocker_dbm_{level:.1f}"
            run.mkdir(parents=True)
            write_complex(run / "blocker_ac.txt", np.array([1e9]),
                          np.array([0.01 * ratio]), np.array([-0.01 + 0.001j]))
            move_p = -0.03 * (level + 30)
            signed = 20 * math.log10(0.01 * ratio / abs(-0.01 + 0.001j)) + move_p - 0.1
            (run / "command.log").write_text(
                f"imbalance_db = {abs(signed):.4f}\nwindow_delta_db = 0.0004\n"
                f"move_p_db = {move_p:.4f}\nmove_n_db = 0.1000\npath_move_db = 0.5\n")
    return folder


def arguments(curves, sweep, output, corners="tt,hot", levels="-25,-10"):
    return ["--curves", str(curves), "--corners", corners, "--locked", "tt",
            "--blocker", str(sweep), "--blocker-corners", "tt",
            f"--levels={levels}", "--limits", str(LIMITS), "--output", str(output)]


# ------------------------------------------------------------
# Curves with known answers
# ------------------------------------------------------------

def test_antiphase_currents_add_in_the_gain():
    assert datasheet_plots.differential_gain_db(0.01, -0.01) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(ValueError, match="zero"):
        datasheet_plots.differential_gain_db(0.01, 0.01)


def test_imbalance_sign_follows_the_larger_output():
    assert datasheet_plots.signed_imbalance_db(0.02, -0.01) == pytest.approx(6.0206, abs=1e-4)
    assert datasheet_plots.signed_imbalance_db(0.01, -0.02) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("impedance", [100.0, 25.0])
def test_s11_of_a_resistive_input(impedance):
    voltage, current = source(np.array([1e9]), impedance)

    assert datasheet_plots.s11_db(voltage, current)[0] == pytest.approx(-9.5424, abs=1e-4)


def test_s11_takes_the_source_current_sign():
    voltage, current = source(np.array([1e9]), 100.0)

    assert datasheet_plots.s11_db(voltage, -current)[0] == pytest.approx(9.5424, abs=1e-4)


def test_band_edges_of_single_poles():
    frequency = 10 ** np.linspace(6, 10, 4001)
    drop = (datasheet_plots.differential_gain_db(*outputs(frequency, low=1e7, high=5e9))
            - 20 * math.log10(1.6) + 1)

    # a single pole is 1 dB down at 0.5088 of its frequency
    low_edge, high_edge = datasheet_plots.band_edges(frequency, drop)
    assert low_edge == pytest.approx(1e7 / 0.50885, rel=1e-3)
    assert high_edge == pytest.approx(0.50885 * 5e9, rel=1e-3)


def test_band_edges_need_both_crossings():
    with pytest.raises(ValueError, match="both band edges"):
        datasheet_plots.band_edges([1e8, 1e9, 1e10], [-1.0, 0.5, 0.2])


def test_noise_figure_of_a_source_equal_added_noise():
    frequency = np.array([1e8, 1e9, 5e9])
    density = np.full(3, math.sqrt(SOURCE_DENSITY))

    assert datasheet_plots.noise_figure_curve(frequency, density) == pytest.approx(3.0103,
                                                                                   abs=1e-4)
    assert datasheet_plots.noise_figure_at(frequency, 3 * density, 1e9) == pytest.approx(10.0)


def test_noise_figure_outside_the_sweep():
    with pytest.raises(ValueError, match="outside the noise sweep"):
        datasheet_plots.noise_figure_at([1e8, 5e8], [1e-9, 1e-9], 1e9)


@pytest.mark.parametrize("values", [[0.3, -0.5, 0.1], [-0.5, 0.3, 0.1], [0.1, 0.3, -0.5]])
def test_worst_is_the_largest_magnitude_in_any_order(values):
    assert datasheet_plots.worst(values) == -0.5


@pytest.mark.parametrize("order", [(-12.0, -10.0), (-10.0, -12.0)])
def test_worst_s11_in_either_order(order):
    corner = datasheet_plots.Corner(
        "tt", np.array([1e9, 2e9]), None, None, np.array(order), None, None, None, None,
        0.0, 0.0, 0.0, 0.0, 0.0)

    assert datasheet_plots.s11_rows([corner])[0][1] == "-10.00"


# ------------------------------------------------------------
# Run folders
# ------------------------------------------------------------

def test_plots_and_tables_are_written(tmp_path):
    curves = write_run(tmp_path / "curves", ["tt", "hot"])
    sweep = write_sweep(tmp_path / "sweep", ["tt"], [-25.0, -10.0])
    output = tmp_path / "plots"

    assert datasheet_plots.main(arguments(curves, sweep, output)) == 0

    for name in ("gain_imbalance", "s11", "nf", "blocker_imbalance"):
        picture = (output / f"{name}.png").read_bytes()
        assert picture.startswith(b"\x89PNG")
        assert b"Generated by doc/datasheet_plots.py from " in picture
        assert (output / f"{name}.csv").read_text().startswith("# Generated by")

    table = (output / "nf.csv").read_text().splitlines()
    assert table[2] == "tt,3.01,3.01,3.01"
    # 0.2 dB, less 0.0432 dB for the imaginary part of In, plus the path moves
    blocker = (output / "blocker_imbalance.csv").read_text().splitlines()
    assert blocker[2:] == ["tt,-25,0.0932,-0.0932,-0.1500,0.1000,0.0004",
                           "tt,-10,0.5432,-0.5432,-0.6000,0.1000,0.0004"]


def test_blocker_imbalance_sign_from_the_moves(tmp_path):
    sweep = write_sweep(tmp_path / "sweep", ["tt"], [-40.0, -10.0], small_signal_db=0.5)

    points = datasheet_plots.read_blocker_sweep(sweep, ["tt"], [-40.0, -10.0])["tt"]
    assert points[0]["signed_db"] == pytest.approx(0.5 - 0.0432 + 0.3 - 0.1, abs=2e-4)
    assert points[1]["signed_db"] == pytest.approx(0.5 - 0.0432 - 0.6 - 0.1, abs=2e-4)


def test_blocker_imbalance_that_disagrees_with_the_moves_fails(tmp_path):
    sweep = write_sweep(tmp_path / "sweep", ["tt"], [-10.0])
    log = sweep / "spec" / "blocker" / "tt_blocker_dbm_-10.0" / "command.log"
    log.write_text(log.read_text().replace("move_n_db = 0.1000", "move_n_db = -0.1000"))

    with pytest.raises(ValueError, match="imbalance_db is"):
        datasheet_plots.read_blocker_sweep(sweep, ["tt"], [-10.0])


def test_blocker_onset_figure_kept_and_settled_checked(tmp_path):
    sweep = write_sweep(tmp_path / "sweep", ["tt"], [-10.0])
    log = sweep / "spec" / "blocker" / "tt_blocker_dbm_-10.0" / "command.log"
    text = log.read_text()
    settled = text.split("imbalance_db = ")[1].split("\n")[0]
    log.write_text(text.replace(f"imbalance_db = {settled}", "imbalance_db = 0.9000")
                   + f"imbalance_settled_db = {settled}\nimbalance_onset_db = 0.9000\n")

    point = datasheet_plots.read_blocker_sweep(sweep, ["tt"], [-10.0])["tt"][0]
    assert point["imbalance_db"] == pytest.approx(0.9)
    assert abs(point["signed_db"]) == pytest.approx(float(settled), abs=3e-4)


def test_blocker_settled_figure_that_disagrees_fails(tmp_path):
    sweep = write_sweep(tmp_path / "sweep", ["tt"], [-10.0])
    log = sweep / "spec" / "blocker" / "tt_blocker_dbm_-10.0" / "command.log"
    log.write_text(log.read_text() + "imbalance_settled_db = 0.9000\n")

    with pytest.raises(ValueError, match="imbalance_db is"):
        datasheet_plots.read_blocker_sweep(sweep, ["tt"], [-10.0])


def test_source_notes_name_run_date_and_view(tmp_path, capsys):
    curves = write_run(tmp_path / "curves", ["tt"])
    sweep = write_sweep(tmp_path / "sweep", ["tt"], [-25.0, -10.0])

    datasheet_plots.main(arguments(curves, sweep, tmp_path / "plots", corners="tt"))

    notes = capsys.readouterr().out.splitlines()
    assert len(notes) == 4
    assert notes[0].startswith(f"datasheet_plots: gain_imbalance.png: {curves}, written ")
    assert notes[0].endswith("UTC, extracted lna_core, servo_ota as schematics")


def test_missing_corner_fails(tmp_path, capsys):
    curves = write_run(tmp_path / "curves", ["tt"])
    sweep = write_sweep(tmp_path / "sweep", ["tt"], [-25.0, -10.0])

    assert datasheet_plots.main(arguments(curves, sweep, tmp_path / "plots")) == 1
    assert "no run of ac at hot" in capsys.readouterr().err


def test_missing_blocker_level_fails(tmp_path, capsys):
    curves = write_run(tmp_path / "curves", ["tt"])
    sweep = write_sweep(tmp_path / "sweep", ["tt"], [-25.0])

    assert datasheet_plots.main(arguments(curves, sweep, tmp_path / "plots", corners="tt")) == 1
    assert "no blocker run at tt, -10 dBm" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["ac/tt/ac_band.txt", "noise/tt/noise.txt",
                                  "noise/tt/command.log", "values.csv"])
def test_missing_file_fails(tmp_path, capsys, name):
    curves = write_run(tmp_path / "curves", ["tt"])
    sweep = write_sweep(tmp_path / "sweep", ["tt"], [-25.0, -10.0])
    (curves / "spec" / name).unlink()

    assert datasheet_plots.main(arguments(curves, sweep, tmp_path / "plots", corners="tt")) == 1
    assert "file not found" in capsys.readouterr().err


def test_garbled_curve_fails(tmp_path, capsys):
    curves = write_run(tmp_path / "curves", ["tt"])
    sweep = write_sweep(tmp_path / "sweep", ["tt"], [-25.0, -10.0])
    band = curves / "spec" / "ac" / "tt" / "ac_band.txt"
    band.write_text(band.read_text().replace("e+08", "e+0x", 1))

    assert datasheet_plots.main(arguments(curves, sweep, tmp_path / "plots", corners="tt")) == 1
    assert "non-numeric field" in capsys.readouterr().err


@pytest.mark.parametrize("printed", [{"gain_1g_db": 4.1}, {"nf_db": 6.0},
                                     {"f_high_ghz": 1.0}, {"s11_max_db": 9.5}])
def test_curves_that_disagree_with_the_bench_fail(tmp_path, capsys, printed):
    curves = write_run(tmp_path / "curves", ["tt"], printed=printed)
    sweep = write_sweep(tmp_path / "sweep", ["tt"], [-25.0, -10.0])

    assert datasheet_plots.main(arguments(curves, sweep, tmp_path / "plots", corners="tt")) == 1
    assert f"{next(iter(printed))} is" in capsys.readouterr().err


def test_failed_blocker_run_fails(tmp_path, capsys):
    curves = write_run(tmp_path / "curves", ["tt"])
    sweep = write_sweep(tmp_path / "sweep", ["tt"], [-25.0, -10.0])
    log = sweep / "spec" / "blocker" / "tt_blocker_dbm_-25.0" / "command.log"
    log.write_text(log.read_text() + "measure blocker: error: window_delta_db 0.0612 dB "
                                     "exceeds 0.05 dB, the bench was not settled\n")

    assert datasheet_plots.main(arguments(curves, sweep, tmp_path / "plots", corners="tt")) == 1
    assert "the run failed (measure blocker: error: window_delta_db" in capsys.readouterr().err
