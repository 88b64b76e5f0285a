# ------------------------------------------------------------
# synthetic.py  Synthetic waveforms, wrdata files and netlists for tests
# ------------------------------------------------------------

import numpy as np

SOURCE_OHMS = 50.0


def jittered_time(stop, step, seed=1):
    """Strictly increasing time points with about `step` spacing and +-40 % jitter."""
    generator = np.random.default_rng(seed)
    count = int(round(stop / step))
    time = np.arange(count + 1) * step
    time[1:-1] += generator.uniform(-0.4, 0.4, count - 1) * step
    return time


def emf_amplitude(dbm):
    """EMF amplitude of a 50 ohm source with the given available power."""
    return np.sqrt(8.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (dbm / 10.0))


def dbm_from_emf(amplitude):
    return 10.0 * np.log10(amplitude**2 / (8.0 * SOURCE_OHMS) / 1e-3)


def write_wrdata(path, scale, *vectors, names=None):
    """Write columns the way ngspice wrdata does, the scale before each vector."""
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        if names is not None:
            handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in table:
            handle.write("".join(f" {value: .8e}" for value in row) + " \n")
    return path


# ------------------------------------------------------------
# Netlists
# ------------------------------------------------------------

CORE_PORTS = "rfin outp outn vg1 vg2 vb3 vb4 csd s1r s2r vdd vss"
DEVICE_NETS = {
    "M1": ("sg13_lv_nmos", "d1",  "vg1", "rfin", "vss"),
    "M2": ("sg13_lv_pmos", "d2",  "vg2", "s2",   "vdd"),
    "M3": ("sg13_lv_nmos", "csd", "g3",  "vss",  "vss"),
    "M4": ("sg13_lv_pmos", "csd", "g4",  "vdd",  "vdd"),
}
DRAWN_FINGERS = {"M1": 60, "M2": 60, "M3": 6, "M4": 24}


def write_extracted(path, fingers=None, per_instance=1, finger_w=3.0, rename=None):
    """Flat core as the extraction writes it.

    Each device becomes renumbered instances of `per_instance` fingers,
    drain and source swapped on every other one, interleaved with dummies,
    capacitors and the other devices. `rename` maps a net to another name.
    """
    fingers = dict(DRAWN_FINGERS if fingers is None else fingers)
    rename = rename or {}
    pending = {device: count // per_instance for device, count in fingers.items()}
    lines = ["* lna_core, extracted by Magic", f".subckt lna_core {CORE_PORTS}"]
    number = 0
    while any(pending.values()):
        for device, (model, drain, gate, source, bulk) in DEVICE_NETS.items():
            if not pending[device]:
                continue
            pending[device] -= 1
            if number % 2:
                drain, source = source, drain
            nodes = " ".join(rename.get(net, net) for net in (drain, gate, source, bulk))
            size = f"w={per_instance * finger_w:g}u l=0.13u"
            if per_instance > 1:
                size += f" ng={per_instance}"
            lines.append(f"X{number} {nodes} {model} ad=0.57p pd=3.38u as=0.57p ps=3.38u")
            lines.append(f"+ {size} pre_layout=0")
            number += 1
        lines.append(f"X{number} vss vss vss vss sg13_lv_nmos w=3u l=0.13u pre_layout=0")
        lines.append(f"X{number + 1} rfin s2 cap_cmim l=26u w=26u")
        number += 2
    lines += ["C0 rfin vss 12.5f", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path
