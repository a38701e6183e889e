# ------------------------------------------------------------------------------
# test_merge_fingers.py    merging of parallel extracted fingers
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from tools.merge_fingers import MergeError, merge

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    found = {}
    for line in text.split("\n"):
        if line.startswith("X") and " m=" in line:
            words = line.split()
            values = dict(word.split("=") for word in words[1:] if "=" in word)
            found[tuple(words[1:5])] = {key: float(value) for key, value in values.items()}
    return found


def test_parallel_fingers_become_one_device():
    text, before, after = merge((CASES / "extracted_fingers.spice").read_text())
    assert (before, after) == (4, 2)
    merged = devices(text)[("A", "B", "VSS", "VSS")]
    assert merged["m"] == 3 and merged["mult"] == 3
    assert merged["w"] == pytest.approx(3.0)

    # the flipped finger's junctions are booked on the right side
    assert merged["ad"] == pytest.approx(0.4)
    assert merged["as"] == pytest.approx(0.5)
    assert merged["ps"] == pytest.approx(3.4)


def test_other_nets_and_passives_are_kept():
    text, _, _ = merge((CASES / "extracted_fingers.spice").read_text())
    assert devices(text)[("C", "B", "VSS", "VSS")]["m"] == 1
    assert re.search(r"^X4 A C VSS sky130_fd_pr__res_high_po_0p35", text, re.M)
    assert re.search(r"^C0 A VSS 1.5e-15", text, re.M)


def test_unreadable_card_fails():
    text = (CASES / "extracted_fingers.spice").read_text().replace("C0 A VSS", "K0 A VSS")
    with pytest.raises(MergeError, match="cannot read"):
        merge(text)


def test_missing_junction_fails():
    text = (CASES / "extracted_fingers.spice").read_text().replace("ad=0.4 pd=3.2 as=0.5 ps=3.4 w=3 l=0.18\nX4",
                                                                  "pd=3.2 as=0.5 ps=3.4 w=3 l=0.18\nX4")
    with pytest.raises(MergeError, match="has no ad"):
        merge(text)


def test_unterminated_subcircuit_fails():
    text = (CASES / "extracted_fingers.spice").read_text().replace(".ends cell", "")
    with pytest.raises(MergeError, match="no .ends"):
        merge(text)
