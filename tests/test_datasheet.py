# ------------------------------------------------------------------------------
# test_datasheet.py    characteristics table from sign-off values
# ------------------------------------------------------------------------------
import pytest

import hashlib
import subprocess

from tools.datasheet import DatasheetError, changed_inputs, commit, limit, line, replace, values, worst_at

LOWER = {"name": "psat", "about": "Psat", "figure": "sweep.psat_dbm", "min": 14, "unit": "dBm"}
UPPER = {"name": "ampm", "about": "AM-PM", "figure": "sweep.ampm_deg", "max": 12, "unit": "deg"}
WINDOW = {"name": "iq_trim", "about": "Iq", "figure": "trim.iq_ma", "min": 14.76, "max": 21.24, "unit": "mA"}


@pytest.mark.parametrize("points", [[("tt", 17.3), ("ss_hot", 14.1)], [("ss_hot", 14.1), ("tt", 17.3)]],
                         ids=["worst_last", "worst_first"])
def test_worst_of_a_lower_limit(points):
    assert worst_at(LOWER, points) == "ss_hot"


@pytest.mark.parametrize("points", [[("tt", 0.39), ("ff_cold", 0.54)], [("ff_cold", 0.54), ("tt", 0.39)]],
                         ids=["worst_last", "worst_first"])
def test_worst_of_an_upper_limit(points):
    assert worst_at(UPPER, points) == "ff_cold"


def test_worst_of_a_window_is_nearest_either_end():
    points = [("tt sample 1", 18.2), ("ss_cold sample 10", 15.6), ("ff_hot sample 3", 20.1)]
    assert worst_at(WINDOW, points) == "ss_cold sample 10"
    assert worst_at(WINDOW, points[::-1]) == "ss_cold sample 10"


def test_line_takes_typical_from_tt_samples():
    points = [("tt temp=25 sample 1", 17.0), ("tt temp=25 sample 2", 18.0), ("tt temp=25 sample 3", 19.0),
              ("ss_cold temp=25 sample 1", 15.6)]
    cells = line(WINDOW, points, {"status": "pass"}, drawn={"pa_core"})
    assert cells[1:6] == ("14.76 to 21.24 mA", "15.6", "18", "19", "ss_cold temp=25 sample 1")
    assert cells[7] == "transistors, extracted core"
    assert line(WINDOW, points, None, drawn={"pa_core", "bias_dac"})[7] == "transistors, 2 blocks extracted"
    assert line(WINDOW, points, None, drawn=set())[7] == "transistors, schematic"


def test_limits_and_sources():
    assert limit(LOWER) == ">= 14 dBm"
    assert limit(UPPER) == "<= 12 deg"
    stretch = {"name": "imd3_11dbm", "about": "IMD3", "figure": "model.imd3_11dbm_dbc", "max": -30,
               "unit": "dBc", "stretch": True}
    cells = line(stretch, [("tt", -29.3), ("ff_cold", -35.5)], None, drawn={"pa_core"})
    assert cells[6] == "missed (stretch)" and cells[7] == "model"
    cells = line(stretch, [("ff_cold", -35.5)], None, drawn={"pa_core"})
    assert cells[6] == "met (stretch)"
    reported = {"name": "iq_drift", "about": "drift", "figure": "trim.iq_drift_pct", "stretch": True}
    assert line(reported, [("tt", 19.4)], None, drawn={"pa_core"})[6] == "reported (stretch)"


def test_missing_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="run `signoff run"):
        values(tmp_path)


def test_garbled_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npsat,tt,high,dBm,layout\n")
    with pytest.raises(DatasheetError, match="unreadable"):
        values(tmp_path)


def test_markers_out_of_order_fail():
    with pytest.raises(DatasheetError):
        replace(["a", ".. END x", ".. BEGIN x"], ".. BEGIN x", ".. END x", [], "sheet")
    with pytest.raises(DatasheetError):
        replace(["a"], ".. BEGIN x", ".. END x", [], "sheet")


def test_spread_of_a_mode_row():
    from tools.datasheet import spread
    points = [("tt", 19.9), ("ss_hot", 17.7), ("ff_cold", 21.3)]
    assert spread(points) == "17.7, 19.9, 21.3"
    assert spread([]) == "not run"


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def test_inputs_that_match_the_checkout(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "cas_div.spice").write_text(".subckt cas_div\n")
    inputs = {"benches/../spice/cas_div.spice": digest(".subckt cas_div\n")}
    assert changed_inputs(inputs, tmp_path) == []


def test_changed_and_missing_inputs_are_named(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "cas_div.spice").write_text(".subckt cas_div\n* edited\n")
    inputs = {"spice/cas_div.spice": digest(".subckt cas_div\n"), "spice/rep_buf.spice": digest("x"),
              "build/gds/pa_core.gds": digest("written at another time")}
    assert changed_inputs(inputs, tmp_path) == ["spice/cas_div.spice", "spice/rep_buf.spice"]


def test_a_run_without_inputs_gets_no_stamp(tmp_path):
    with pytest.raises(DatasheetError, match="no inputs"):
        commit({"verdict": "PASS"}, tmp_path)


def test_a_changed_input_refuses_the_stamp(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "cas_div.spice").write_text("edited\n")
    with pytest.raises(DatasheetError, match="differs from the run in spice/cas_div.spice"):
        commit({"inputs": {"spice/cas_div.spice": digest("as run\n")}}, tmp_path)


def test_the_stamp_is_the_newest_design_commit(tmp_path):
    def git(*arguments):
        return subprocess.run(["git", "-c", "user.name=ci", "-c", "user.email=ci@localhost", *arguments],
                              cwd=tmp_path, check=True, capture_output=True, text=True).stdout.strip()

    git("init", "-q")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "cas_div.spice").write_text("as run\n")
    git("add", ".")
    git("commit", "-q", "-m", "design")
    design = git("rev-parse", "--short", "HEAD")
    (tmp_path / "README.md").write_text("words\n")
    git("add", ".")
    git("commit", "-q", "-m", "documents")
    inputs = {"spice/cas_div.spice": digest("as run\n")}
    assert commit({"inputs": inputs}, tmp_path) == design

    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "sweep.py").write_text("uncommitted\n")
    with pytest.raises(DatasheetError, match="uncommitted"):
        commit({"inputs": inputs}, tmp_path)
