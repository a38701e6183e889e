# ------------------------------------------------------------------------------
# test_tester.py    fuse map, test record and verdict of one part
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from tools.trim_report import sheet
from wigeon.tester import (PartError, drift_pct, first_sample, read_fuses, read_record, verdict, worst,
                           write_fuses, write_record)

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Fuse map
# ------------------------------------------------------------------------------
def test_read_known_fuse_map():
    fuses = read_fuses(CASES / "fuses_good.txt")
    assert fuses["code"] == 22
    assert [fuses[f"code_in{bit}"] for bit in range(4, -1, -1)] == [1, 0, 1, 1, 0]
    assert (fuses["corner"], fuses["seed"], fuses["done"], fuses["sat"]) == ("ss_hot", 30001, 1, 0)


@pytest.mark.parametrize("code", [0, 1, 14, 22, 31])
def test_fuse_map_reads_back(tmp_path, code):
    write_fuses(tmp_path / "part.fuses", code, "tt", 10001, True, False)
    fuses = read_fuses(tmp_path / "part.fuses")
    assert fuses["code"] == code
    assert sum(fuses[f"code_in{bit}"] << bit for bit in range(5)) == code
    assert (fuses["done"], fuses["sat"]) == (1, 0)


def test_written_map_matches_known_file(tmp_path):
    write_fuses(tmp_path / "part.fuses", 22, "ss_hot", 30001, True, False)
    assert (tmp_path / "part.fuses").read_text() == (CASES / "fuses_good.txt").read_text()


@pytest.mark.parametrize("case, message", [
    ("fuses_absent.txt", "no such file"),
    ("fuses_garbled.txt", "code_in1 must be a whole number from 0 to 1, not 'l'"),
    ("fuses_wrong_bits.txt", "the bits do not give code 22"),
    ("fuses_no_sat.txt", "no sat"),
])
def test_bad_fuse_map_fails(case, message):
    with pytest.raises(PartError, match=message):
        read_fuses(CASES / case)


def test_code_out_of_range_is_not_written(tmp_path):
    with pytest.raises(PartError):
        write_fuses(tmp_path / "part.fuses", 32, "tt", 10001, True, False)


# ------------------------------------------------------------------------------
# Test record
# ------------------------------------------------------------------------------
def test_record_reads_back(tmp_path):
    values = {"vdd": 1.8, "vpa": 3.3, "temp": 25.0, "iq_ma": 17.8125, "iq_25c_ma": 17.8125,
              "iq_cold_ma": 15.0, "iq_hot_ma": 20.5}
    write_record(tmp_path / "part.record", values)
    assert read_record(tmp_path / "part.record") == values


@pytest.mark.parametrize("case", ["record_absent.txt", "record_not_finite.txt", "fuses_good.txt"])
def test_bad_record_fails(case):
    with pytest.raises(PartError):
        read_record(CASES / case)


# ------------------------------------------------------------------------------
# Decision
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("iq_ma", [14.76, 18.0, 21.24])
def test_part_inside_limits_passes(iq_ma):
    assert verdict(iq_ma, 1, 0) == []


@pytest.mark.parametrize("iq_ma", [14.75, 21.25, float("nan")])
def test_part_outside_limits_fails(iq_ma):
    assert len(verdict(iq_ma, 1, 0)) == 1


def test_sat_and_missing_done_fail():
    assert verdict(18.0, 1, 1) == ["the search raised SAT"]
    assert verdict(18.0, 0, 0) == ["the search never raised DONE"]
    assert len(verdict(22.0, 0, 1)) == 3


def test_known_drift():
    assert drift_pct(14.0, 16.0) == pytest.approx(-12.5)
    assert drift_pct(17.5, 16.0) == pytest.approx(9.375)
    with pytest.raises(PartError):
        drift_pct(17.5, 0.0)


@pytest.mark.parametrize("values, expected", [
    ([-12.5, 9.375], -12.5), ([9.375, -12.5], -12.5), ([12.5, -9.375], 12.5), ([-9.375, 12.5], 12.5),
])
def test_worst_drift_in_either_order(values, expected):
    assert worst(values) == expected


def test_known_sheet():
    lines, passed = sheet(read_fuses(CASES / "fuses_good.txt"), read_record(CASES / "record_good.txt"))
    assert passed
    assert lines[-1] == "PASS"
    assert any(line.endswith("14.000 mA (-12.50 % from 25 C)") for line in lines)
    assert any(line.endswith("17.500 mA (+9.38 % from 25 C)") for line in lines)
    assert any(line.endswith("-12.50 %") for line in lines)


def test_sheet_of_saturated_part_fails():
    fuses = read_fuses(CASES / "fuses_good.txt") | {"sat": 1}
    lines, passed = sheet(fuses, read_record(CASES / "record_good.txt"))
    assert not passed
    assert lines[-1] == "FAIL: the search raised SAT"


@pytest.mark.parametrize("draw, seed", [(0, 1), (1, 10001), (3, 30001), (99999, 999990001)])
def test_first_sample_of_draw(draw, seed):
    assert first_sample(draw) == seed


@pytest.mark.parametrize("draw", [-1, 100000, 1.5, "3"])
def test_draw_out_of_range_fails(draw):
    with pytest.raises(PartError):
        first_sample(draw)
