#!/usr/bin/env python3
# ------------------------------------------------------------
# area_estimate.py  Cell area estimated from its netlisted devices
# ------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Contacted source or drain strip between two gates: contact 0.16 um
# (Cnt.a) and 0.11 um to the gate on each side (Cnt.f). Every finger
# gets one strip and the device one more at its end.
STRIP_UM = 0.38

TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
CAPACITORS  = {"cap_cmim", "cap_rfcmim"}
RESISTORS   = {"rppd", "rhigh", "rsil"}
GROUPS      = ("MOS", "MIM", "resistor")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER   = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


@dataclass
class Device:
    name: str
    model: str
    group: str
    count: int
    body_um2: float
    allowance_um2: float = 0.0

    @property
    def area_um2(self):
        return self.body_um2 + self.allowance_um2


@dataclass
class Cell:
    name: str
    path: Path
    devices: list = field(default_factory=list)

    def sum(self, group=None, part="area_um2"):
        return sum(getattr(device, part) for device in self.devices
                   if group is None or device.group == group)


# ------------------------------------------------------------
# Netlist
# ------------------------------------------------------------

def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{where}: {text!r} is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def joined_lines(path):
    """Card lines with continuations joined, numbered by their first line."""
    cards = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise ValueError(f"{path}:{number}: continuation with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + text[1:])
        else:
            cards.append((number, text))
    return cards


def device(tokens, where):
    parameters = {}
    words = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            parameters[key.lower()] = value(text, where)
        else:
            words.append(token)
    if not words:
        raise ValueError(f"{where}: {tokens[0]} has no model")
    model = words[-1].lower()
    if model not in TRANSISTORS | CAPACITORS | RESISTORS:
        raise ValueError(f"{where}: {tokens[0]} is a {model}, which has no area rule here")

    def parameter(key, default=None):
        if key in parameters:
            return parameters[key]
        if default is None:
            raise ValueError(f"{where}: {tokens[0]} ({model}) has no {key}=")
        return default

    count = int(parameter("m", 1.0))
    if count < 1:
        raise ValueError(f"{where}: {tokens[0]} has m={count}")
    width_um = parameter("w") * 1e6
    length_um = parameter("l") * 1e6
    if width_um <= 0 or length_um <= 0:
        raise ValueError(f"{where}: {tokens[0]} has a size of zero or less")

    if model in TRANSISTORS:
        fingers = int(parameter("ng", 1.0))
        finger_um = width_um / fingers
        return Device(tokens[0], model, "MOS", count, count * width_um * length_um,
                      count * (fingers + 1) * finger_um * STRIP_UM)
    if model in CAPACITORS:
        return Device(tokens[0], model, "MIM", count, count * width_um * length_um)
    return Device(tokens[0], model, "resistor", count, count * width_um * length_um)


def read_cell(path):
    """Devices of the one subcircuit in a leaf netlist."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: file not found")

    cell = None
    ended = False
    for number, text in joined_lines(path):
        where = f"{path}:{number}"
        tokens = text.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise ValueError(f"{where}: a second .subckt, a leaf netlist holds one")
            if len(tokens) < 2:
                raise ValueError(f"{where}: .subckt has no name")
            cell = Cell(tokens[1], path)
        elif keyword == ".ends":
            if cell is None:
                raise ValueError(f"{where}: .ends before .subckt")
            ended = True
        elif keyword.startswith("."):
            continue
        elif cell is None or ended:
            raise ValueError(f"{where}: device outside the subcircuit")
        elif keyword[0] in "xmrc":
            cell.devices.append(device(tokens, where))
        else:
            raise ValueError(f"{where}: {tokens[0]} is not a device with an area rule here")

    if cell is None:
        raise ValueError(f"{path}: no .subckt")
    if not ended:
        raise ValueError(f"{path}: .subckt {cell.name} has no .ends")
    if not cell.devices:
        raise ValueError(f"{path}: .subckt {cell.name} holds no devices")
    return cell


# ------------------------------------------------------------
# Table
# ------------------------------------------------------------

def drawn_area(text):
    name, separator, area = text.partition("=")
    if not separator or not name:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=AREA")
    try:
        return name, float(area)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{area!r} is not an area in um2") from None


def table(cells, drawn=()):
    lines = [f"{'Cell':<14}{'Group':<10}{'Devices':>8}{'Body (um2)':>13}"
             f"{'Allowance (um2)':>17}{'Area (um2)':>13}"]
    for cell in cells:
        for group in GROUPS:
            devices = [device for device in cell.devices if device.group == group]
            if devices:
                lines.append(f"{cell.name:<14}{group:<10}{len(devices):>8}"
                             f"{cell.sum(group, 'body_um2'):>13.1f}"
                             f"{cell.sum(group, 'allowance_um2'):>17.1f}"
                             f"{cell.sum(group):>13.1f}")
        lines.append(f"{cell.name:<14}{'total':<10}{len(cell.devices):>8}"
                     f"{cell.sum(part='body_um2'):>13.1f}"
                     f"{cell.sum(part='allowance_um2'):>17.1f}{cell.sum():>13.1f}")

    estimate = sum(cell.sum() for cell in cells)
    lines.append(f"{'estimated':<24}{'':>8}{'':>13}{'':>17}{estimate:>13.1f}")
    for name, area in drawn:
        lines.append(f"{name + ' drawn':<24}{'':>8}{'':>13}{'':>17}{area:>13.1f}")
    if drawn:
        whole = estimate + sum(area for _, area in drawn)
        lines.append(f"{'whole':<24}{'':>8}{'':>13}{'':>17}{whole:>13.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Estimate the area of undrawn leaf cells from their devices.",
    )
    parser.add_argument("netlists", nargs="+", help="leaf netlists, one .subckt each")
    parser.add_argument("--drawn", action="append", type=drawn_area, default=[],
                        metavar="NAME=AREA", help="a drawn cell and its area in um2, added "
                        "to the whole")
    args = parser.parse_args(argv)

    try:
        cells = [read_cell(path) for path in args.netlists]
    except (ValueError, OSError) as error:
        print(f"area_estimate: error: {error}", file=sys.stderr)
        return 1
    print(table(cells, args.drawn))
    return 0


if __name__ == "__main__":
    sys.exit(main())
