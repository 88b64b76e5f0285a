# ------------------------------------------------------------
# test_intercept.py  Intercept extrapolation from level sweeps
# ------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.intercept import iip2, iip3, worst_intercept
from synthetic import dbm_from_emf, emf_amplitude

LINEAR = 0.02
CUBIC  = -0.0667
SQUARE = 0.00316
LEVELS = [-45.0, -40.0, -35.0]


def db(value):
    return 20 * np.log10(np.abs(value))


def cubic_levels(levels, linear=LINEAR, cubic=CUBIC):
    amplitude = emf_amplitude(np.array(levels))
    fundamental = linear * amplitude + 9 / 4 * cubic * amplitude**3
    third = 3 / 4 * cubic * amplitude**3
    return db(fundamental), db(third)


# ------------------------------------------------------------
# Known answers
# ------------------------------------------------------------

def test_iip3_of_cubic_matches_closed_form():
    fundamental, third = cubic_levels(LEVELS)
    expected = dbm_from_emf(math.sqrt(4 / 3 * LINEAR / abs(CUBIC)))

    result = iip3(LEVELS, fundamental, third)

    assert result.intercept_dbm == pytest.approx(expected, abs=0.01)
    assert result.product_slope == pytest.approx(3.0, abs=1e-9)
    assert result.fundamental_slope == pytest.approx(1.0, abs=0.01)
    assert len(result.per_level_dbm) == 3


def test_iip2_of_square_law_matches_closed_form():
    amplitude = emf_amplitude(np.array(LEVELS))
    fundamental = db(LINEAR * amplitude)
    second = db(SQUARE * amplitude**2)

    result = iip2(LEVELS, fundamental, second)

    assert result.intercept_dbm == pytest.approx(dbm_from_emf(LINEAR / SQUARE), abs=1e-9)
    assert result.product_slope == pytest.approx(2.0, abs=1e-9)


def test_reference_of_output_levels_cancels():
    fundamental, third = cubic_levels(LEVELS)
    shifted = iip3(LEVELS, fundamental + 37.0, third + 37.0)
    assert shifted.intercept_dbm == pytest.approx(iip3(LEVELS, fundamental, third).intercept_dbm)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_sideband_in_both_orders(order):
    fundamental, third = cubic_levels(LEVELS)
    sidebands = [iip3(LEVELS, fundamental, third), iip3(LEVELS, fundamental, third + 6.0)]

    worst = worst_intercept([sidebands[index] for index in order])

    assert worst.intercept_dbm == pytest.approx(sidebands[0].intercept_dbm - 3.0)


# ------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------

def test_too_few_levels():
    with pytest.raises(ValueError, match="at least 2 input levels"):
        iip3([-40.0], [-60.0], [-140.0])


def test_equal_levels():
    with pytest.raises(ValueError, match="must differ"):
        iip3([-40.0, -40.0], [-60.0, -60.0], [-140.0, -140.0])


def test_mismatched_counts():
    with pytest.raises(ValueError, match="per input level"):
        iip3([-40.0, -35.0], [-60.0, -55.0], [-140.0])


def test_im3_slope_out_of_range():
    with pytest.raises(ValueError, match="IM3 slope 2.000"):
        iip3([-40.0, -35.0], [-60.0, -55.0], [-140.0, -130.0])


def test_fundamental_slope_out_of_range():
    with pytest.raises(ValueError, match="fundamental slope 0.600"):
        iip3([-40.0, -35.0], [-60.0, -57.0], [-140.0, -125.0])


def test_im2_slope_out_of_range():
    with pytest.raises(ValueError, match="IM2 slope 3.000"):
        iip2([-40.0, -35.0], [-60.0, -55.0], [-140.0, -125.0])


def test_nan_level():
    with pytest.raises(ValueError, match="NaN"):
        iip3([-40.0, -35.0], [-60.0, math.nan], [-140.0, -125.0])


@pytest.mark.parametrize("im3_step, refused", [(14.25, True), (14.75, False), (15.25, False),
                                               (15.75, True)])
def test_im3_slope_within_a_tenth_of_three(im3_step, refused):
    levels, fundamental = [-40.0, -35.0], [-60.0, -55.0]
    third = [-140.0, -140.0 + im3_step]
    if refused:
        with pytest.raises(ValueError, match="IM3 slope"):
            iip3(levels, fundamental, third)
    else:
        assert iip3(levels, fundamental, third).product_slope == pytest.approx(im3_step / 5)


@pytest.mark.parametrize("im2_step, refused", [(9.25, True), (9.75, False), (10.75, True)])
def test_im2_slope_within_a_tenth_of_two(im2_step, refused):
    levels, fundamental = [-40.0, -35.0], [-60.0, -55.0]
    second = [-120.0, -120.0 + im2_step]
    if refused:
        with pytest.raises(ValueError, match="IM2 slope"):
            iip2(levels, fundamental, second)
    else:
        assert iip2(levels, fundamental, second).product_slope == pytest.approx(im2_step / 5)


@pytest.mark.parametrize("fundamental_step", [4.4, 5.6])
def test_fundamental_slope_within_a_tenth_of_one(fundamental_step):
    with pytest.raises(ValueError, match="fundamental slope"):
        iip3([-40.0, -35.0], [-60.0, -60.0 + fundamental_step], [-140.0, -125.0])
