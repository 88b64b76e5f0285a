# ------------------------------------------------------------
# test_mismatch_table.py  Spread of signoff mismatch runs
# ------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

from test_corner_table import table_cells, table_lines

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path("tests/cases")
CONFIG = str(CASES / "mismatch_table.toml")
RUN    = CASES / "mismatch_run"

_spec = importlib.util.spec_from_file_location("mismatch_table", ROOT / "doc" / "mismatch_table.py")
mismatch_table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mismatch_table)


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def build(folder=RUN):
    return mismatch_table.build(CONFIG, str(folder), "Test Mismatch", "build/test.rst")


def rows_by_corner(text):
    return {(cells[0], cells[1]): cells[2:] for cells in table_lines(text, "1. Rows")}


# ------------------------------------------------------------
# Rows
# ------------------------------------------------------------

def test_worst_sample_of_each_row():
    text, misses = build()
    rows = rows_by_corner(text)

    assert rows[("imbalance", "tt")] == ["dB", "at most 1", "3", "0.620", "2", "0"]
    assert rows[("imbalance", "cold")] == ["dB", "at most 1", "3", "1.07 (miss)", "2", "1"]
    assert rows[("iip2", "tt")] == ["dBm", "at least 16", "3", "16.40", "2", "0"]
    assert rows[("iip2", "cold")] == ["dBm", "at least 16", "3", "15.90 (miss)", "1", "1"]
    assert rows[("error", "tt")] == ["mV", "-50 to 50", "3", "-12.50", "2", "0"]
    assert rows[("error", "cold")] == ["mV", "-50 to 50", "3", "-61.00 (miss)", "1", "2"]
    assert [(row.name, corner, sample) for row, corner, sample, _ in misses] == [
        ("imbalance", "cold", 2), ("iip2", "cold", 1), ("error", "cold", 1),
    ]


@pytest.mark.parametrize("values, expected", [
    ({1: 0.2, 2: 0.9}, (2, 0.9)),
    ({1: 0.9, 2: 0.2}, (1, 0.9)),
])
def test_worst_of_a_max_row_in_both_orders(values, expected):
    row = mismatch_table.corner_table.Row("imbalance", "blocker", maximum=1.0)
    assert mismatch_table.worst_sample(row, values) == expected


@pytest.mark.parametrize("values, expected", [
    ({1: 17.0, 2: 16.1}, (2, 16.1)),
    ({1: 16.1, 2: 17.0}, (1, 16.1)),
])
def test_worst_of_a_min_row_in_both_orders(values, expected):
    row = mismatch_table.corner_table.Row("iip2", "twotone", minimum=16.0)
    assert mismatch_table.worst_sample(row, values) == expected


@pytest.mark.parametrize("values, expected", [
    ({1: -30.0, 2: 40.0}, (2, 40.0)),
    ({1: 40.0, 2: -30.0}, (1, 40.0)),
    ({1: 60.0, 2: -55.0}, (1, 60.0)),
])
def test_worst_of_a_band_row_in_both_orders(values, expected):
    row = mismatch_table.corner_table.Row("error", "servo", minimum=-50.0, maximum=50.0)
    assert mismatch_table.worst_sample(row, values) == expected


# ------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------

def test_spread_of_printed_figures():
    text, _ = build()
    figures = {(cells[0], cells[1]): cells[2:] for cells in table_lines(text, "2. Printed figures")}

    nominal, count, mean, sigma, least, greatest = figures[("blocker.imbalance_db", "cold")]
    assert (nominal, count) == ("0.9", "3")
    assert float(mean) == pytest.approx((0.95 + 1.07 + 0.80) / 3, rel=1e-3)
    assert float(sigma) == pytest.approx(0.1353, rel=1e-2)
    assert least == "0.8 (3)"
    assert greatest == "1.07 (2)"
    assert figures[("blocker.other_db", "tt")][:2] == ["", "3"]


def test_spread_of_one_value_has_zero_sigma():
    mean, sigma, least, greatest = mismatch_table.spread({4: 2.5})
    assert (mean, sigma, least, greatest) == (2.5, 0.0, (4, 2.5), (4, 2.5))


# ------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no such folder"):
        build(tmp_path / "none")


def test_run_without_samples_fails(tmp_path):
    (tmp_path / "spec" / "blocker" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "blocker" / "tt" / "command.log").write_text("imbalance_db = 0.4\n")
    with pytest.raises(ValueError, match="no mismatch sample folders"):
        build(tmp_path)


def test_sample_that_printed_nothing_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / "spec" / "servo" / "tt_sample_2" / "run.log").write_text("crashed\n")
    with pytest.raises(ValueError, match="printed no figure"):
        build(tmp_path / "run")


def test_garbled_row_value_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    table = tmp_path / "run" / "spec" / "values.csv"
    table.write_text(table.read_text().replace("0.62,", "abc,"))
    with pytest.raises(ValueError, match="'abc' is not a number"):
        build(tmp_path / "run")


def test_command_line_writes_the_document(tmp_path, capsys):
    output = tmp_path / "mismatch.rst"
    code = mismatch_table.main([str(RUN), "--config", CONFIG, "--title", "Test Mismatch",
                                "--output", str(output), "--part"])

    assert code == 0
    assert "3 missed row value(s)" in capsys.readouterr().out
    assert "\nTest Mismatch\n" not in output.read_text()
    assert "1. Rows" not in output.read_text()
