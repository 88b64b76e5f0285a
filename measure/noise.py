# ------------------------------------------------------------
# noise.py  Noise figure from ngspice noise densities
# ------------------------------------------------------------

import numpy as np

BOLTZMANN          = 1.380649e-23
REFERENCE_KELVIN   = 290.0
SOURCE_RESISTANCE  = 50.0

UNIT_AMPLITUDE     = "V/sqrt(Hz)"
UNIT_POWER         = "V^2/Hz"


def noise_figure_db(added_density, unit, source_resistance=SOURCE_RESISTANCE):
    """Noise figure in dB from the input-referred added noise density.

    The density is referred to the EMF of a noiseless source resistor, so
    the source resistor's own noise must not be part of it.  `unit` is
    "V/sqrt(Hz)" (as ngspice prints inoise_spectrum) or "V^2/Hz".
    Returns a float for a scalar and an array for an array.
    """
    added = _power_density(added_density, unit, "input noise density")
    resistance = _positive_scalar(source_resistance, "source resistance")
    source = 4.0 * BOLTZMANN * REFERENCE_KELVIN * resistance
    figure = 10.0 * np.log10(1.0 + added / source)
    return float(figure) if figure.ndim == 0 else figure


def noise_figure_from_output_db(output_density, power_gain, unit,
                                source_resistance=SOURCE_RESISTANCE):
    """Noise figure in dB from the added output noise density.

    `power_gain` is |H|^2, the squared magnitude of the voltage transfer
    from the source EMF to the output, and the output density must exclude
    the source resistor's contribution.
    """
    output = _power_density(output_density, unit, "output noise density")
    gain = np.asarray(power_gain, dtype=float)
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise ValueError(f"power gain must be positive and finite, got {power_gain}")
    return noise_figure_db(output / gain, UNIT_POWER, source_resistance)


def referred_density(contributions, output_density, input_density, unit):
    """Summed power of some output contributions, referred to the input.

    The gain to the output is output_density / input_density, as between
    ngspice's onoise and inoise of one noise analysis. Returns V^2/Hz.
    """
    output, total = _output_and_parts(contributions, output_density, unit,
                                      "the gain is undefined")
    referred = _power_density(input_density, unit, "input noise density")
    result = total * referred / output
    return float(result) if np.ndim(result) == 0 else result


def share(contributions, output_density, unit):
    """Fraction of the output noise power made by some contributions."""
    output, total = _output_and_parts(contributions, output_density, unit,
                                      "no share can be taken")
    result = total / output
    return float(result) if np.ndim(result) == 0 else result


def _output_and_parts(contributions, output_density, unit, zero_reason):
    """Output noise power density and the summed power of the contributions."""
    output = _power_density(output_density, unit, "output noise density")
    if np.any(output == 0):
        raise ValueError(f"output noise density is zero, {zero_reason}")
    parts = [_power_density(part, unit, "noise contribution") for part in contributions]
    if not parts:
        raise ValueError("no noise contributions given")
    return output, np.sum(parts, axis=0)


def cancellation_db(single_density, differential_density):
    """Suppression 10*log10(single / differential) of input-referred powers.

    Positive means the differential output holds less of the noise.
    """
    single = np.asarray(single_density, dtype=float)
    differential = np.asarray(differential_density, dtype=float)
    for name, value in (("single-ended", single), ("differential", differential)):
        if not np.all(np.isfinite(value)) or np.any(value <= 0):
            raise ValueError(f"{name} referred density must be positive, got {value}")
    result = 10.0 * np.log10(single / differential)
    return float(result) if result.ndim == 0 else result


# ------------------------------------------------------------
# Argument checks
# ------------------------------------------------------------

def _power_density(density, unit, name):
    if unit not in (UNIT_AMPLITUDE, UNIT_POWER):
        raise ValueError(f"unit must be {UNIT_AMPLITUDE!r} or {UNIT_POWER!r}, got {unit!r}")
    density = np.asarray(density, dtype=float)
    if density.size == 0:
        raise ValueError(f"{name} is empty")
    if np.any(np.isnan(density)) or np.any(np.isinf(density)):
        raise ValueError(f"{name} contains NaN or infinite values")
    if np.any(density < 0):
        raise ValueError(f"{name} is negative ({density.min():g} {unit})")
    return density**2 if unit == UNIT_AMPLITUDE else density


def _positive_scalar(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value:g}")
    return value
