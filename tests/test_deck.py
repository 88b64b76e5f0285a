# ------------------------------------------------------------
# test_deck.py  Bench decks from templates, run in ngspice
# ------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from measure.cli import main
from measure.deck import expand, run_ngspice, write_deck
from measure.netlist import find_units
from synthetic import write_extracted

CASES     = Path(__file__).resolve().parent / "cases"
SCHEMATIC = CASES / "core_schematic.spice"
GATES     = CASES / "lna_core_gates.csv"


@pytest.fixture
def units():
    return find_units(SCHEMATIC)


@pytest.fixture
def ngspice_folder(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path


# ------------------------------------------------------------
# Templates
# ------------------------------------------------------------

def test_block_repeats_for_every_unit(tmp_path):
    units = find_units(write_extracted(tmp_path / "core.spice"))
    text = "* title\nlet a = 0\n*@units M3\nsave @n.xdut.xcore.{unit}.n[vds]\n*@end\n.end\n"

    lines = expand(text, units).splitlines()

    saved = [line for line in lines if line.startswith("save")]
    assert saved == [f"save @n.xdut.xcore.{unit.name}.n[vds]" for unit in units["M3"]]
    assert len(saved) == 6
    assert lines[:2] == ["* title", "let a = 0"] and lines[-1] == ".end"


def test_schematic_block_names_the_device(units):
    text = "*@units m2\nlet x = {unit}\n*@end\n"

    assert expand(text, units) == "let x = xm2\n"


@pytest.mark.parametrize("text, message", [
    ("let x = {unit}\n", r"line 1: \{unit\} outside a \*@units block"),
    ("*@units M1\nlet x = {unit}\n", r"line 1: \*@units block has no \*@end"),
    ("*@end\n", r"line 1: \*@end without \*@units"),
    ("*@units M1\n*@units M2\n*@end\n", r"line 2: \*@units inside the block of line 1"),
    ("*@units M5\n*@end\n", "line 1: unknown device M5"),
])
def test_malformed_template_fails(units, text, message):
    with pytest.raises(ValueError, match=message):
        expand(text, units)


def test_deck_includes_cells_first_and_header_last(tmp_path, units):
    folder = tmp_path / "benches"
    folder.mkdir()
    template = folder / "bench.sp"
    template.write_text("* bench\n.include io.spice\n.param vdd=1.2\n.end\n")

    lines = write_deck(template, units, tmp_path / "cells.spice",
                       tmp_path / "header.spice").splitlines()

    assert lines == [
        "* bench",
        f".include {tmp_path / 'cells.spice'}",
        f".include {folder / 'io.spice'}",
        ".param vdd=1.2",
        f".include {tmp_path / 'header.spice'}",
        ".end",
    ]


def test_deck_without_end_fails(tmp_path, units):
    template = tmp_path / "bench.sp"
    template.write_text("* bench\nR1 a 0 1k\n")

    with pytest.raises(ValueError, match="no .end line"):
        write_deck(template, units, tmp_path / "cells.spice", tmp_path / "header.spice")


# ------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------

def write_divider(folder, control):
    deck = folder / "divider.sp"
    deck.write_text(
        "* divider\nV1 a 0 dc 3\nR1 a b 2k\nR2 b 0 1k\n"
        f".control\nop\n{control}\n.endc\n.end\n"
    )
    return deck


def test_printed_figures_are_returned(ngspice_folder):
    deck = write_divider(ngspice_folder, "let vb_v = v(b)\nprint vb_v\n"
                                         "dc v1 0 6 1\nmeas dc vb_6v find v(b) at=6")

    figures = dict(run_ngspice(deck, ngspice_folder))

    assert figures["vb_v"] == pytest.approx(1.0, rel=1e-6)
    assert figures["vb_6v"] == pytest.approx(2.0, rel=1e-6)
    assert (ngspice_folder / "divider.log").is_file()


@pytest.mark.parametrize("control, message", [
    ("let x = nosuch\nprint x", "ngspice: Error"),
    ("wrdata out.txt nosuch", "ngspice: Error: no such vector nosuch"),
])
def test_ngspice_error_fails_the_run(ngspice_folder, control, message):
    deck = write_divider(ngspice_folder, control)

    with pytest.raises(ValueError, match=message):
        run_ngspice(deck, ngspice_folder)


def test_failed_measure_fails_the_run(ngspice_folder):
    deck = ngspice_folder / "step.sp"
    deck.write_text("* step\nV1 a 0 pulse(0 1 1n 1n 1n 5n 20n)\nR1 a 0 1k\n.control\n"
                    "tran 0.1n 30n\nmeas tran t_high when v(a)=2 rise=1\n.endc\n.end\n")

    with pytest.raises(ValueError, match="failed!|Error"):
        run_ngspice(deck, ngspice_folder)


# ------------------------------------------------------------
# sim command
# ------------------------------------------------------------

# Stand-in devices, with transistors as a 1 kohm path from gate to bulk, so that the gate
# resistors show in the voltage that a 1 mA gate current makes.
STAND_INS = """
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1
Rgb g b 1k
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
Rgb g b 1k
.ends
.subckt cap_cmim a b w=1u l=1u
C1 a b 1f
.ends
"""

GATE_BENCH = """* gate bench
Ig 0 vg1 dc 1m
Vss vss 0 dc 0
Vdd vdd 0 dc 0
Rg2 vg2 0 1k
Rg3 g3 0 1k
Rg4 g4 0 1k
xcore rfin outp outn vg1 vg2 vb3 vb4 csd s1r s2r vdd vss lna_core
.control
op
let vg1_v = v(vg1)
print vg1_v
let count = 0
*@units M1
let count = count + 1
*@end
let m1_units = count
print m1_units
.endc
.end
"""

SMALL_GATES = """device,fingers,units,fingers_per_unit,finger_w_um,gate_l_um,r_finger_ohm,r_feed_ohm
M1,2,1,2,3.0,0.13,20.0,0.5
M2,60,10,6,3.0,0.13,20.0,0.5
M3,6,3,2,3.0,0.13,20.0,0.5
M4,24,4,6,3.0,0.13,20.0,0.5
"""


def run_sim(folder, capsys, *options):
    write_extracted(folder / "core.spice", {"M1": 2, "M2": 60, "M3": 6, "M4": 24})
    (folder / "cells.spice").write_text((folder / "core.spice").read_text() + STAND_INS)
    (folder / "header.spice").write_text(".temp 27\n")
    template = folder / "gate.sp"
    template.write_text(GATE_BENCH)
    code = main(["sim", str(template), "--dir", str(folder),
                 "--netlist", str(folder / "cells.spice"),
                 "--header", str(folder / "header.spice"), *options])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, captured.err


def test_sim_prints_what_the_deck_printed(ngspice_folder, capsys):
    code, figures, error = run_sim(ngspice_folder, capsys)

    assert code == 0, error
    assert figures == {"vg1_v": pytest.approx(0.5, rel=1e-6), "m1_units": 2.0}


def test_sim_feeds_each_gate_through_its_resistor(ngspice_folder, capsys):
    gates = ngspice_folder / "gates.csv"
    gates.write_text(SMALL_GATES)

    code, figures, error = run_sim(ngspice_folder, capsys, "--gates", str(gates))

    # two one-finger halves of a unit, 2 * (20 / 2 + 0.5) ohm each
    assert code == 0, error
    assert figures["vg1_v"] == pytest.approx((1000 + 21) / 2 * 1e-3, rel=1e-6)
    assert (ngspice_folder / "cells_gates.spice").is_file()


def test_sim_without_gate_file_fails(ngspice_folder, capsys):
    code, figures, error = run_sim(ngspice_folder, capsys, "--gates",
                                   str(ngspice_folder / "absent.csv"))

    assert code == 1 and not figures
    assert "absent.csv: file not found" in error


def test_sim_without_the_units_fails(ngspice_folder, capsys):
    write_extracted(ngspice_folder / "core.spice", rename={"vg2": "net_4"})
    template = ngspice_folder / "gate.sp"
    template.write_text(GATE_BENCH)

    code = main(["sim", str(template), "--dir", str(ngspice_folder),
                 "--netlist", str(ngspice_folder / "core.spice"), "--header", "h.spice"])

    assert code == 1
    assert "no unit of M2" in capsys.readouterr().err
    assert not (ngspice_folder / "gate.log").exists()


def test_sim_without_unit_blocks_takes_any_netlist(ngspice_folder, capsys):
    (ngspice_folder / "top.spice").write_text("* no core here\nRtop a 0 2k\n")
    (ngspice_folder / "header.spice").write_text(".temp 27\n")
    template = ngspice_folder / "plain.sp"
    template.write_text("* plain bench\nIa 0 a dc 1m\n.control\nop\n"
                        "let va_v = v(a)\nprint va_v\n.endc\n.end\n")

    code = main(["sim", str(template), "--dir", str(ngspice_folder),
                 "--netlist", str(ngspice_folder / "top.spice"),
                 "--header", str(ngspice_folder / "header.spice")])

    assert code == 0, capsys.readouterr().err
    assert "va_v = 2" in capsys.readouterr().out


def test_sim_needs_the_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)

    code = main(["sim", "benches/noise.sp", "--dir", str(tmp_path)])

    assert code == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


# ------------------------------------------------------------
# Reductions over units in the bench templates
# ------------------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]

# Stand-in units whose inner node n1 sits at w in um, so that each unit
# gives its own value.
VALUED_UNITS = """
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1
V1 n1 0 dc {w * 1e6}
Rd d 0 1k
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
V1 n1 0 dc {w * 1e6}
Rd d 0 1k
.ends
"""


def bench_line(bench, start):
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    return next(line for line in lines if line.startswith(start))


def write_valued_core(folder, widths):
    units = [f"X{index} d1 vg1 rfin vss sg13_lv_nmos w={width}u l=0.13u"
             for index, width in enumerate(widths)]
    text = "\n".join([
        ".subckt lna_core rfin outp outn vg1 vg2 vb3 vb4 csd s1r s2r vdd vss",
        *units,
        "X10 d2 vg2 s2 vdd sg13_lv_pmos w=3u l=0.13u",
        "X11 csd g3 vss vss sg13_lv_nmos w=3u l=0.13u",
        "X12 csd g4 vdd vdd sg13_lv_pmos w=3u l=0.13u",
        ".ends",
    ]) + VALUED_UNITS
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def run_reduction(folder, widths, body):
    netlist = write_valued_core(folder, widths)
    (folder / "header.spice").write_text(".temp 27\n")
    ports = "rfin outp outn vg1 vg2 vb3 vb4 csd s1r s2r vdd vss"
    ties = "\n".join(f"R{port} {port} 0 1k" for port in ports.split())
    template = folder / "reduce.sp"
    template.write_text(f"* reduction\nxcore {ports} lna_core\n{ties}\n"
                        f".control\nop\n{body}\n.endc\n.end\n")
    deck = folder / "deck.sp"
    deck.write_text(write_deck(template, find_units(netlist), netlist, folder / "header.spice"))
    return dict(run_ngspice(deck, folder))


@pytest.mark.parametrize("widths", [(1, 3, 2), (3, 2, 1), (2, 1, 3)])
def test_blocker_keeps_the_lowest_unit_margin(ngspice_folder, widths):
    reduction = bench_line("blocker.sp", "let cg1    = (").strip()
    assert "abs(" in reduction
    body = "\n".join([
        "let cg1 = 10",
        "*@units M1",
        "let margin = v(xcore.{unit}.n1) - 0.25",
        reduction,
        "*@end",
        "print cg1",
    ])

    figures = run_reduction(ngspice_folder, widths, body)

    assert figures["cg1"] == pytest.approx(0.75, abs=1e-9)


def test_noise_adds_the_units_as_powers(ngspice_folder):
    accumulate = bench_line("noise.sp", "let m1_idid2 = m1_idid2 +")
    accumulate = accumulate.replace("onoise_n.xdut.xcore.{unit}.nsg13_lv_nmos_idid",
                                    "v(xcore.{unit}.n1)")
    body = "\n".join([
        "let m1_idid2 = 0",
        "*@units M1",
        accumulate,
        "*@end",
        "let m1_idid = sqrt(m1_idid2)",
        "print m1_idid",
    ])

    figures = run_reduction(ngspice_folder, (3, 4), body)

    assert figures["m1_idid"] == pytest.approx(5.0, rel=1e-9)
