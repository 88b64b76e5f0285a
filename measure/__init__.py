# ------------------------------------------------------------
# __init__.py  Measurement post-processing for KOSBAL benches
# ------------------------------------------------------------

from .gain import differential_gain_db, window_delta_db
from .imbalance import imbalance_db, worst_imbalance_db
from .intercept import Intercept, iip2, iip3, worst_intercept
from .noise import noise_figure_db, noise_figure_from_output_db
from .phasor import phasor, phasors
from .wrdata import WrData, read_wrdata

__all__ = [
    "Intercept",
    "WrData",
    "differential_gain_db",
    "iip2",
    "iip3",
    "imbalance_db",
    "noise_figure_db",
    "noise_figure_from_output_db",
    "phasor",
    "phasors",
    "read_wrdata",
    "window_delta_db",
    "worst_imbalance_db",
    "worst_intercept",
]
