# ------------------------------------------------------------
# test_noise.py  Noise figure from noise densities
# ------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.noise import (
    cancellation_db,
    noise_figure_db,
    noise_figure_from_output_db,
    referred_density,
    share,
)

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


# ------------------------------------------------------------
# Contributions and cancellation
# ------------------------------------------------------------

def test_contributions_referred_through_the_gain():
    # gain 0.5 from onoise 1 nV and inoise 2 nV per root hertz
    referred = referred_density([3e-10, 4e-10], 1e-9, 2e-9, "V/sqrt(Hz)")
    assert referred == pytest.approx(25e-20 / 0.25, rel=1e-9)


def test_share_of_the_output_noise():
    assert share([3e-10, 4e-10], 1e-9, "V/sqrt(Hz)") == pytest.approx(0.25, rel=1e-9)


@pytest.mark.parametrize("single, differential, expected", [(4.0, 1.0, 6.0206),
                                                            (1.0, 4.0, -6.0206)])
def test_cancellation_sign(single, differential, expected):
    assert cancellation_db(single, differential) == pytest.approx(expected, abs=1e-4)


def test_zero_output_noise_is_refused():
    with pytest.raises(ValueError, match="gain is undefined"):
        referred_density([1e-10], 0.0, 1e-9, "V/sqrt(Hz)")
    with pytest.raises(ValueError, match="no share"):
        share([1e-10], 0.0, "V/sqrt(Hz)")


@pytest.mark.parametrize("single, differential", [(0.0, 1.0), (1.0, 0.0), (math.nan, 1.0)])
def test_cancellation_needs_positive_densities(single, differential):
    with pytest.raises(ValueError, match="must be positive"):
        cancellation_db(single, differential)


def test_no_contributions():
    with pytest.raises(ValueError, match="no noise contributions"):
        referred_density([], 1e-9, 1e-9, "V/sqrt(Hz)")
