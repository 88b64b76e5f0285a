# ------------------------------------------------------------
# phasor.py  Whole-period phasors of transient waveforms
# ------------------------------------------------------------

import math

import numpy as np

POINTS_PER_PERIOD = 64
BIN_TOLERANCE     = 1e-6
EDGE_TOLERANCE    = 1e-3


def phasor(time, values, frequency, start, periods=1, base_frequency=None):
    """Phasor of one tone, A*cos(2*pi*f*t + phi) giving A*exp(j*phi).

    The window starts at `start` and spans `periods` whole periods of
    `base_frequency` (the tone itself when not given).
    """
    base = frequency if base_frequency is None else base_frequency
    return complex(phasors(time, values, [frequency], start, periods, base)[0])


def phasors(time, values, frequencies, start, periods, base_frequency):
    """Phasors of several tones over one window of whole base periods."""
    time, values = _checked_waveform(time, values)
    frequencies = _checked_frequencies(frequencies)
    base = _positive(base_frequency, "base frequency")
    count = _whole_periods(periods)
    duration = count / base
    start = float(start)
    if not math.isfinite(start):
        raise ValueError(f"window start must be finite, got {start:g}")

    # tones on the window bins
    cycles = frequencies * duration
    offset = np.abs(cycles - np.round(cycles))
    for frequency, miss, whole in zip(frequencies, offset, np.round(cycles)):
        if whole < 1 or miss > BIN_TOLERANCE * max(1.0, whole):
            raise ValueError(
                f"frequency {frequency:g} Hz is not a whole multiple of "
                f"{1.0 / duration:g} Hz ({count} period(s) of {base:g} Hz)"
            )

    # uniform grid
    stop = start + duration
    inside = np.count_nonzero((time >= start) & (time < stop))
    needed = math.ceil(POINTS_PER_PERIOD * float(frequencies.max()) * duration)
    samples = max(needed, inside)
    step = duration / samples
    if start < time[0] - EDGE_TOLERANCE * step or stop > time[-1] + EDGE_TOLERANCE * step:
        raise ValueError(
            f"window {start:g} s to {stop:g} s lies outside the data "
            f"({time[0]:g} s to {time[-1]:g} s)"
        )
    grid = start + step * np.arange(samples)
    resampled = _hermite(grid, time, values)

    # single-bin DFT
    result = np.empty(frequencies.size, dtype=complex)
    for index, frequency in enumerate(frequencies):
        kernel = np.exp(-2j * np.pi * frequency * grid)
        result[index] = kernel @ resampled * (2.0 / samples)
    return result


def level_db(value):
    """Level 20*log10(|phasor|), refusing a zero or non-finite phasor."""
    magnitude = abs(complex(value))
    if not math.isfinite(magnitude) or magnitude == 0:
        raise ValueError(f"phasor {value} has no finite level in dB")
    return 20.0 * math.log10(magnitude)


# ------------------------------------------------------------
# Resampling
# ------------------------------------------------------------

def _hermite(grid, time, values):
    """Cubic Hermite interpolation, slopes weighted for uneven steps.

    Linear interpolation reads a 2.1 GHz tone from 15 ps steps 0.03 dB low.
    """
    grid = np.clip(grid, time[0], time[-1])
    steps = np.diff(time)
    chords = np.diff(values) / steps
    slopes = np.empty_like(values)
    slopes[0], slopes[-1] = chords[0], chords[-1]
    slopes[1:-1] = (
        (chords[:-1] * steps[1:] + chords[1:] * steps[:-1]) / (steps[:-1] + steps[1:])
    )

    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, time.size - 2)
    span = steps[index]
    x = (grid - time[index]) / span
    return (
        (2 * x**3 - 3 * x**2 + 1) * values[index]
        + (x**3 - 2 * x**2 + x) * span * slopes[index]
        + (3 * x**2 - 2 * x**3) * values[index + 1]
        + (x**3 - x**2) * span * slopes[index + 1]
    )


# ------------------------------------------------------------
# Argument checks
# ------------------------------------------------------------

def _checked_waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise ValueError(
            f"time and values must be 1-D of equal length, got shapes "
            f"{time.shape} and {values.shape}"
        )
    if time.size < 2:
        raise ValueError(f"waveform needs at least 2 points, got {time.size}")
    if not np.all(np.isfinite(time)):
        raise ValueError("time contains NaN or infinite values")
    if not np.all(np.isfinite(values)):
        raise ValueError("waveform contains NaN or infinite values")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise ValueError(
            f"time is not strictly increasing at point {index} "
            f"({time[index - 1]:g} s then {time[index]:g} s)"
        )
    return time, values


def _checked_frequencies(frequencies):
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise ValueError("at least one frequency is needed")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError(f"frequencies must be positive and finite, got {frequencies}")
    return frequencies


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value:g}")
    return value


def _whole_periods(periods):
    periods = float(periods)
    if not math.isfinite(periods) or periods < 1:
        raise ValueError(
            f"window must span at least one base period, got {periods:g} period(s)"
        )
    if periods != round(periods):
        raise ValueError(f"window must span whole base periods, got {periods:g}")
    return int(round(periods))
