# ------------------------------------------------------------
# test_wrdata.py  Reading ngspice wrdata files
# ------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure.wrdata import read_wrdata
from synthetic import write_wrdata

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------
# Layouts
# ------------------------------------------------------------

@pytest.mark.parametrize("name", ["tran_names.txt", "tran_plain.txt"])
def test_real_vectors_with_and_without_names(name):
    data = read_wrdata(CASES / name)

    assert data.scale == pytest.approx([0.0, 1e-13, 2e-13, 4e-13])
    assert len(data.vectors) == 2
    assert data.vectors[0][3] == pytest.approx(2.51327097e-03)
    assert data.vectors[1][3] == pytest.approx(-1.25663549e-03)


def test_names_line():
    named = read_wrdata(CASES / "tran_names.txt")
    plain = read_wrdata(CASES / "tran_plain.txt")

    assert named.scale_name == "time"
    assert named.names == ("v(a)", "v(b)")
    assert plain.names == ()


def test_complex_vectors():
    data = read_wrdata(CASES / "ac_complex.txt", complex=True)

    assert data.scale_name == "frequency"
    assert data.names == ("v(b)", "v(a)")
    assert data.scale == pytest.approx([1e9, 1.5e9, 2e9])
    assert data.vectors[0] == pytest.approx([0.5 - 0.25j, 0.4 + 0.3j, -0.1 + 0.2j])
    assert data.vectors[1] == pytest.approx([1.0, 1.0, 1.0])


def test_complex_file_read_as_real_is_refused():
    with pytest.raises(ValueError, match="ac_complex.txt:2: scale column 3 differs"):
        read_wrdata(CASES / "ac_complex.txt")


def test_round_trip(tmp_path):
    scale = np.linspace(0.0, 1e-9, 7)
    first = np.sin(scale * 1e9)
    second = -3e-3 * np.cos(scale * 1e9)

    data = read_wrdata(write_wrdata(tmp_path / "round.txt", scale, first, second))

    assert data.scale == pytest.approx(scale, rel=1e-8, abs=1e-25)
    assert data.vectors[0] == pytest.approx(first, rel=1e-8, abs=1e-15)
    assert data.vectors[1] == pytest.approx(second, rel=1e-8, abs=1e-15)


# ------------------------------------------------------------
# Refused files
# ------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="absent.txt: file not found"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file():
    with pytest.raises(ValueError, match="empty.txt:1: no data rows, file is empty"):
        read_wrdata(CASES / "empty.txt")


def test_names_without_data(tmp_path):
    path = tmp_path / "names_only.txt"
    path.write_text(" time v(a) time v(b)\n")
    with pytest.raises(ValueError, match="names_only.txt:1: no data rows"):
        read_wrdata(path)


def test_non_numeric_field():
    with pytest.raises(ValueError, match="garbled.txt:3: non-numeric field 'abc'"):
        read_wrdata(CASES / "garbled.txt")


def test_ragged_rows():
    with pytest.raises(ValueError, match="ragged.txt:4: 3 columns, line 2 has 4"):
        read_wrdata(CASES / "ragged.txt")


def test_nan_value(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" 0.0 1.0\n 1e-12 nan\n")
    with pytest.raises(ValueError, match="nan.txt:2: non-finite value 'nan'"):
        read_wrdata(path)


def test_odd_column_count(tmp_path):
    path = tmp_path / "odd.txt"
    path.write_text(" 0.0 1.0 2.0\n 1e-12 1.0 2.0\n")
    with pytest.raises(ValueError, match="odd.txt:1: 3 columns"):
        read_wrdata(path)
