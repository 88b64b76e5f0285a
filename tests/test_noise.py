# ------------------------------------------------------------
# test_noise.py  Noise figure from noise densities
# ------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.noise import noise_figure_db, noise_figure_from_output_db

SOURCE_DENSITY = 4 * 1.380649e-23 * 290.0 * 50.0


def test_added_noise_equal_to_source_is_3_db():
    assert noise_figure_db(SOURCE_DENSITY, "V^2/Hz") == pytest.approx(3.0103, abs=1e-4)


def test_amplitude_density_is_squared():
    density = math.sqrt(9 * SOURCE_DENSITY)
    assert noise_figure_db(density, "V/sqrt(Hz)") == pytest.approx(10.0, abs=1e-9)


def test_source_resistance_scales_reference():
    assert noise_figure_db(SOURCE_DENSITY, "V^2/Hz", source_resistance=100.0) == (
        pytest.approx(10 * math.log10(1.5), abs=1e-9)
    )


def test_noiseless_amplifier_is_0_db():
    assert noise_figure_db(0.0, "V^2/Hz") == 0.0


def test_array_in_array_out():
    figures = noise_figure_db(np.array([SOURCE_DENSITY, 9 * SOURCE_DENSITY]), "V^2/Hz")
    assert figures == pytest.approx([3.0103, 10.0], abs=1e-4)


def test_output_density_divided_by_power_gain():
    gain = 0.25
    figure = noise_figure_from_output_db(9 * SOURCE_DENSITY * gain, gain, "V^2/Hz")
    assert figure == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("density", [-1e-18, math.nan, [1e-18, math.nan]])
def test_negative_or_nan_density(density):
    with pytest.raises(ValueError, match="negative|NaN"):
        noise_figure_db(density, "V^2/Hz")


def test_unit_must_be_given_correctly():
    with pytest.raises(ValueError, match="unit must be"):
        noise_figure_db(SOURCE_DENSITY, "V/Hz")


@pytest.mark.parametrize("gain", [0.0, -1.0, math.nan])
def test_bad_power_gain(gain):
    with pytest.raises(ValueError, match="power gain"):
        noise_figure_from_output_db(SOURCE_DENSITY, gain, "V^2/Hz")
