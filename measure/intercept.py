# ------------------------------------------------------------
# intercept.py  IIP3 and IIP2 from swept input levels
# ------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

FUNDAMENTAL_SLOPE  = (0.9, 1.1)
IM3_SLOPE          = (2.9, 3.1)
IM2_SLOPE          = (1.9, 2.1)


@dataclass(frozen=True)
class Intercept:
    intercept_dbm: float
    fundamental_slope: float
    product_slope: float
    per_level_dbm: tuple
    order: int


def iip3(input_dbm, fundamental_db, im3_db):
    """Input third-order intercept, IIP3 = Pin + (P1 - P3) / 2 averaged over levels."""
    return _intercept(input_dbm, fundamental_db, im3_db, 3, IM3_SLOPE)


def iip2(input_dbm, fundamental_db, im2_db):
    """Input second-order intercept, IIP2 = Pin + (P1 - P2) averaged over levels."""
    return _intercept(input_dbm, fundamental_db, im2_db, 2, IM2_SLOPE)


def worst_intercept(results):
    """The lowest intercept of several (sidebands, frequencies or corners)."""
    results = list(results)
    if not results:
        raise ValueError("no intercepts to take the worst of")
    return min(results, key=lambda result: result.intercept_dbm)


# ------------------------------------------------------------
# Extrapolation
# ------------------------------------------------------------

def _intercept(input_dbm, fundamental_db, product_db, order, product_range):
    levels      = _levels(input_dbm, "input power")
    fundamental = _levels(fundamental_db, "fundamental power")
    product     = _levels(product_db, f"IM{order} power")
    if not levels.size == fundamental.size == product.size:
        raise ValueError(
            f"need one fundamental and one IM{order} power per input level, got "
            f"{levels.size}, {fundamental.size} and {product.size}"
        )
    if levels.size < 2:
        raise ValueError(f"intercept needs at least 2 input levels, got {levels.size}")
    if np.ptp(levels) == 0:
        raise ValueError("input levels must differ to fit slopes")

    # small-signal slopes
    fundamental_slope = float(np.polyfit(levels, fundamental, 1)[0])
    product_slope = float(np.polyfit(levels, product, 1)[0])
    _check_slope(fundamental_slope, FUNDAMENTAL_SLOPE, "fundamental")
    _check_slope(product_slope, product_range, f"IM{order}")

    per_level = levels + (fundamental - product) / (order - 1)
    return Intercept(
        intercept_dbm=float(per_level.mean()),
        fundamental_slope=fundamental_slope,
        product_slope=product_slope,
        per_level_dbm=tuple(float(value) for value in per_level),
        order=order,
    )


def _levels(values, name):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.ndim != 1:
        raise ValueError(f"{name} must be a list of levels")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} contains NaN or infinite values: {values}")
    return values


def _check_slope(slope, limits, name):
    low, high = limits
    if not low <= slope <= high:
        raise ValueError(
            f"{name} slope {slope:.3f} dB/dB is outside {low} to {high}, "
            f"the levels are not in the small-signal range"
        )
