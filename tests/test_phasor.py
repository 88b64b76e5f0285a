# ------------------------------------------------------------
# test_phasor.py  Phasor extraction on non-uniform time grids
# ------------------------------------------------------------

import cmath
import math

import numpy as np
import pytest

from measure.phasor import level_db, phasor, phasors
from synthetic import jittered_time

FREQUENCY = 1.0e9


def cosine(time, amplitude, frequency, phase):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


# ------------------------------------------------------------
# Known answers
# ------------------------------------------------------------

@pytest.mark.parametrize("phase", [1.1, -1.1, 2.9])
def test_cosine_amplitude_and_phase(phase):
    time = jittered_time(12e-9, 2e-12)
    values = cosine(time, 0.7, FREQUENCY, phase)

    result = phasor(time, values, FREQUENCY, start=3.3e-9, periods=5)

    assert abs(result) == pytest.approx(0.7, rel=1e-4)
    assert cmath.phase(result) == pytest.approx(phase, abs=1e-4)


def test_sine_lags_cosine_by_quarter_period():
    time = jittered_time(5e-9, 2e-12)
    values = 2.0 * np.sin(2 * np.pi * FREQUENCY * time)

    result = phasor(time, values, FREQUENCY, start=1e-9, periods=3)

    assert result.real == pytest.approx(0.0, abs=1e-4)
    assert result.imag == pytest.approx(-2.0, rel=1e-4)


def test_second_tone_on_base_grid_does_not_leak():
    time = jittered_time(25e-9, 2e-12)
    values = cosine(time, 1.0, 1.0e9, 0.3) + cosine(time, 5.0, 1.7e9, -0.8) + 0.2

    wanted, blocker = phasors(time, values, [1.0e9, 1.7e9], start=4e-9, periods=2,
                              base_frequency=100e6)

    assert wanted == pytest.approx(cmath.rect(1.0, 0.3), abs=2e-4)
    assert blocker == pytest.approx(cmath.rect(5.0, -0.8), abs=1e-3)


def test_coarse_steps_keep_the_amplitude():
    # 15 ps steps around a 2.1 GHz tone, where linear resampling reads 0.35 % low
    time = jittered_time(30e-9, 15e-12)
    values = cosine(time, 0.5, 2.1e9, 0.7)

    result = phasor(time, values, 2.1e9, start=5e-9, periods=20, base_frequency=1e9)

    assert abs(result) == pytest.approx(0.5, rel=1e-4)
    assert cmath.phase(result) == pytest.approx(0.7, abs=1e-4)


def test_level_db_refuses_zero():
    assert level_db(0.1j) == pytest.approx(-20.0)
    with pytest.raises(ValueError, match="no finite level"):
        level_db(0.0)


# ------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------

def waveform():
    time = jittered_time(10e-9, 5e-12)
    return time, cosine(time, 1.0, FREQUENCY, 0.0)


@pytest.mark.parametrize("periods", [0, 0.5])
def test_window_shorter_than_one_period(periods):
    time, values = waveform()
    with pytest.raises(ValueError, match="at least one base period"):
        phasor(time, values, FREQUENCY, start=1e-9, periods=periods)


def test_fractional_periods():
    time, values = waveform()
    with pytest.raises(ValueError, match="whole base periods"):
        phasor(time, values, FREQUENCY, start=1e-9, periods=2.5)


@pytest.mark.parametrize("start", [-1e-9, 8e-9, 20e-9])
def test_window_outside_data(start):
    time, values = waveform()
    with pytest.raises(ValueError, match="outside the data"):
        phasor(time, values, FREQUENCY, start=start, periods=3)


def test_window_ending_on_last_point_is_accepted():
    time, values = waveform()
    assert abs(phasor(time, values, FREQUENCY, start=7e-9, periods=3)) == pytest.approx(
        1.0, rel=1e-3
    )


def test_tone_off_the_window_bins():
    time, values = waveform()
    with pytest.raises(ValueError, match="not a whole multiple"):
        phasors(time, values, [1.05e9], start=1e-9, periods=1, base_frequency=100e6)


def test_nan_in_data():
    time, values = waveform()
    values[100] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        phasor(time, values, FREQUENCY, start=1e-9, periods=3)


def test_non_increasing_time():
    time, values = waveform()
    time[50] = time[49]
    with pytest.raises(ValueError, match="not strictly increasing at point 50"):
        phasor(time, values, FREQUENCY, start=1e-9, periods=3)


def test_too_few_points():
    with pytest.raises(ValueError, match="at least 2 points"):
        phasor([0.0], [1.0], FREQUENCY, start=0.0, periods=1)


def test_mismatched_lengths():
    time, values = waveform()
    with pytest.raises(ValueError, match="equal length"):
        phasor(time, values[:-1], FREQUENCY, start=1e-9, periods=3)
