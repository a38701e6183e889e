# ------------------------------------------------------------------------------
# test_model.py    AM-AM and AM-PM model against known answers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from wigeon.model import AmPm, ModelError, dbm, watts

# cubic amplifier y = g x (1 - k |x|^2), amplitudes in sqrt(W)
GAIN = 10.0
CUBIC = 20.0


# eight levels, as sparse as the model bench places them
SPARSE_DRIVES = [-24.0, -14.0, -10.0, -7.0, -4.5, -2.5, -0.5, 1.5]


def cubic_sweep(phase_slope_deg=0.0, pin=np.linspace(-30, 4, 120)):
    pin = np.asarray(pin, dtype=float)
    radius = np.sqrt(watts(pin))
    out = GAIN * radius * (1 - CUBIC * radius ** 2)
    return AmPm(pin, dbm(out ** 2), phase_slope_deg * radius ** 2)


def cubic_imd3(tone_input_dbm):
    # two tones of amplitude a: tone g(a - 3 k a^3), product g k a^3
    a = math.sqrt(watts(tone_input_dbm))
    return 20 * math.log10(CUBIC * a ** 3 / (a - 3 * CUBIC * a ** 3))


def test_small_signal_gain():
    tone_out, _ = cubic_sweep().two_tone(-30)
    assert tone_out == pytest.approx(-30 + 20, abs=0.01)


@pytest.mark.parametrize("tone_input_dbm", [-20.0, -15.0, -12.0])
def test_cubic_imd3(tone_input_dbm):
    _, imd3 = cubic_sweep().two_tone(tone_input_dbm)
    assert imd3 == pytest.approx(cubic_imd3(tone_input_dbm), abs=0.2)


@pytest.mark.parametrize("tone_input_dbm", [-24.0, -18.0, -12.0])
def test_cubic_imd3_from_sparse_levels(tone_input_dbm):
    _, imd3 = cubic_sweep(pin=SPARSE_DRIVES).two_tone(tone_input_dbm)
    assert imd3 == pytest.approx(cubic_imd3(tone_input_dbm), abs=0.05)


def test_third_order_coefficient_recovered():
    model = cubic_sweep(pin=SPARSE_DRIVES)
    assert model.coefficients[0].real == pytest.approx(GAIN, rel=1e-6)
    assert model.coefficients[1].real == pytest.approx(-GAIN * CUBIC, rel=1e-6)
    assert np.max(np.abs(model.coefficients.imag)) < 1e-6


def test_half_the_cubic_term_is_seen():
    # a factor of two in the third-order coefficient moves IMD3 by 6 dB
    model = cubic_sweep(pin=SPARSE_DRIVES)
    radius = np.sqrt(watts(SPARSE_DRIVES))
    halved = AmPm(SPARSE_DRIVES, dbm((GAIN * radius * (1 - CUBIC / 2 * radius ** 2)) ** 2), np.zeros(8))
    assert model.two_tone(-20)[1] - halved.two_tone(-20)[1] == pytest.approx(6.02, abs=0.1)


def test_fit_residuals_of_an_exact_sweep():
    power_error, phase_error = cubic_sweep(pin=SPARSE_DRIVES).residuals()
    assert np.max(np.abs(power_error)) < 1e-6
    assert np.max(np.abs(phase_error)) < 1e-3


def test_imd3_rises_three_for_one():
    model = cubic_sweep()
    assert model.two_tone(-20)[1] - model.two_tone(-25)[1] == pytest.approx(10, abs=0.3)


def test_am_pm_adds_distortion():
    assert cubic_sweep(2.0e5).two_tone(-14)[1] > cubic_sweep().two_tone(-14)[1] + 1


def test_total_output_found():
    model = cubic_sweep()
    tone_input, _ = model.at_total_output(0.0)
    assert model.two_tone(tone_input)[0] == pytest.approx(-3.0103, abs=0.01)


def test_output_beyond_sweep_fails():
    with pytest.raises(ModelError):
        cubic_sweep().at_total_output(40.0)


def test_short_or_unsorted_sweep_fails():
    with pytest.raises(ModelError):
        AmPm([0, 1, 2, 3, 4], [10, 11, 12, 13, 14], [0, 0, 0, 0, 0])
    with pytest.raises(ModelError):
        AmPm([0, 1, 2, 3, 4, 5], [10, 11, 12, 13, 14], [0, 0, 0, 0, 0, 0])
    with pytest.raises(ModelError):
        AmPm([0, 2, 1, 3], [10, 12, 11, 13], [0, 0, 0, 0])
