# ------------------------------------------------------------------------------
# test_body_tied.py    body-tied study copy and the IMD3 dip
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from tools.body_compare import dip
from tools.body_tied import ROOT, TieError, tie_bodies
from wigeon.netlist import subcircuits

PRODUCT = ROOT / "spice/pa_core.spice"


def library(tmp_path, text):
    path = tmp_path / "pa_core.spice"
    path.write_text(text)
    return subcircuits([path])["pa_core"]


# ------------------------------------------------------------------------------
# Copy of the power cell
# ------------------------------------------------------------------------------
def test_every_common_source_body_is_on_vss(tmp_path):
    ports, cards = library(tmp_path, tie_bodies(PRODUCT.read_text()))
    bodies = {words[0]: words[4] for words in cards if words[5] == "sky130_fd_pr__nfet_01v8"}
    assert set(bodies) == {"xm1p", "xm1n", "xd1p", "xd1n", "xm3p", "xm3n", "xd3p", "xd3n", "xm1r", "xd1r"}
    assert set(bodies.values()) == {"VSS"}
    assert ports == library(tmp_path, PRODUCT.read_text())[0]


def test_wells_reach_vss_through_their_resistors_alone(tmp_path):
    _, cards = library(tmp_path, tie_bodies(PRODUCT.read_text()))
    resistors = [words[1:3] for words in cards if words[4] == "sky130_fd_pr__res_high_po"]
    for well in ("BP", "BN", "BP2", "BN2", "BR"):
        assert any(well in nets for nets in resistors)
    drains = {"dp", "dn", "dp2", "dn2", "dr"}
    assert not any(drains & set(nets) for nets in resistors)
    assert sum("VSS" in nets for nets in resistors) == 5


def test_other_devices_are_untouched():
    product, copy = PRODUCT.read_text().split("\n"), tie_bodies(PRODUCT.read_text()).split("\n")
    changed = [line.split()[0] for line, other in zip(product, copy) if line != other]
    assert sorted(changed) == sorted(["xm1p", "xm1n", "xd1p", "xd1n", "xrbp", "xrbn", "xm3p", "xm3n", "xd3p", "xd3n",
                                     "xrb3p", "xrb3n", "xm1r", "xd1r", "xrb50"])


def test_branching_body_path_fails():
    text = PRODUCT.read_text().replace("xrbn    BN dn VSS", "xrbn    BP dn VSS")
    with pytest.raises(TieError):
        tie_bodies(text)


def test_missing_device_fails():
    text = "\n".join(line for line in PRODUCT.read_text().split("\n") if not line.startswith("xd1r"))
    with pytest.raises(TieError):
        tie_bodies(text)


# ------------------------------------------------------------------------------
# IMD3 dip
# ------------------------------------------------------------------------------
def imd3(values):
    output = np.arange(len(values)) * 0.5
    return {"total_output_dbm": output, "imd3_dbc": np.asarray(values, dtype=float)}


def test_dip_found_at_its_output():
    values = [-50, -45, -40, -36, -41, -38, -30, -25]
    assert dip(imd3(values)) == (2.0, -41.0)


def test_deeper_of_two_dips_is_taken():
    values = [-40, -44, -38, -35, -47, -33, -30]
    assert dip(imd3(values)) == (2.0, -47.0)
    assert dip(imd3(values[::-1])) == (1.0, -47.0)


def test_rising_curve_and_shallow_ripple_have_no_dip():
    assert dip(imd3([-50, -46, -42, -38, -34, -30])) is None
    assert dip(imd3([-50, -46, -42, -42.5, -38, -34])) is None
