# ------------------------------------------------------------
# test_model.py  Fit of the behavioural model's parameters
# ------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.cli import main, model_card
from measure.model import (bandpass, branch, fit_admittance, fit_bandpass, fit_zero, norton,
                           output_admittance, taylor_terms)
from measure.phasor import phasors

SWEEP = np.logspace(7, 10, 61)

F1 = 1.0e9
F2 = 1.1e9


# ------------------------------------------------------------
# Band-pass fit
# ------------------------------------------------------------

@pytest.mark.parametrize("gain, low, high", [
    (35e-3, 67e6, 8e9),
    (-12e-3, 20e6, 3e9),
])
def test_bandpass_finds_known_poles(gain, low, high):
    response = gain * bandpass(SWEEP, low, high) * np.exp(-2j * np.pi * SWEEP * 5e-12)

    fitted = fit_bandpass(SWEEP, response, 1e7, 1e10, 1e9)

    assert fitted.gain == pytest.approx(gain, rel=1e-3)
    assert fitted.low_hz == pytest.approx(low, rel=1e-2)
    assert fitted.high_hz == pytest.approx(high, rel=1e-2)
    assert fitted.rms_db < 1e-3


def test_bandpass_without_high_pole_keeps_the_top_of_its_range():
    response = 35e-3 * bandpass(SWEEP, 67e6, 1e15)

    fitted = fit_bandpass(SWEEP, response, 1e8, 5e9, 1e9)

    assert fitted.high_hz > 1e11
    assert fitted.low_hz == pytest.approx(67e6, rel=1e-2)


@pytest.mark.parametrize("values, message", [
    (np.full(SWEEP.size, np.nan), "finite"),
    (np.zeros(SWEEP.size), "non-zero"),
    (np.ones(SWEEP.size - 1), "equal length"),
])
def test_bandpass_refuses_garbled_input(values, message):
    with pytest.raises(ValueError, match=message):
        fit_bandpass(SWEEP, values, 1e7, 1e10, 1e9)


def test_bandpass_needs_the_reference_point():
    response = 35e-3 * bandpass(SWEEP, 67e6, 8e9)

    with pytest.raises(ValueError, match="no sweep point at 1.05e"):
        fit_bandpass(SWEEP, response, 1e7, 1e10, 1.05e9)


def test_bandpass_needs_points_in_the_range():
    with pytest.raises(ValueError, match="fewer than 5"):
        fit_bandpass(SWEEP, bandpass(SWEEP, 67e6, 8e9), 1e9, 1.2e9, 1e9)


# ------------------------------------------------------------
# Input and output admittance
# ------------------------------------------------------------

def test_admittance_fit_finds_conductance_capacitance_and_branch():
    admittance = 8e-3 + 2j * np.pi * SWEEP * 0.6e-12 + branch(SWEEP, 13e-3, 1.8e-9)

    fitted = fit_admittance(SWEEP, admittance, 1e8, 5e9, taus=np.logspace(-10, -8, 201))

    assert fitted.conductance == pytest.approx(8e-3, rel=2e-2)
    assert fitted.capacitance == pytest.approx(0.6e-12, rel=2e-2)
    assert fitted.branch_conductance == pytest.approx(13e-3, rel=2e-2)
    assert fitted.branch_tau == pytest.approx(1.8e-9, rel=3e-2)


def test_norton_current_drives_the_load_back():
    output = (3.4e-3, 0.5e-12)
    source = 18e-3 + 2e-3j
    total = output[0] + 1 / 25 + 2j * np.pi * 1e9 * (output[1] + 250e-15)
    probe = source / total / 25

    assert complex(norton(1e9, probe, output, 25, 250e-15)) == pytest.approx(source)


def test_output_admittance_removes_the_load():
    own = 1e-3 + 2j * np.pi * 1e9 * 0.7e-12
    load = 1 / 25 + 2j * np.pi * 1e9 * 250e-15

    conductance, capacitance = output_admittance(1e9, 1 / (own + load), 25, 250e-15)

    assert conductance == pytest.approx(1e-3)
    assert capacitance == pytest.approx(0.7e-12)


# ------------------------------------------------------------
# Taylor terms
# ------------------------------------------------------------

def two_tone_products(b1, b2, b3, amplitude=10e-3):
    time = np.linspace(0, 40e-9, 40001)
    voltage = amplitude * (np.cos(2 * np.pi * F1 * time + 0.3)
                           + np.cos(2 * np.pi * F2 * time - 0.5))
    current = b1 * voltage + b2 * voltage**2 + b3 * voltage**3
    frequencies = [F1, F2, 2 * F1 - F2, 2 * F2 - F1, F1 + F2]
    inputs = phasors(time, voltage, frequencies[:2], 10e-9, 2, 1e8)
    outputs = phasors(time, current, frequencies[2:], 10e-9, 2, 1e8)
    return inputs, outputs


@pytest.mark.parametrize("b2, b3", [(-0.012, -0.042), (0.02, 0.05)])
def test_taylor_terms_of_a_known_polynomial(b2, b3):
    inputs, outputs = two_tone_products(0.035, b2, b3)

    square, cubic = taylor_terms(inputs, outputs, [1, 1, 1])

    assert square == pytest.approx(b2, rel=1e-3)
    assert cubic == pytest.approx(b3, rel=1e-3)


def test_taylor_terms_divide_by_the_filter():
    inputs, outputs = two_tone_products(0.035, -0.012, -0.042)
    filters = [0.5, 0.5, 2.0]

    square, cubic = taylor_terms(inputs, outputs * np.array(filters), filters)

    assert square == pytest.approx(-0.012, rel=1e-3)
    assert cubic == pytest.approx(-0.042, rel=1e-3)


def test_taylor_terms_take_the_larger_sideband():
    inputs, outputs = two_tone_products(0.035, 0.0, -0.042)

    _, cubic = taylor_terms(inputs, outputs * np.array([1.0, 2.0, 1.0]), [1, 1, 1])

    assert cubic == pytest.approx(-0.084, rel=1e-3)


def test_taylor_terms_refuse_a_silent_tone():
    with pytest.raises(ValueError, match="no amplitude"):
        taylor_terms([0, 1e-3], [1e-9, 1e-9, 1e-9], [1, 1, 1])


# ------------------------------------------------------------
# Model card and command
# ------------------------------------------------------------

def test_model_card_names_every_parameter_and_the_library(tmp_path):
    card = model_card({"gin": 8e-3, "b3_dm": -0.042}, tmp_path / "kosbal.osdi", "tt")

    assert ".subckt kosbal rfin outp outn iref vdd vss" in card
    assert "Nmodel rfin outp outn iref vdd vss kosbal_fit" in card
    assert "+ b3_dm = -4.20000000e-02" in card
    assert f"pre_osdi {tmp_path / 'kosbal.osdi'}" in card


def test_model_without_the_compiled_model_fails(tmp_path, capsys):
    code = main(["model", "--dir", str(tmp_path), "--netlist", "cells.spice",
                 "--header", "header.spice", "--osdi", str(tmp_path / "absent.osdi")])

    assert code == 1
    assert "make model compiles it" in capsys.readouterr().err


# ------------------------------------------------------------
# Third-order zero
# ------------------------------------------------------------

@pytest.mark.parametrize("zero", [1.9e9, 5e9])
def test_zero_from_a_known_rise(zero):
    ratio = abs(1 + 2.6e9j / zero) / abs(1 + 1.2e9j / zero)

    assert fit_zero(1.2e9, 2.6e9, ratio) == pytest.approx(zero, rel=1e-9)


def test_no_rise_gives_no_zero():
    assert fit_zero(1.2e9, 2.6e9, 0.9) == pytest.approx(1e12)


@pytest.mark.parametrize("low, high, ratio, message", [
    (2.6e9, 1.2e9, 1.5, "must rise"),
    (1.2e9, 2.6e9, 3.0, "steeper"),
    (1.2e9, 2.6e9, float("nan"), "positive and finite"),
])
def test_zero_refuses_impossible_input(low, high, ratio, message):
    with pytest.raises(ValueError, match=message):
        fit_zero(low, high, ratio)
