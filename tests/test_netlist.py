# ------------------------------------------------------------
# test_netlist.py  Units of M1 to M4 and their gate resistors
# ------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from measure.netlist import (
    core_instances,
    find_units,
    gate_resistors,
    read_gates,
    unit_resistance,
    with_gate_resistors,
)
from synthetic import write_extracted

CASES     = Path(__file__).resolve().parent / "cases"
SCHEMATIC = CASES / "core_schematic.spice"
GATES     = CASES / "lna_core_gates.csv"


def parallel(values):
    return 1.0 / sum(1.0 / value for value in values)


def device_resistance(resistors, device):
    return parallel([ohms for unit, ohms in resistors if unit.device == device])


# ------------------------------------------------------------
# Finding units
# ------------------------------------------------------------

def test_schematic_units_are_the_devices():
    units = find_units(SCHEMATIC)

    assert {device: [unit.name for unit in found] for device, found in units.items()} == {
        "M1": ["xm1"], "M2": ["xm2"], "M3": ["xm3"], "M4": ["xm4"],
    }
    assert units["M4"][0].fingers == 24
    assert units["M4"][0].width_um == pytest.approx(72.0)


def test_extracted_units_in_either_terminal_order(tmp_path):
    units = find_units(write_extracted(tmp_path / "core.spice"))

    assert {device: len(found) for device, found in units.items()} == {
        "M1": 60, "M2": 60, "M3": 6, "M4": 24,
    }
    assert all(unit.fingers == 1 for found in units.values() for unit in found)


def test_replica_devices_on_the_same_nets_are_left_out():
    units = find_units(SCHEMATIC)

    assert "xmn1" not in [unit.name for found in units.values() for unit in found]


def test_pieces_of_an_rc_net_belong_to_it(tmp_path):
    path = write_extracted(tmp_path / "core.spice", rename={"d1": "d1__3"})

    assert len(find_units(path)["M1"]) == 60


def test_missing_device_names_it(tmp_path):
    path = write_extracted(tmp_path / "core.spice", rename={"g3": "net_7"})

    with pytest.raises(ValueError, match=r"no unit of M3 in lna_core \(M3 sg13_lv_nmos gate g3"):
        find_units(path)


def test_multiplier_is_refused(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(SCHEMATIC.read_text().replace("ng=60 m=1\nXRS1", "ng=30 m=2\nXRS1"))

    with pytest.raises(ValueError, match="xm1: unit of M1 has m other than 1"):
        find_units(path)


def test_netlist_without_the_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt servo_ota a b\n.ends\n")

    with pytest.raises(ValueError, match="no subcircuit lna_core"):
        core_instances(path)
    with pytest.raises(ValueError, match="absent.spice: file not found"):
        find_units(tmp_path / "absent.spice")


# ------------------------------------------------------------
# Gate file
# ------------------------------------------------------------

def test_gate_file_is_read():
    gates = read_gates(GATES)

    assert gates["M2"].units == 10
    assert gates["M2"].fingers_per_unit == 6
    assert gates["M1"].r_finger_ohm == pytest.approx(20.0)
    assert gates["M1"].r_feed_ohm == pytest.approx(0.5)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("device,", "name,"), "1: header is not device,fingers"),
    (lambda text: text.replace("M3,6,3,2", "M3,6,3,x"), "4: fingers_per_unit 'x' is not a number"),
    (lambda text: text.replace("M3,6,3,2", "M3,6,4,2"), "4: M3 has 4 units of 2 fingers, not 6"),
    (lambda text: text.replace(",0.5\nM3", ",-0.5\nM3"), "3: r_feed_ohm must be positive"),
    (lambda text: text.replace("M4,", "M2,"), "5: M2 is given twice"),
    (lambda text: text.replace("M4,", "M5,"), "5: unknown device 'M5'"),
    (lambda text: text.replace("M4,24,4,6,3.0,0.13,20.0,0.5\n", ""), "no row for M4"),
    (lambda text: text.replace("M1,60,6,10,3.0,", "M1,60,6,10,"), "2: 7 fields, expected 8"),
    (lambda text: text.replace("M1,60,", "M1,60.5,"), "2: fingers 60.5 is not a whole number"),
])
def test_garbled_gate_file_fails(tmp_path, change, message):
    path = tmp_path / "gates.csv"
    path.write_text(change(GATES.read_text()))

    with pytest.raises(ValueError, match=message):
        read_gates(path)


def test_missing_gate_file_fails(tmp_path):
    with pytest.raises(ValueError, match="gates.csv: file not found, make layout writes it"):
        read_gates(tmp_path / "gates.csv")


# ------------------------------------------------------------
# Gate resistors
# ------------------------------------------------------------

def test_schematic_device_is_one_unit():
    resistors = gate_resistors(find_units(SCHEMATIC), read_gates(GATES))

    assert device_resistance(resistors, "M1") == pytest.approx(20 / 60 + 0.5, rel=1e-9)
    assert device_resistance(resistors, "M3") == pytest.approx(20 / 6 + 0.5, rel=1e-9)


def test_single_fingers_share_their_unit_feed(tmp_path):
    units = find_units(write_extracted(tmp_path / "core.spice"))
    resistors = gate_resistors(units, read_gates(GATES))

    # units in parallel, each r_finger / fingers_per_unit + r_feed
    assert device_resistance(resistors, "M1") == pytest.approx((20 / 10 + 0.5) / 6, rel=1e-9)
    assert device_resistance(resistors, "M2") == pytest.approx((20 / 6 + 0.5) / 10, rel=1e-9)
    assert device_resistance(resistors, "M3") == pytest.approx((20 / 2 + 0.5) / 3, rel=1e-9)
    assert device_resistance(resistors, "M4") == pytest.approx((20 / 6 + 0.5) / 4, rel=1e-9)
    assert [ohms for unit, ohms in resistors if unit.device == "M1"] == [pytest.approx(25.0)] * 60


def test_whole_unit_instances(tmp_path):
    fingers = {"M1": 60, "M2": 60, "M3": 6, "M4": 24}
    path = write_extracted(tmp_path / "core.spice", fingers, per_instance=2)
    gates = read_gates(GATES)
    units = find_units(path)

    resistors = gate_resistors(units, gates)

    # M3's units are two fingers, so each instance is a unit with its feed
    assert [ohms for unit, ohms in resistors if unit.device == "M3"] == [pytest.approx(10.5)] * 3
    assert device_resistance(resistors, "M1") == pytest.approx((20 / 10 + 0.5) / 6, rel=1e-9)


def test_instance_that_splits_a_unit_unevenly_fails():
    gate = read_gates(GATES)["M1"]

    assert unit_resistance(gate, 5) == pytest.approx(2 * (20 / 10 + 0.5))
    with pytest.raises(ValueError, match="4 fingers does not divide a unit of 10"):
        unit_resistance(gate, 4)


def test_finger_count_must_match_the_gate_file(tmp_path):
    path = write_extracted(tmp_path / "core.spice", {"M1": 59, "M2": 60, "M3": 6, "M4": 24})

    with pytest.raises(ValueError, match="M1: the netlist has 59 fingers in 59 instance"):
        gate_resistors(find_units(path), read_gates(GATES))


def test_finger_width_must_match_the_gate_file(tmp_path):
    path = write_extracted(tmp_path / "core.spice", finger_w=2.0)

    with pytest.raises(ValueError, match="finger width 2 um, the gate file 3 um"):
        gate_resistors(find_units(path), read_gates(GATES))


# ------------------------------------------------------------
# Netlist with gate resistors
# ------------------------------------------------------------

def test_every_unit_gate_goes_through_its_resistor(tmp_path):
    path = write_extracted(tmp_path / "core.spice")
    resistors = gate_resistors(find_units(path), read_gates(GATES))

    text = with_gate_resistors(path, resistors)
    lines = text.splitlines()
    added = [line.split() for line in lines if line.startswith("Rg_")]
    gated = tmp_path / "gated.spice"
    gated.write_text(text)
    instances = {instance.name: instance for instance in core_instances(gated)}

    assert len(added) == 150
    for name, net, node, ohms in added:
        unit = name[len("Rg_"):]
        assert instances[unit].nodes[1] == node == f"{unit}_gate"
        assert net in ("vg1", "vg2", "g3", "g4")
    assert {float(ohms) for _, net, _, ohms in added if net == "g3"} == {21.0}
    assert "C0 rfin vss 12.5f" in lines
    assert sum(line.startswith("X") and " vss vss vss vss " in line for line in lines) == 60


def test_schematic_continuation_line_is_rewritten(tmp_path):
    resistors = gate_resistors(find_units(SCHEMATIC), read_gates(GATES))

    lines = with_gate_resistors(SCHEMATIC, resistors).splitlines()

    assert "XM4 csd xm4_gate vdd vdd sg13_lv_pmos w=72u l=0.13u ng=24 m=1" in lines
    assert "Rg_xm4 g4 xm4_gate 1.33333" in lines
    assert "XMN1 d1 vg1 rfin vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1" in lines


def test_taken_node_name_fails(tmp_path):
    path = tmp_path / "core.spice"
    shutil.copy(SCHEMATIC, path)
    path.write_text(path.read_text().replace("XR3 vb3 g3", "XR3 xm3_gate g3"))
    resistors = gate_resistors(find_units(path), read_gates(GATES))

    with pytest.raises(ValueError, match="net xm3_gate is already in lna_core"):
        with_gate_resistors(path, resistors)
