# ------------------------------------------------------------
# test_imbalance.py  Balun imbalance and differential gain
# ------------------------------------------------------------

import math

import pytest

from measure.gain import differential_gain_db, move_db, window_delta_db
from measure.imbalance import imbalance_db, worst_imbalance_db

SIX_DB = 20 * math.log10(2)


# ------------------------------------------------------------
# Imbalance
# ------------------------------------------------------------

@pytest.mark.parametrize("current_p, current_n", [(1.0, 0.5), (0.5, 1.0), (1.0j, -0.5)])
def test_imbalance_of_two_to_one(current_p, current_n):
    assert imbalance_db(current_p, current_n) == pytest.approx(SIX_DB, abs=1e-6)


def test_imbalance_ignores_phase():
    assert imbalance_db(1e-3, -1e-3j) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_imbalance_in_both_orders(order):
    samples = [(1.0, 0.5), (1.0, 0.9)]
    currents_p = [samples[index][0] for index in order]
    currents_n = [samples[index][1] for index in order]

    assert worst_imbalance_db(currents_p, currents_n) == pytest.approx(SIX_DB, abs=1e-6)


@pytest.mark.parametrize("current_p, current_n", [(0.0, 1.0), (1.0, 0.0), (math.nan, 1.0)])
def test_zero_or_nan_phasor(current_p, current_n):
    with pytest.raises(ValueError, match="phasor is (zero|NaN)"):
        imbalance_db(current_p, current_n)


def test_worst_imbalance_refuses_empty_and_unpaired():
    with pytest.raises(ValueError, match="no samples"):
        worst_imbalance_db([], [])
    with pytest.raises(ValueError, match="same number"):
        worst_imbalance_db([1.0, 1.0], [1.0])


# ------------------------------------------------------------
# Differential gain
# ------------------------------------------------------------

def test_antiphase_outputs_add():
    # 10 mA each way from a 1 V EMF: 20 mA against 10 mA reference.
    assert differential_gain_db(10e-3, -10e-3, 1.0) == pytest.approx(SIX_DB, abs=1e-9)


def test_in_phase_outputs_cancel():
    with pytest.raises(ValueError, match="zero"):
        differential_gain_db(10e-3, 10e-3, 1.0)


def test_window_delta_takes_larger_change():
    first = (1.0, -1.0)
    gain_step = (1.1, -1.1)
    imbalance_step = (1.0, -0.8)

    assert window_delta_db(first, gain_step) == pytest.approx(20 * math.log10(1.1))
    assert window_delta_db(gain_step, first) == pytest.approx(20 * math.log10(1.1))
    assert window_delta_db(first, imbalance_step) == pytest.approx(20 * math.log10(1.25))
    assert window_delta_db(imbalance_step, first) == pytest.approx(20 * math.log10(1.25))


# ------------------------------------------------------------
# Path moves
# ------------------------------------------------------------

@pytest.mark.parametrize("scale, expected", [(0.5, -SIX_DB), (2.0, SIX_DB)])
def test_move_against_small_signal(scale, expected):
    # 10 mA/V small signal and a 0.1 V EMF give 1 mA unmoved
    assert move_db(1e-3j * scale, -10e-3, 0.1) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("current, small, emf", [(0.0, 1e-3, 1.0), (1e-3, 0.0, 1.0),
                                                 (1e-3, 1e-3, 0.0), (math.nan, 1e-3, 1.0)])
def test_move_refuses_zero_or_nan(current, small, emf):
    with pytest.raises(ValueError):
        move_db(current, small, emf)
