# ------------------------------------------------------------
# test_area_estimate.py  Area estimate of undrawn leaf cells
# ------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("area_estimate", ROOT / "doc" / "area_estimate.py")
area_estimate = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(area_estimate)


# ------------------------------------------------------------
# Known devices
# ------------------------------------------------------------

def test_known_devices():
    cell = area_estimate.read_cell(CASES / "area_devices.spice")
    areas = {device.name: device for device in cell.devices}

    assert cell.name == "known"
    assert areas["XN1"].body_um2 == pytest.approx(6.0)
    assert areas["XN1"].allowance_um2 == pytest.approx(3 * 3.0 * 0.38)
    assert areas["XP1"].body_um2 == pytest.approx(2.0)
    assert areas["XP1"].allowance_um2 == pytest.approx(2 * 2 * 2.0 * 0.38)
    assert areas["XC1"].area_um2 == pytest.approx(50.0)
    assert areas["XR1"].area_um2 == pytest.approx(10.0)
    assert areas["XR2"].area_um2 == pytest.approx(3.0)
    assert cell.sum() == pytest.approx(77.46)
    assert cell.sum("MOS") == pytest.approx(14.46)


def test_table_adds_the_drawn_cell(capsys):
    assert area_estimate.main([str(CASES / "area_devices.spice"), "--drawn", "core=100"]) == 0
    lines = capsys.readouterr().out.splitlines()

    assert lines[-3].split() == ["estimated", "77.5"]
    assert lines[-2].split() == ["core", "drawn", "100.0"]
    assert lines[-1].split() == ["whole", "177.5"]


# ------------------------------------------------------------
# Bad input
# ------------------------------------------------------------

def test_missing_file():
    with pytest.raises(ValueError, match="file not found"):
        area_estimate.read_cell(CASES / "no_such_cell.spice")


def test_garbled_value():
    with pytest.raises(ValueError, match=r"area_garbled.spice:3: '6x' is not a number"):
        area_estimate.read_cell(CASES / "area_garbled.spice")


@pytest.mark.parametrize("text, message", [
    ("XN1 a b c d sg13_lv_nmos w=1u l=1u\n", "device outside the subcircuit"),
    (".subckt x a\nXN1 a a a a sg13_lv_nmos w=1u l=1u\n", "has no .ends"),
    (".subckt x a\nXN1 a a a a sg13_lv_nmos l=1u\n.ends\n", "has no w="),
    (".subckt x a\nXD1 a a dantenna w=1u l=1u\n.ends\n", "no area rule"),
    (".subckt x a\nR1 a 0 1k\n.ends\n", "no area rule"),
    (".subckt x a\n.ends\n", "holds no devices"),
    ("", "no .subckt"),
])
def test_garbled_netlist(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        area_estimate.read_cell(path)


def test_command_fails_on_a_missing_file(capsys):
    assert area_estimate.main([str(CASES / "no_such_cell.spice")]) == 1
    assert "file not found" in capsys.readouterr().err
