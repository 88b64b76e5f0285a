# ------------------------------------------------------------
# wrdata.py  Reader for ngspice wrdata output files
# ------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


@dataclass(frozen=True)
class WrData:
    path: str
    scale: np.ndarray
    vectors: tuple
    names: tuple
    scale_name: str


def sweep_index(sweep, frequency, missing="no sweep point"):
    """Index of the sweep point within 1e-6 of a frequency, or a ValueError."""
    match = np.flatnonzero(np.abs(np.asarray(sweep) - frequency) <= 1e-6 * frequency)
    if match.size == 0:
        raise ValueError(f"{missing} at {frequency:g} Hz")
    return int(match[0])


def read_wrdata(path, complex=False):
    """Read a wrdata file written as `x1 a x2 b ...` (or `x re im ...`).

    The optional first line holds the names written under `set wr_vecnames`.
    Every vector must share one scale, and `names` is empty without that line.
    """
    path = Path(path)
    width = 3 if complex else 2
    rows, header = _parse(path)
    columns = len(rows[0][1])
    if columns % width:
        layout = "x re im" if complex else "x value"
        raise ValueError(
            f"{path}:{rows[0][0]}: {columns} columns do not split into "
            f"'{layout}' groups"
        )
    if header is not None and len(header[1]) != columns:
        raise ValueError(
            f"{path}:{header[0]}: {len(header[1])} names for {columns} data columns"
        )

    # scale and vectors
    table = np.array([values for _, values in rows])
    scale = table[:, 0]
    for group in range(1, columns // width):
        repeated = table[:, group * width]
        if not np.array_equal(repeated, scale):
            row = int(np.argmax(repeated != scale))
            raise ValueError(
                f"{path}:{rows[row][0]}: scale column {group * width + 1} differs "
                f"from column 1, check the complex setting"
            )
    if complex:
        vectors = tuple(
            table[:, group + 1] + 1j * table[:, group + 2]
            for group in range(0, columns, width)
        )
    else:
        vectors = tuple(table[:, group + 1] for group in range(0, columns, width))

    # names line
    names = ()
    scale_name = ""
    if header is not None:
        scale_name = header[1][0]
        names = tuple(header[1][group + 1] for group in range(0, columns, width))

    return WrData(str(path), scale, vectors, names, scale_name)


# ------------------------------------------------------------
# Text parsing
# ------------------------------------------------------------

def _parse(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: file not found") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    header = None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        values = [_number(field) for field in fields]
        if not rows and header is None and all(value is None for value in values):
            header = (number, fields)
            continue
        for field, value in zip(fields, values):
            if value is None:
                raise ValueError(f"{path}:{number}: non-numeric field {field!r}")
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: non-finite value {field!r}")
        if rows and len(values) != len(rows[0][1]):
            raise ValueError(
                f"{path}:{number}: {len(values)} columns, line {rows[0][0]} has "
                f"{len(rows[0][1])}"
            )
        rows.append((number, values))

    if not rows:
        place = "only a names line" if header else "empty"
        raise ValueError(f"{path}:1: no data rows, file is {place}")
    return rows, header


def _number(field):
    try:
        return float(field)
    except ValueError:
        return None
