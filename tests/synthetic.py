# ------------------------------------------------------------
# synthetic.py  Synthetic waveforms and wrdata files for tests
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
