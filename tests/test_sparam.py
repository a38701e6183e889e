# ------------------------------------------------------------------------------
# test_sparam.py    edge-stability factor on two-ports with known answers
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches.sparam_post import edge_stability
from wigeon.measure import MeasureError


def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def test_matched_attenuator():
    # 6 dB pad: mu = 1 / |S21|^2
    assert edge_stability(two_port(0, 0.5, 0.5, 0))[0] == pytest.approx(4.0)


def test_unilateral_amplifier_takes_the_input_side():
    # S12 = 0: mu = (1 - |S11|^2) / |S22 - S11 S22 conj(S11)|, which is 3.33 here
    # and 2.0 with the ports swapped.
    assert edge_stability(two_port(0.5, 0, 4, 0.3))[0] == pytest.approx(0.75 / 0.225)
    assert edge_stability(two_port(0.3, 0, 4, 0.5))[0] == pytest.approx(0.91 / 0.455)


def test_potentially_unstable_falls_below_one():
    # |S11| above 1 is unstable with a matched source
    assert edge_stability(two_port(1.2, 0.1, 3, 0.2))[0] < 1


def test_phase_of_the_feedback_matters():
    # the same magnitudes with S12 S21 of either sign: delta is -0.15 or 0.65
    positive = edge_stability(two_port(0.5, 0.2, 2, 0.5))[0]
    negative = edge_stability(two_port(0.5, -0.2, 2, 0.5))[0]
    assert positive == pytest.approx(0.75 / (0.5 + 0.15 * 0.5 + 0.4))
    assert negative == pytest.approx(0.75 / (0.5 - 0.65 * 0.5 + 0.4))
    assert positive < 1 < negative


def test_wrong_shape_fails():
    with pytest.raises(MeasureError):
        edge_stability(np.zeros((3, 2)))
