# ------------------------------------------------------------
# imbalance.py  Output amplitude imbalance of the balun
# ------------------------------------------------------------

import numpy as np


def imbalance_db(current_p, current_n):
    """Amplitude imbalance |20*log10(|Ip| / |In|)| of two phasors, in dB."""
    magnitude_p = _magnitude(current_p, "Ip")
    magnitude_n = _magnitude(current_n, "In")
    return abs(20.0 * np.log10(magnitude_p / magnitude_n))


def worst_imbalance_db(currents_p, currents_n):
    """Largest imbalance over paired samples (frequencies, corners, windows)."""
    currents_p = np.atleast_1d(np.asarray(currents_p, dtype=complex))
    currents_n = np.atleast_1d(np.asarray(currents_n, dtype=complex))
    if currents_p.ndim != 1 or currents_p.shape != currents_n.shape:
        raise ValueError(
            f"Ip and In need the same number of samples, got "
            f"{currents_p.shape} and {currents_n.shape}"
        )
    if currents_p.size == 0:
        raise ValueError("no samples to take the worst imbalance of")
    return max(imbalance_db(p, n) for p, n in zip(currents_p, currents_n))


def _magnitude(value, name):
    magnitude = abs(complex(value))
    if not np.isfinite(magnitude):
        raise ValueError(f"{name} phasor is NaN or infinite ({value})")
    if magnitude == 0:
        raise ValueError(f"{name} phasor is zero, imbalance is undefined")
    return magnitude
