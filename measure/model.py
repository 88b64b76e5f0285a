# ------------------------------------------------------------
# model.py  Parameters of the behavioural model from bench runs
# ------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from .wrdata import sweep_index

POLE_STEPS    = 61
POLE_ROUNDS   = 6
LOW_RANGE     = (1e5, 1e9)
HIGH_RANGE    = (1e9, 1e12)


@dataclass(frozen=True)
class Bandpass:
    gain: float
    low_hz: float
    high_hz: float
    rms_db: float


@dataclass(frozen=True)
class Admittance:
    conductance: float
    capacitance: float
    branch_conductance: float
    branch_tau: float
    rms_ms: float


def bandpass(frequency, low_hz, high_hz):
    """First-order high pass at low_hz times first-order low pass at high_hz."""
    jf = 1j * np.asarray(frequency, dtype=float)
    return (jf / low_hz) / (1 + jf / low_hz) / (1 + jf / high_hz)


def branch(frequency, conductance, tau):
    """Admittance of a series RC branch, conductance * s*tau / (1 + s*tau)."""
    stau = 2j * np.pi * np.asarray(frequency, dtype=float) * tau
    return conductance * stau / (1 + stau)


# ------------------------------------------------------------
# Small-signal fits
# ------------------------------------------------------------

def fit_bandpass(frequency, response, start, stop, reference):
    """Gain and poles whose magnitude best fits |response| in dB.

    The poles are found by a grid search in log frequency that narrows
    around the best point each round, with the gain solved exactly for
    each pair. The gain takes the sign of the response's real part at the
    reference frequency.
    """
    frequency, response = _checked_sweep(frequency, response)
    inside = (frequency >= start) & (frequency <= stop)
    if np.count_nonzero(inside) < 5:
        raise ValueError(f"fewer than 5 sweep points lie in {start:g} to {stop:g} Hz")
    points, measured = frequency[inside], 20 * np.log10(np.abs(response[inside]))

    low_span = np.log10(LOW_RANGE)
    high_span = np.log10(HIGH_RANGE)
    best = None
    for _ in range(POLE_ROUNDS):
        for low in np.logspace(*low_span, POLE_STEPS):
            for high in np.logspace(*high_span, POLE_STEPS):
                shape = 20 * np.log10(np.abs(bandpass(points, low, high)))
                level = float(np.mean(measured - shape))
                error = float(np.sqrt(np.mean((measured - shape - level) ** 2)))
                if best is None or error < best[0]:
                    best = (error, level, low, high)
        _, _, low, high = best
        low_step = (low_span[1] - low_span[0]) / (POLE_STEPS - 1)
        high_step = (high_span[1] - high_span[0]) / (POLE_STEPS - 1)
        low_span = np.clip(np.log10(low) + np.array([-2, 2]) * low_step,
                           *np.log10(LOW_RANGE))
        high_span = np.clip(np.log10(high) + np.array([-2, 2]) * high_step,
                            *np.log10(HIGH_RANGE))

    # A high pole at the top of its range means none below it, which is
    # kept. A low pole at either edge means that the fit failed.
    error, level, low, high = best
    if not LOW_RANGE[0] * 1.01 < low < LOW_RANGE[1] / 1.01:
        raise ValueError(f"low pole {low:g} Hz sits at the edge of its search range")
    if high < HIGH_RANGE[0] * 1.01:
        raise ValueError(f"high pole {high:g} Hz sits at the edge of its search range")
    sign = math.copysign(1.0, response[sweep_index(frequency, reference)].real)
    return Bandpass(sign * 10 ** (level / 20), float(low), float(high), error)


def fit_admittance(frequency, admittance, start, stop, taus=None):
    """Conductance, capacitance and one series RC branch fitted to Y(f).

    For each branch time constant the other terms are a linear least
    squares fit of the complex admittance; the best time constant wins.
    """
    frequency, admittance = _checked_sweep(frequency, admittance)
    inside = (frequency >= start) & (frequency <= stop)
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"fewer than 4 sweep points lie in {start:g} to {stop:g} Hz")
    points, measured = frequency[inside], admittance[inside]
    omega = 2 * np.pi * points
    if taus is None:
        taus = np.logspace(-11, -6, 201)

    best = None
    for tau in taus:
        stau = 1j * omega * tau
        columns = np.column_stack([np.ones_like(omega), 1j * omega, stau / (1 + stau)])
        stacked = np.vstack([columns.real, columns.imag])
        target = np.concatenate([measured.real, measured.imag])
        solution, *_ = np.linalg.lstsq(stacked, target, rcond=None)
        error = float(np.sqrt(np.mean(np.abs(columns @ solution - measured) ** 2)))
        if best is None or error < best[0]:
            best = (error, solution, float(tau))
    error, (conductance, capacitance, branch_conductance), tau = best
    if branch_conductance < 0 or capacitance < 0:
        branch_conductance, tau = 0.0, float(taus[0])
        conductance = float(np.mean(measured.real))
        capacitance = float(np.mean(measured.imag / omega))
        error = float(np.sqrt(np.mean(np.abs(conductance + 1j * omega * capacitance
                                             - measured) ** 2)))
    return Admittance(float(conductance), float(capacitance), float(branch_conductance),
                      tau, error * 1e3)


def fit_zero(low_hz, high_hz, ratio, top=HIGH_RANGE[1]):
    """Zero f3 for which |1 + j*high/f3| / |1 + j*low/f3| equals ratio.

    A ratio of 1 or less means no zero below top. The closed form follows
    from (1 + high^2*x) / (1 + low^2*x) = ratio^2 with x = 1/f3^2.
    """
    if not 0 < low_hz < high_hz:
        raise ValueError(f"frequencies must rise, got {low_hz:g} and {high_hz:g} Hz")
    if not math.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"ratio must be positive and finite, got {ratio:g}")
    if ratio >= high_hz / low_hz:
        raise ValueError(f"ratio {ratio:g} is steeper than one zero can give "
                         f"({high_hz / low_hz:g})")
    if ratio <= 1:
        return float(top)
    inverse = (ratio**2 - 1) / (high_hz**2 - ratio**2 * low_hz**2)
    return float(min(top, 1 / math.sqrt(inverse)))


# ------------------------------------------------------------
# Outputs
# ------------------------------------------------------------

def output_admittance(frequency, voltage, load_ohms, load_farads):
    """Conductance and capacitance of an output driven by 1 A, its load taken off."""
    omega = 2 * np.pi * frequency
    admittance = 1 / complex(voltage) - (1 / load_ohms + 1j * omega * load_farads)
    return admittance.real, admittance.imag / omega


def norton(frequency, probe_current, output, load_ohms, load_farads):
    """Current out of an output into a short, from the current in its load resistor.

    output is the (conductance, capacitance) pair of the output itself.
    """
    conductance, capacitance = output
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    total = conductance + 1 / load_ohms + 1j * omega * (capacitance + load_farads)
    return np.asarray(probe_current) * load_ohms * total


# ------------------------------------------------------------
# Taylor terms
# ------------------------------------------------------------

def taylor_terms(tones, products, filters):
    """Second- and third-order coefficients from two-tone phasors.

    tones: input phasors (V1, V2) at f1 and f2. products: output phasors
    at 2*f1 - f2, 2*f2 - f1 and f1 + f2. filters: the model's linear
    response at those frequencies, by which each product is divided. A
    cubic b3*v^3 of v = |V1|cos(w1 t) + |V2|cos(w2 t) gives
    3/4*b3*V1^2*conj(V2) at 2*f1 - f2, and a square b2*v^2 gives
    b2*V1*V2 at f1 + f2.

    The transistors' two IM3 sidebands differ by up to 4 dB, which a
    memoryless cubic cannot follow, so the larger estimate is taken and
    the model's IIP3 is the worse sideband's. Each coefficient has the
    magnitude of its estimate and the sign of its real part.
    """
    first, second = (complex(value) for value in tones)
    if first == 0 or second == 0:
        raise ValueError("an input tone has no amplitude")
    lower, upper, summed = (complex(value) for value in products)
    lower_filter, upper_filter, summed_filter = (complex(value) for value in filters)
    if 0 in (lower_filter, upper_filter, summed_filter):
        raise ValueError("a filter response is zero")

    cubic = max(lower / (0.75 * first**2 * second.conjugate() * lower_filter),
                upper / (0.75 * second**2 * first.conjugate() * upper_filter), key=abs)
    square = summed / (first * second * summed_filter)
    return _signed(square), _signed(cubic)


def _signed(value):
    return math.copysign(abs(value), value.real)


# ------------------------------------------------------------
# Checks
# ------------------------------------------------------------

def _checked_sweep(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or values.shape != frequency.shape:
        raise ValueError("sweep and values must be 1-D of equal length")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("sweep must hold rising positive frequencies")
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise ValueError("values must be finite and non-zero")
    return frequency, values
