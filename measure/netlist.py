# ------------------------------------------------------------
# netlist.py  Units of M1 to M4 and their gate resistors
# ------------------------------------------------------------

import csv
import re
from dataclasses import dataclass
from pathlib import Path

CORE = "lna_core"

# Terminal nets of each device in the core, as labelled in schematic and
# layout. Drain and source are taken in either order, because the
# extraction swaps them on alternate fingers.
DEVICES = {
    "M1": ("sg13_lv_nmos", "vg1", {"d1", "rfin"}, "vss"),
    "M2": ("sg13_lv_pmos", "vg2", {"d2", "s2"},   "vdd"),
    "M3": ("sg13_lv_nmos", "g3",  {"csd", "vss"}, "vss"),
    "M4": ("sg13_lv_pmos", "g4",  {"csd", "vdd"}, "vdd"),
}

GATE_COLUMNS   = ["device", "fingers", "units", "fingers_per_unit", "finger_w_um",
                  "gate_l_um", "r_finger_ohm", "r_feed_ohm"]
SIZE_TOLERANCE = 0.01

SCALE          = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
                  "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE          = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    params: dict
    line: int

    def number(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise ValueError(f"line {self.line}: {self.name} has no {key}")
            return default
        return spice_number(self.params[key], f"line {self.line}: {self.name} {key}")


@dataclass(frozen=True)
class Unit:
    device: str
    name: str
    gate: str
    fingers: int
    width_um: float
    length_um: float


@dataclass(frozen=True)
class Gate:
    device: str
    fingers: int
    units: int
    fingers_per_unit: int
    finger_w_um: float
    gate_l_um: float
    r_finger_ohm: float
    r_feed_ohm: float


def spice_number(text, where):
    match = VALUE.fullmatch(text.strip().lower().strip("'{}"))
    if not match:
        raise ValueError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# ------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------

def logical_lines(text):
    """(first physical line number, joined text, physical lines) of a SPICE file."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            first, joined, physical = lines[-1]
            lines[-1] = (first, joined + " " + stripped[1:], physical + [raw])
        else:
            lines.append((number, stripped, [raw]))
    return lines


def parse_instance(number, text):
    fields = text.split(";")[0].split("$ ")[0].split()
    params, words = {}, []
    for field in fields:
        if "=" in field:
            key, _, value = field.partition("=")
            params[key.lower()] = value
        else:
            words.append(field.lower())
    if len(words) < 2:
        raise ValueError(f"line {number}: instance {fields[0]} has no model")
    return Instance(words[0], tuple(words[1:-1]), words[-1], params, number)


def core_instances(path, cell=CORE):
    """Instances of subcircuit `cell` in a netlist file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: file not found") from None
    found, inside, seen = [], False, False
    for number, line, _ in logical_lines(text):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            if seen:
                raise ValueError(f"{path}:{number}: subcircuit {cell} is defined twice")
            inside = seen = True
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside and words[0].startswith("x"):
            try:
                found.append(parse_instance(number, line))
            except ValueError as error:
                raise ValueError(f"{path}:{error}") from None
    if not seen:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return found


def _same_net(node, net):
    # with rc extraction the other pieces of a net are NET__n
    return node == net or node.startswith(net + "__")


def find_units(path, cell=CORE):
    """Units of M1 to M4, found by their terminal nets, at least one each."""
    units = {device: [] for device in DEVICES}
    for instance in core_instances(path, cell):
        if len(instance.nodes) != 4:
            continue
        drain, gate, source, bulk = instance.nodes
        for device, (model, gate_net, channel, bulk_net) in DEVICES.items():
            first, second = sorted(channel)
            joined = ((_same_net(drain, first) and _same_net(source, second))
                      or (_same_net(drain, second) and _same_net(source, first)))
            if (instance.model == model and _same_net(gate, gate_net) and joined
                    and _same_net(bulk, bulk_net)):
                where = f"{path}:{instance.line}: {instance.name}"
                if instance.number("m", 1.0) != 1.0:
                    raise ValueError(f"{where}: unit of {device} has m other than 1")
                fingers = instance.number("ng", 1.0)
                if fingers != round(fingers) or fingers < 1:
                    raise ValueError(f"{where}: ng {fingers:g} is not a whole number of fingers")
                units[device].append(Unit(device, instance.name, gate, int(fingers),
                                          instance.number("w") * 1e6,
                                          instance.number("l") * 1e6))
    missing = [device for device, found in units.items() if not found]
    if missing:
        nets = "; ".join(
            f"{device} {DEVICES[device][0]} gate {DEVICES[device][1]}, "
            f"channel {'/'.join(sorted(DEVICES[device][2]))}" for device in missing
        )
        raise ValueError(f"{path}: no unit of {', '.join(missing)} in {cell} ({nets})")
    return units


# ------------------------------------------------------------
# Gate geometry and resistors
# ------------------------------------------------------------

def read_gates(path):
    """Gate geometry of M1 to M4, one row each, from the layout's CSV file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: file not found, make layout writes it") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or [cell.strip() for cell in rows[0]] != GATE_COLUMNS:
        raise ValueError(f"{path}:1: header is not {','.join(GATE_COLUMNS)}")

    gates = {}
    for number, row in enumerate(rows[1:], start=2):
        if not any(cell.strip() for cell in row):
            continue
        if len(row) != len(GATE_COLUMNS):
            raise ValueError(f"{path}:{number}: {len(row)} fields, expected {len(GATE_COLUMNS)}")
        device = row[0].strip().upper()
        if device not in DEVICES:
            raise ValueError(f"{path}:{number}: unknown device {row[0]!r}")
        if device in gates:
            raise ValueError(f"{path}:{number}: {device} is given twice")
        values = []
        for column, cell in zip(GATE_COLUMNS[1:], row[1:]):
            try:
                value = float(cell)
            except ValueError:
                raise ValueError(f"{path}:{number}: {column} {cell.strip()!r} is not a number") from None
            if not value > 0 or value == float("inf"):
                raise ValueError(f"{path}:{number}: {column} must be positive, got {cell.strip()}")
            if column in ("fingers", "units", "fingers_per_unit") and value != round(value):
                raise ValueError(f"{path}:{number}: {column} {cell.strip()} is not a whole number")
            values.append(value)
        gate = Gate(device, int(values[0]), int(values[1]), int(values[2]), *values[3:])
        if gate.units * gate.fingers_per_unit != gate.fingers:
            raise ValueError(
                f"{path}:{number}: {device} has {gate.units} units of "
                f"{gate.fingers_per_unit} fingers, not {gate.fingers}"
            )
        gates[device] = gate

    missing = [device for device in DEVICES if device not in gates]
    if missing:
        raise ValueError(f"{path}: no row for {', '.join(missing)}")
    return gates


def unit_resistance(gate, fingers):
    """Gate resistor of one simulated instance with `fingers` fingers.

    An instance of a whole unit or more is one unit with its own feed.
    An instance of part of a unit (the extraction gives one per finger)
    shares the unit's feed, so its resistor is scaled to give the unit's
    resistor when the unit's instances are in parallel.
    """
    if fingers >= gate.fingers_per_unit:
        return gate.r_finger_ohm / fingers + gate.r_feed_ohm
    if gate.fingers_per_unit % fingers:
        raise ValueError(
            f"{gate.device}: an instance of {fingers} fingers does not divide "
            f"a unit of {gate.fingers_per_unit}"
        )
    pieces = gate.fingers_per_unit // fingers
    return pieces * (gate.r_finger_ohm / gate.fingers_per_unit + gate.r_feed_ohm)


def gate_resistors(units, gates):
    """(unit, ohms) for every unit of M1 to M4, checked against the geometry."""
    resistors = []
    for device, found in units.items():
        gate = gates[device]
        fingers = sum(unit.fingers for unit in found)
        if fingers != gate.fingers:
            raise ValueError(
                f"{device}: the netlist has {fingers} fingers in {len(found)} "
                f"instance(s), the gate file {gate.fingers}"
            )
        for unit in found:
            width = unit.width_um / unit.fingers
            for name, drawn, listed in (("finger width", width, gate.finger_w_um),
                                        ("gate length", unit.length_um, gate.gate_l_um)):
                if abs(drawn - listed) > SIZE_TOLERANCE * listed:
                    raise ValueError(
                        f"{device} {unit.name}: {name} {drawn:g} um, "
                        f"the gate file {listed:g} um"
                    )
            resistors.append((unit, unit_resistance(gate, unit.fingers)))
    return resistors


def _inside_cell(lines, cell):
    """For each logical line, whether it lies inside the cell's .subckt."""
    flags, inside = [], False
    for _, line, _ in lines:
        words = line.lower().split()
        if words and words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif words and words[0] == ".ends":
            inside = False
        flags.append(inside)
    return flags


def with_gate_resistors(path, resistors, cell=CORE):
    """Netlist text with each unit's gate fed through its own resistor."""
    path = Path(path)
    text = path.read_text()
    by_name = {unit.name: (unit, ohms) for unit, ohms in resistors}
    lines = logical_lines(text)

    flags = _inside_cell(lines, cell)

    # every word of the cell, to keep the new nets apart from its own
    taken = set()
    for (_, line, _), inside in zip(lines, flags):
        if inside:
            taken.update(line.lower().split())

    output, placed = [], set()
    for (number, line, physical), inside in zip(lines, flags):
        words = line.lower().split()
        name = words[0] if words else ""
        if not (inside and name in by_name):
            output += physical
            continue

        unit, ohms = by_name[name]
        node = f"{name}_gate"
        if node in taken:
            raise ValueError(f"{path}:{number}: net {node} is already in {cell}")
        # the gate is the second node, after the drain
        fields = line.split()
        if fields[2].lower() != unit.gate:
            raise ValueError(f"{path}:{number}: {name} gate is {fields[2]}, not {unit.gate}")
        fields[2] = node
        output.append(" ".join(fields))
        output.append(f"Rg_{name} {unit.gate} {node} {ohms:.6g}")
        placed.add(name)

    missing = sorted(set(by_name) - placed)
    if missing:
        raise ValueError(f"{path}: units {', '.join(missing)} not found in {cell}")
    return "\n".join(output) + "\n"
