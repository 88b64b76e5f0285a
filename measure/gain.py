# ------------------------------------------------------------
# gain.py  Differential gain and window-to-window settling
# ------------------------------------------------------------

import numpy as np

from .imbalance import imbalance_db

REFERENCE_OHMS = 100.0


def differential_gain_db(current_p, current_n, emf_amplitude=None,
                         reference_ohms=REFERENCE_OHMS):
    """Gain 20*log10(|Ip - In| / (Vemf / 100 ohm)) from output-current phasors.

    Both currents flow into their loads, so an in-phase Ip and an antiphase
    In add.  Without `emf_amplitude` the result is 20*log10(|Ip - In| / 1 A),
    which is enough to compare windows.
    """
    difference = abs(complex(current_p) - complex(current_n))
    if not np.isfinite(difference):
        raise ValueError(f"output currents are NaN or infinite ({current_p}, {current_n})")
    if difference == 0:
        raise ValueError("differential output current Ip - In is zero")
    reference = 1.0
    if emf_amplitude is not None:
        emf = float(emf_amplitude)
        ohms = float(reference_ohms)
        if not np.isfinite(emf) or emf <= 0:
            raise ValueError(f"source EMF amplitude must be positive, got {emf:g} V")
        if not np.isfinite(ohms) or ohms <= 0:
            raise ValueError(f"reference resistance must be positive, got {ohms:g} ohm")
        reference = emf / ohms
    return float(20.0 * np.log10(difference / reference))


def window_delta_db(first, second):
    """Larger change of imbalance and of differential gain between two windows.

    Each window is an (Ip, In) pair of phasors.
    """
    imbalance_change = abs(imbalance_db(*second) - imbalance_db(*first))
    gain_change = abs(differential_gain_db(*second) - differential_gain_db(*first))
    return max(imbalance_change, gain_change)


def move_db(current, small_signal, emf_amplitude):
    """Level of a tone current against its small-signal value, in dB.

    `small_signal` is the current per volt of EMF from an ac analysis, and
    `current` the phasor of the same output with an EMF of `emf_amplitude`.
    """
    emf = float(emf_amplitude)
    if not np.isfinite(emf) or emf <= 0:
        raise ValueError(f"source EMF amplitude must be positive, got {emf:g} V")
    large = abs(complex(current))
    small = abs(complex(small_signal)) * emf
    for name, value in (("tone current", large), ("small-signal current", small)):
        if not np.isfinite(value) or value == 0:
            raise ValueError(f"{name} is zero or not finite, no move can be taken")
    return float(20.0 * np.log10(large / small))
