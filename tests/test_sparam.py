# ------------------------------------------------------------------------------
# test_sparam.py    edge-stability factor on two-ports with known answers
# ------------------------------------------------------------------------------
import csv

import numpy as np
import pytest
import skrf

from benches.sparam_post import curves, edge_stability, write_curves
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


# ------------------------------------------------------------------------------
# Curve table
# ------------------------------------------------------------------------------
def network(s, frequencies, name):
    s = np.broadcast_to(np.asarray(s, dtype=complex), (len(frequencies), 2, 2))
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=50, name=name)


def test_curve_table_of_known_two_ports(tmp_path):
    # 6 dB pad with 20 dB return loss as the core: delta = -0.24, so
    # K = (1 - 0.02 + 0.0576) / 0.5 = 2.0752 and mu = 0.99 / (0.124 + 0.25)
    frequencies = [1e9, 2.45e9, 5e9]
    pad = [[0.1, 0.5], [0.5, 0.1]]
    two_ports = {"dd": network(pad, frequencies, "differential core"),
                 "cc": network(pad, frequencies, "common-mode core"),
                 "amp": network([[0.1, 0.01], [8, 0.2]], frequencies, "amplifier")}
    path = tmp_path / "curves.csv"
    write_curves(curves(two_ports), path)

    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    assert list(rows[0]) == ["freq_hz", "sdd21_db", "sdd11_db", "sdd22_db", "s21_db",
                             "k_dd", "mu_dd", "k_cc", "mu_cc", "k_amp", "mu_amp"]
    assert [float(row["freq_hz"]) for row in rows] == frequencies
    assert float(rows[1]["sdd21_db"]) == pytest.approx(-6.0206, abs=1e-4)
    assert float(rows[1]["sdd11_db"]) == pytest.approx(-20.0, abs=1e-4)
    assert float(rows[1]["sdd22_db"]) == pytest.approx(-20.0, abs=1e-4)
    assert float(rows[1]["s21_db"]) == pytest.approx(18.0618, abs=1e-4)
    assert float(rows[1]["k_dd"]) == pytest.approx(2.0752, rel=1e-5)
    assert float(rows[1]["mu_dd"]) == pytest.approx(0.99 / 0.374, rel=1e-5)


def test_curve_table_needs_one_frequency_grid():
    pad = [[0.1, 0.5], [0.5, 0.1]]
    two_ports = {"dd": network(pad, [1e9, 2e9], "differential core"),
                 "amp": network(pad, [1e9, 3e9], "amplifier")}
    with pytest.raises(MeasureError, match="amplifier: frequencies differ"):
        curves(two_ports)
