# ------------------------------------------------------------------------------
# test_trim_bench.py    centring and rail-extreme figures of the trim bench
# ------------------------------------------------------------------------------
import pytest

from benches.trim import centre, worst


def test_a_centred_chain_reads_zero():
    # code 18: 94 units, the flip one unit below ICOPY's share of 90 uA
    found = centre(90.0 * 93 / 94, 18.0, 18)
    assert found["iq_centre_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["iq_rounding_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["iq_half_step_pct"] == pytest.approx(100.0 / 94)


def test_a_flip_above_the_share_reads_low():
    # ICOPY too weak: the comparator flips 5 % late, so 90 uA gives 5 % less
    found = centre(1.05 * 90.0 * 93 / 94, 18.0, 18)
    assert found["iq_centre_ma"] == pytest.approx(18.0 / 1.05)
    assert found["iq_centre_pct"] == pytest.approx(100.0 * (1 / 1.05 - 1))
    assert found["iq_rounding_pct"] == pytest.approx(5.0)


def test_the_half_step_is_taken_out():
    # read without the half step, the same flip would move the figure by 1/94
    found = centre(90.0, 18.0, 18)
    assert found["iq_centre_pct"] == pytest.approx(100.0 * (93 / 94 - 1))


@pytest.mark.parametrize("changes", [(-1.02, 0.4, 1.14, -0.2), (1.14, -0.2, 0.4, -1.02)], ids=["late", "early"])
def test_worst_rail_extreme_keeps_its_sign(changes):
    assert worst(changes) == 1.14
    assert worst(-value for value in changes) == -1.14


def test_a_figure_that_a_deck_left_out_fails():
    from wigeon.simulate import SimulationError, require

    found = {"flip_ua": 88.0, "iq_ma": 18.0}
    assert require(found, ("flip_ua", "iq_ma"), "flip: the deck") is found
    with pytest.raises(SimulationError, match="^line: the deck printed no line_low_high_pct$"):
        require({"line_low_low_pct": 0.4}, ("line_low_low_pct", "line_low_high_pct"), "line: the deck")
