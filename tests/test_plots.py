# ------------------------------------------------------------------------------
# test_plots.py    joining of sparse level tables in the plots
# ------------------------------------------------------------------------------
import numpy as np

from tools.plots import segments


def test_levels_join_only_across_small_gaps():
    drive = np.array([-20.9, -19.0, -7.4, -5.5, -1.5, 0.0, 1.5, 3.0])
    runs = [list(x) for x, _ in segments(drive, drive * 2)]
    assert runs == [[-20.9, -19.0], [-7.4, -5.5], [-1.5, 0.0, 1.5, 3.0]]


def test_gap_of_exactly_three_db_is_joined():
    drive = np.array([0.0, 3.0, 6.5])
    assert [list(x) for x, _ in segments(drive, drive)] == [[0.0, 3.0], [6.5]]
