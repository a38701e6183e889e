# ------------------------------------------------------------------------------
# test_mismatch.py    long mismatch run statistics
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from tools.mismatch import MismatchError, read_values, statistics_of

CASES = Path(__file__).parent / "cases"


def test_rows_are_read_apart():
    values = read_values(CASES / "mismatch_values.csv")
    assert values["iq_trim"] == [17.0, 19.5, 18.5]
    assert values["iq_pretrim"] == [16.0, 18.0]


def test_known_statistics():
    mean, sigma, worst = statistics_of([17.0, 19.5, 18.5])
    assert mean == pytest.approx(55.0 / 3)
    assert sigma == pytest.approx(1.258305739, rel=1e-6)
    assert worst == 19.5


@pytest.mark.parametrize("found", [[16.5, 18.0, 19.2], [19.2, 18.0, 16.5]])
def test_worst_is_farthest_from_target_in_either_order(found):
    assert statistics_of(found)[2] == 16.5


def test_garbled_value_fails():
    with pytest.raises(MismatchError):
        read_values(CASES / "mismatch_garbled.csv")


def test_missing_file_fails():
    with pytest.raises(MismatchError):
        read_values(CASES / "no_such_values.csv")


def test_too_few_samples_fail():
    with pytest.raises(MismatchError):
        statistics_of([18.0])
