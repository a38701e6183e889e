# ------------------------------------------------------------------------------
# test_model_bench.py    envelope response of the bias nodes
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benches.model import ENVELOPES, SPACING, T_RF, envelope_response
from wigeon.measure import MeasureError


def lagged(tau, gain, ripple=2e-3):
    """A node that follows the drive's power envelope through a first-order lag."""
    time = T_RF + np.sort(np.random.default_rng(3).uniform(0, (ENVELOPES + 0.5) / SPACING, 20000))
    omega = 2 * math.pi * SPACING
    lag = math.atan(omega * tau)
    value = 0.66 + gain * ripple * math.cos(lag) * np.cos(omega * (time - T_RF) - lag)
    return time, value


@pytest.mark.parametrize("gain", [-1, 1], ids=["falling", "rising"])
@pytest.mark.parametrize("tau", [0.5e-9, 2e-9])
def test_corner_of_a_first_order_lag(gain, tau):
    ripple_mv, corner_mhz = envelope_response(*lagged(tau, gain))
    assert corner_mhz == pytest.approx(1 / (2 * math.pi * tau) / 1e6, rel=0.01)
    assert ripple_mv == pytest.approx(2 * math.cos(math.atan(2 * math.pi * SPACING * tau)), rel=0.01)


def test_a_node_that_leads_has_no_corner():
    time, _ = lagged(1e-9, 1)
    _, corner_mhz = envelope_response(time, 1e-3 * np.cos(2 * math.pi * SPACING * (time - T_RF) + 0.3))
    assert math.isinf(corner_mhz)


def test_short_record_fails():
    time, value = lagged(1e-9, -1)
    keep = time < T_RF + 1.5 / SPACING
    with pytest.raises(MeasureError):
        envelope_response(time[keep], value[keep])
