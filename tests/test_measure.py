# ------------------------------------------------------------------------------
# test_measure.py    measurement code on records with known answers
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from benches.sweep_post import (COARSE_DRIVES, SATURATION_DB, compression_db, estimates, figures,
                                place_levels, raised, reference_fall_db)
from wigeon.measure import (MeasureError, ampm_deg, at_drive, available_power_dbm,
                            compression_1db, drive_at, imd3_dbc, pae_pct, phasor,
                            power_dbm, read_wrdata, saturation, worst)

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 2.45e9


def ngspice_times(stop, seed, shortest=2e-12, longest=6e-12):
    """Uneven time steps, as a transient run writes them."""
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(stop / shortest) + 2)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------
def test_read_two_vectors():
    record = read_wrdata(CASES / "wrdata_two_vectors.dat", 4)
    assert record.shape == (5, 4)
    assert record[3, 0] == pytest.approx(4e-14)
    assert record[3, 1] == pytest.approx(0.350266574)
    assert record[4, 3] == pytest.approx(0.175000635)
    np.testing.assert_array_equal(record[:, 0], record[:, 2])


def test_read_missing_file():
    with pytest.raises(MeasureError, match="wrdata_absent.dat: no such file"):
        read_wrdata(CASES / "wrdata_absent.dat", 2)


def test_read_empty_file():
    with pytest.raises(MeasureError, match="wrdata_empty.dat: the file holds no samples"):
        read_wrdata(CASES / "wrdata_empty.dat", 4)


def test_read_garbled_file():
    with pytest.raises(MeasureError, match=r"wrdata_garbled.dat:3: '3.5O133302e-01' is not a number"):
        read_wrdata(CASES / "wrdata_garbled.dat", 4)


def test_read_truncated_file():
    with pytest.raises(MeasureError, match=r"wrdata_truncated.dat:3: 3 numbers on the line, 4 expected"):
        read_wrdata(CASES / "wrdata_truncated.dat", 4)


def test_read_wrong_column_count():
    with pytest.raises(MeasureError, match=r"wrdata_two_vectors.dat:1: 4 numbers on the line, 2 expected"):
        read_wrdata(CASES / "wrdata_two_vectors.dat", 2)


# ------------------------------------------------------------------------------
# Fundamental phasor
# ------------------------------------------------------------------------------
def test_phasor_amplitude_and_phase():
    t = ngspice_times(8e-9, seed=1)
    omega = 2 * np.pi * FREQUENCY

    # settling burst first, then the steady tone with DC and harmonics
    settled = t > 3e-9
    envelope = np.where(settled, 0.731, 0.2)
    v = (0.4 + envelope * np.cos(omega * t + 0.6)
         + 0.08 * np.cos(2 * omega * t - 1.1) + 0.03 * np.cos(3 * omega * t + 0.3))

    amplitude = phasor(t, v, FREQUENCY, 12)
    assert abs(amplitude) == pytest.approx(0.731, rel=1e-4)
    assert np.angle(amplitude) == pytest.approx(0.6, abs=1e-4)


def test_phasor_phase_sign_against_cosine():
    t = ngspice_times(3e-9, seed=2)
    v = 0.5 * np.sin(2 * np.pi * FREQUENCY * t)
    assert np.angle(phasor(t, v, FREQUENCY, 6)) == pytest.approx(-np.pi / 2, abs=1e-4)


def test_phasor_short_record():
    t = ngspice_times(4e-9, seed=3)
    v = np.cos(2 * np.pi * FREQUENCY * t)
    with pytest.raises(MeasureError, match=r"record spans 3.999 ns, 4.898 ns are needed"):
        phasor(t, v, FREQUENCY, 12)


def test_phasor_time_not_increasing():
    t = ngspice_times(4e-9, seed=4)
    t[200], t[201] = t[201], t[200]
    with pytest.raises(MeasureError, match="time is not increasing at sample 201"):
        phasor(t, np.cos(2 * np.pi * FREQUENCY * t), FREQUENCY, 4)


def test_phasor_repeated_time_is_merged():
    t = ngspice_times(3e-9, seed=5)
    t = np.insert(t, 300, t[300])
    v = 0.25 * np.cos(2 * np.pi * FREQUENCY * t)
    assert abs(phasor(t, v, FREQUENCY, 6)) == pytest.approx(0.25, rel=1e-4)


# ------------------------------------------------------------------------------
# Powers and efficiency
# ------------------------------------------------------------------------------
def test_power_of_known_amplitude():
    assert power_dbm(1.0, 50) == pytest.approx(10.0, abs=1e-9)
    assert power_dbm(0.5j, 50) == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    assert available_power_dbm(2.0, 50) == pytest.approx(10.0, abs=1e-9)


def test_power_of_no_signal():
    with pytest.raises(MeasureError, match="amplitude must be positive"):
        power_dbm(0.0, 50)


def test_pae_known_numbers():
    assert pae_pct(0.050, 0.005, 0.150) == pytest.approx(30.0)
    assert pae_pct(0.025, 0.001, 0.096) == pytest.approx(25.0)


@pytest.mark.parametrize("pdc_w", [0.0, -0.1])
def test_pae_without_supply(pdc_w):
    with pytest.raises(MeasureError, match="DC power must be positive"):
        pae_pct(0.05, 0.005, pdc_w)


# ------------------------------------------------------------------------------
# Compression of a Rapp amplifier
# ------------------------------------------------------------------------------
GAIN_DB = 17.0
PSAT_OUT_DBM = 18.0
SMOOTHNESS = 2.0
PLAN_DRIVES = [-20.0, -10.0, -4.0, 0.0, 1.5, 3.0, 4.5, 6.0]


def rapp_gain_db(pin_dbm):
    ratio = 10 ** ((np.asarray(pin_dbm) + GAIN_DB - PSAT_OUT_DBM) / 10)
    return GAIN_DB - 10 / SMOOTHNESS * np.log10(1 + ratio ** SMOOTHNESS)


def rapp_drive_dbm(drop_db):
    ratio = (10 ** (drop_db * SMOOTHNESS / 10) - 1) ** (1 / SMOOTHNESS)
    return PSAT_OUT_DBM - GAIN_DB + 10 * math.log10(ratio)


def rapp_peak_v(pin_dbm):
    """Drain peak of a 170 Ohm load above a 1.2 V rest level."""
    pout_w = 1e-3 * 10 ** ((np.asarray(pin_dbm) + rapp_gain_db(pin_dbm)) / 10)
    return 1.2 + np.sqrt(2 * 170 * pout_w)


def test_saturation_fine_grid():
    drives = np.arange(-20.0, 8.0, 0.25)
    assert saturation(drives, rapp_gain_db(drives)) == pytest.approx(rapp_drive_dbm(3.0), abs=0.01)
    assert compression_1db(drives, rapp_gain_db(drives)) == pytest.approx(rapp_drive_dbm(1.0), abs=0.01)


def test_saturation_plan_grid():
    assert rapp_drive_dbm(3.0) == pytest.approx(3.372, abs=1e-3)
    drive = saturation(PLAN_DRIVES, rapp_gain_db(PLAN_DRIVES))
    assert drive == pytest.approx(rapp_drive_dbm(3.0), abs=0.05)

    pout = [p + g for p, g in zip(PLAN_DRIVES, rapp_gain_db(PLAN_DRIVES))]
    assert at_drive(PLAN_DRIVES, pout, drive) == pytest.approx(rapp_drive_dbm(3.0) + GAIN_DB - 3.0, abs=0.05)


def test_saturation_interpolates_between_bracketing_levels():
    assert saturation([0, 1, 2, 3], [20.0, 19.5, 18.0, 16.0]) == pytest.approx(2.5)
    assert saturation([0, 1, 2, 3], [20.0, 19.5, 17.0, 16.0]) == pytest.approx(2.0)


def test_saturation_takes_first_crossing():
    assert saturation([0, 1, 2, 3, 4], [20.0, 16.0, 18.0, 16.0, 14.0]) == pytest.approx(0.75)


def test_peak_voltage_at_saturation_drive():
    peaks = rapp_peak_v(PLAN_DRIVES)
    drive = saturation(PLAN_DRIVES, rapp_gain_db(PLAN_DRIVES))
    expected = float(rapp_peak_v(rapp_drive_dbm(3.0)))
    assert at_drive(PLAN_DRIVES, peaks, drive) == pytest.approx(expected, abs=0.02)

    # the first level past saturation reads well above the true peak
    assert peaks[6] - expected > 0.1


def test_saturation_never_reached():
    with pytest.raises(MeasureError, match="gain falls only 1 dB by 3 dBm, 3 dB is needed"):
        saturation([0, 1, 2, 3], [20.0, 19.8, 19.5, 19.0])


def test_saturation_levels_not_increasing():
    with pytest.raises(MeasureError, match="drive levels must be increasing"):
        saturation([0, 2, 1, 3], [20.0, 19.0, 18.0, 15.0])


def test_saturation_lists_of_different_length():
    with pytest.raises(MeasureError, match="4 drive levels and 3 values"):
        saturation([0, 1, 2, 3], [20.0, 18.0, 15.0])


def test_at_drive_outside_sweep():
    with pytest.raises(MeasureError, match="lies outside the sweep"):
        at_drive([0, 1, 2], [1.0, 2.0, 3.0], 2.5)


def test_drive_at_output_level():
    assert drive_at([-10, -5, 0, 5], [-2.0, 3.0, 7.5, 11.0], 0.0, widest_db=5) == pytest.approx(-8.0)
    with pytest.raises(MeasureError, match="never reaches 12"):
        drive_at([-10, -5, 0, 5], [-2.0, 3.0, 7.5, 11.0], 12.0, widest_db=5)


def test_drive_at_takes_first_crossing():
    assert drive_at([0.0, 1.0, 2.0, 3.0], [-1.0, 1.0, -1.0, 1.0], 0.0) == pytest.approx(0.5)


# ------------------------------------------------------------------------------
# Interpolation brackets
# ------------------------------------------------------------------------------
WIDE_DRIVES = [-6.0, -4.0, -1.5, 0.0]


@pytest.mark.parametrize("call", [
    lambda: saturation(WIDE_DRIVES, [20.0, 19.8, 16.5, 15.0]),
    lambda: compression_1db(WIDE_DRIVES, [20.0, 19.5, 18.5, 17.0]),
    lambda: at_drive(WIDE_DRIVES, [1.0, 2.0, 3.0, 4.0], -3.0),
    lambda: drive_at(WIDE_DRIVES, [-1.0, -0.5, 1.0, 2.0], 0.0),
    lambda: ampm_deg(WIDE_DRIVES, [0.1, 0.2, 0.3, 0.4], -5.0, -3.0),
], ids=["saturation", "compression_1db", "at_drive", "drive_at", "ampm"])
def test_bracket_wider_than_2db_raises(call):
    with pytest.raises(MeasureError, match="-4 and -1.5 dBm lie 2.5 dB apart, more than 2 dB"):
        call()


def test_bracket_of_2db_interpolates():
    assert saturation([0.0, 2.0, 3.0], [20.0, 16.0, 15.0]) == pytest.approx(1.5)
    assert at_drive([0.0, 1.0, 3.0, 4.0], [0.0, 10.0, 20.0, 100.0], 2.0) == pytest.approx(15.0)
    assert drive_at([0.0, 1.0, 3.0], [-2.0, -1.0, 3.0], 0.0) == pytest.approx(1.5)


def test_bracket_judged_to_a_thousandth_of_a_db():
    assert at_drive([0.0, 2.0008], [0.0, 1.0], 1.0) == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(MeasureError, match="more than 2 dB"):
        at_drive([0.0, 2.0015], [0.0, 1.0], 1.0)


def test_bracket_only_where_interpolated():
    # exactly on a level, or crossing inside a narrow bracket beyond a wide one
    assert at_drive([-20.0, -10.0, -9.0], [5.0, 6.0, 7.0], -10.0) == 6.0
    assert saturation([-20.0, -10.0, -9.0, -8.0], [20.0, 19.5, 18.0, 16.0]) == pytest.approx(-8.5)
    assert drive_at([-20.0, -10.0, -9.0], [-10.0, 0.0, 1.0], 0.0) == -10.0


def test_bracket_limit_can_be_widened():
    assert at_drive(WIDE_DRIVES, [1.0, 2.0, 3.0, 4.0], -3.0, widest_db=3.0) == pytest.approx(2.4)


# ------------------------------------------------------------------------------
# Rapp amplifier on the bench's level plan
# ------------------------------------------------------------------------------
# 17 dB gain, 15 dBm saturated output, smoothness 2, and a Saleh-type phase
# that falls by PHASE_SPAN_DEG * P / (P + PHASE_HALF_MW) with input power P.
BENCH_GAIN_DB = 17.0
BENCH_PSAT_DBM = 15.0
PHASE_SPAN_DEG = 20.0
PHASE_HALF_MW = 2.0
PDC_W = 0.1


def bench_gain_db(pin_dbm, smoothness=SMOOTHNESS):
    ratio = 10 ** ((np.asarray(pin_dbm) + BENCH_GAIN_DB - BENCH_PSAT_DBM) / 10)
    return BENCH_GAIN_DB - 10 / smoothness * np.log10(1 + ratio ** smoothness)


def bench_compression_drive_dbm(drop_db, smoothness=SMOOTHNESS):
    ratio = (10 ** (drop_db * smoothness / 10) - 1) ** (1 / smoothness)
    return BENCH_PSAT_DBM - BENCH_GAIN_DB + 10 * math.log10(ratio)


def bench_drive_for_output_dbm(pout_dbm, smoothness=SMOOTHNESS):
    ratio = 10 ** ((pout_dbm - BENCH_PSAT_DBM) / 10)
    return pout_dbm - BENCH_GAIN_DB - 10 / smoothness * math.log10(1 - ratio ** smoothness)


def bench_phase_deg(pin_dbm):
    power_mw = 10 ** (np.asarray(pin_dbm) / 10)
    return -PHASE_SPAN_DEG * power_mw / (power_mw + PHASE_HALF_MW)


def bench_pae_pct(pin_dbm, smoothness=SMOOTHNESS):
    pin_w = 1e-3 * 10 ** (np.asarray(pin_dbm) / 10)
    pout_w = pin_w * 10 ** (bench_gain_db(pin_dbm, smoothness) / 10)
    return 100 * (pout_w - pin_w) / PDC_W


def bench_table(levels, smoothness=SMOOTHNESS, second=0.5):
    """The second segment's peaks are the first's times second."""
    drive = np.array(levels, dtype=float)
    peak = 1.2 + 0.05 * drive
    return {"pavail_dbm": drive, "pout_dbm": drive + bench_gain_db(drive, smoothness),
            "phase_rad": np.radians(bench_phase_deg(drive)), "pae_pct": bench_pae_pct(drive, smoothness),
            "idnw_ma": np.full(drive.size, 0.01), "vpk_cs_v": peak, "vpk_cg_gd_v": 2 * peak,
            "vpk_cg_gs_v": 1.5 * peak, "vpk_cs2_v": second * peak, "vpk_cg_gd2_v": 2 * second * peak,
            "vpk_cg_gs2_v": 1.5 * second * peak, "vpk_sw_v": 3 * peak}


def bench_run(smoothness=SMOOTHNESS, second=0.5, high_power=False):
    """Coarse run, placed levels and the figures of the placed run."""
    levels = place_levels(**estimates(bench_table(COARSE_DRIVES, smoothness)))
    return levels, figures(bench_table(levels, smoothness, second), high_power)


def bracket_of(levels, drive):
    k = int(np.searchsorted(levels, drive))
    return levels[k - 1], levels[k]


def test_bench_curve_closed_forms():
    assert bench_compression_drive_dbm(1.0) == pytest.approx(-3.1646, abs=1e-4)
    assert bench_compression_drive_dbm(3.0) == pytest.approx(0.3719, abs=1e-4)
    assert bench_drive_for_output_dbm(0.0) == pytest.approx(-16.9978, abs=1e-4)
    assert bench_gain_db(-3.1646) == pytest.approx(BENCH_GAIN_DB - 1.0, abs=1e-4)
    assert bench_gain_db(0.3719) == pytest.approx(BENCH_GAIN_DB - 3.0, abs=1e-4)
    ampm = bench_phase_deg(-16.9978) - bench_phase_deg(-3.1646)
    assert ampm == pytest.approx(3.690, abs=1e-3)


def test_bench_figures_on_placed_levels():
    drive_0dbm = bench_drive_for_output_dbm(0.0)
    drive_1db = bench_compression_drive_dbm(1.0)
    drive_sat = bench_compression_drive_dbm(3.0)
    _, found = bench_run()

    assert found["gain_lin_db"] == pytest.approx(BENCH_GAIN_DB, abs=0.01)
    assert found["pin_0dbm_dbm"] == pytest.approx(drive_0dbm, abs=0.01)
    assert found["pin_1db_dbm"] == pytest.approx(drive_1db, abs=0.15)
    assert found["pin_sat_dbm"] == pytest.approx(drive_sat, abs=0.05)
    assert found["psat_dbm"] == pytest.approx(drive_sat + BENCH_GAIN_DB - 3.0, abs=0.05)
    assert found["pae_sat_pct"] == pytest.approx(float(bench_pae_pct(drive_sat)), abs=0.3)
    ampm = float(bench_phase_deg(drive_0dbm) - bench_phase_deg(drive_1db))
    assert found["ampm_deg"] == pytest.approx(ampm, rel=0.02)
    assert found["vpk_cg_gd_v"] == pytest.approx(2 * (1.2 + 0.05 * found["pin_sat_dbm"]), abs=1e-9)
    assert found["vpk_off_cg_gd_v"] == pytest.approx(1.2 + 0.05 * found["pin_sat_dbm"], abs=1e-9)
    assert found["vpk_sw_v"] == pytest.approx(3 * (1.2 + 0.05 * found["pin_sat_dbm"]), abs=1e-9)


@pytest.mark.parametrize("second", [0.5, 1.5])
def test_high_power_peaks_take_the_worse_segment(second):
    _, found = bench_run(second=second, high_power=True)
    first = 1.2 + 0.05 * found["pin_sat_dbm"]
    assert found["vpk_cs_v"] == pytest.approx(max(1.0, second) * first, abs=1e-9)
    assert found["vpk_cg_gs_v"] == pytest.approx(1.5 * max(1.0, second) * first, abs=1e-9)
    assert "vpk_off_cs_v" not in found


@pytest.mark.parametrize("smoothness", [1.0, 2.0, 6.0], ids=["soft", "bench", "sharp"])
def test_bench_levels_bracket_every_target(smoothness):
    levels, _ = bench_run(smoothness)
    assert np.all(np.diff(levels) > 0)
    targets = {"0 dBm out": bench_drive_for_output_dbm(0.0, smoothness),
               "1 dB": bench_compression_drive_dbm(1.0, smoothness),
               "3 dB": bench_compression_drive_dbm(3.0, smoothness)}
    for name, drive in targets.items():
        low, high = bracket_of(levels, drive)
        assert high - low <= 2.0, name
        assert min(drive - low, high - drive) <= 1.0, name
    assert np.all(np.diff(levels[-4:]) <= 1.5 + 1e-9)
    assert levels[-4] <= targets["3 dB"] <= levels[-1]


def test_place_levels_known_plan():
    assert place_levels(-20.0, -7.0, 0.0) == pytest.approx(
        [-21.5, -19.6, -7.95, -6.05, -2.25, -0.75, 0.75, 2.25])


def test_place_levels_sharp_compression():
    # 1 dB compression within reach of the top four: one level below them
    # brackets it, and the spare one goes halfway down
    assert place_levels(-17.0, -1.5, 0.29) == pytest.approx(
        [-18.5, -16.6, -10.03, -3.46, -1.96, -0.46, 1.04, 2.54])


def test_place_levels_estimates_out_of_order():
    with pytest.raises(MeasureError, match="closer than 0.25 dB"):
        place_levels(-8.0, -7.5, 0.0)


def test_earlier_plan_refused():
    # two fixed levels, then six 1.5 dB apart from 3 dB below the coarse
    # saturation drive: 1 dB compression sat in a 7.3 dB gap and read 0.66 dB low
    earlier = [-24.0, -10.0, -2.74, -1.24, 0.26, 1.76, 3.26, 4.76]
    gain = bench_gain_db(earlier)
    assert compression_1db(earlier, gain, widest_db=8.0) - bench_compression_drive_dbm(1.0) == \
        pytest.approx(-0.66, abs=0.01)
    with pytest.raises(MeasureError, match="-24 and -10 dBm lie 14 dB apart"):
        figures(bench_table(earlier))
    with pytest.raises(MeasureError, match="-10 and -2.74 dBm lie 7.26 dB apart"):
        compression_1db(earlier, gain)


def test_figures_refuse_bottom_level_above_0dbm_out():
    table = bench_table([-16.5, -15.0, -4.2, -2.3, -1.9, -0.4, 1.1, 2.6])
    with pytest.raises(MeasureError, match="lowest level gives 0.50 dBm out"):
        figures(table)


def test_figures_refuse_saturation_below_top_four():
    table = bench_table([-18.5, -16.6, -2.3, -0.5, 0.45, 0.9, 1.35, 1.8])
    with pytest.raises(MeasureError, match="saturation at 0.3. dBm lies outside the top four levels"):
        figures(table)


def test_figures_refuse_spread_top_four():
    table = bench_table([-18.5, -16.6, -4.2, -2.3, -1.0, 0.3, 1.9, 3.2])
    with pytest.raises(MeasureError, match="top four levels lie up to 1.60 dB apart"):
        figures(table)


def test_estimates_from_coarse_levels():
    found = estimates(bench_table(COARSE_DRIVES))
    assert found["drive_0dbm_dbm"] == pytest.approx(-BENCH_GAIN_DB, abs=0.01)
    assert found["drive_1db_dbm"] == pytest.approx(bench_compression_drive_dbm(1.0), abs=0.1)
    assert found["drive_sat_dbm"] == pytest.approx(bench_compression_drive_dbm(3.0), abs=0.05)


# ------------------------------------------------------------------------------
# Soft compression
# ------------------------------------------------------------------------------
# A gain that droops slowly from small signal before it saturates, as the
# standard mode's does at ss_cold with VCAS at 0.7 VPA: 0.3 dB down at
# -12 dBm and 3 dB down only near 6 dBm.
def soft_gain_db(pin_dbm, droop=1.0):
    drive = np.asarray(pin_dbm, dtype=float)
    ratio = 10 ** ((drive + 14.7 - 19.5) / 10)
    return 14.7 - droop * np.log10(1 + 10 ** ((drive + 12) / 10)) - 10 / 3 * np.log10(1 + ratio ** 3)


def soft_table(levels, droop=1.0):
    table = bench_table(levels)
    table["pout_dbm"] = table["pavail_dbm"] + soft_gain_db(levels, droop)
    return table


def test_raised_plan_keeps_the_small_signal_levels():
    assert raised(COARSE_DRIVES) == pytest.approx((-26.0, -12.0, -3.0, 0.0, 3.0, 6.0, 9.0, 12.0))


def test_sharp_compression_needs_no_raised_plan():
    assert compression_db(bench_table(COARSE_DRIVES)) >= SATURATION_DB
    assert reference_fall_db(bench_table(COARSE_DRIVES)) == pytest.approx(0.0, abs=0.01)


def test_soft_compression_short_on_the_first_plan():
    assert compression_db(soft_table(COARSE_DRIVES, droop=0.5)) < SATURATION_DB
    with pytest.raises(MeasureError, match="3.* dB is needed"):
        estimates(soft_table(COARSE_DRIVES, droop=0.5))


@pytest.mark.parametrize("droop", [0.5, 1.0, 1.5])
def test_soft_compression_placed_pair_holds_1db(droop):
    plan = COARSE_DRIVES
    if compression_db(soft_table(plan, droop)) < SATURATION_DB:
        plan = raised(plan)
    coarse = soft_table(plan, droop)
    assert reference_fall_db(coarse) > 0.05
    levels = place_levels(**estimates(coarse))
    found = figures(soft_table(levels, droop))
    low, high = bracket_of(levels, found["pin_1db_dbm"])
    assert high - low <= 2.0
    assert levels[-4] <= found["pin_sat_dbm"] <= levels[-1]


def test_soft_compression_missed_against_the_lowest_coarse_gain():
    # Estimated against the -26 dBm gain, 1 dB compression falls outside the
    # placed pair, because the placed run takes its reference 10 dB higher.
    coarse = soft_table(COARSE_DRIVES, droop=1.0)
    drive = coarse["pavail_dbm"]
    gain = coarse["pout_dbm"] - drive
    levels = place_levels(float(-gain[0]), compression_1db(drive, gain, widest_db=3.0),
                          saturation(drive, gain, widest_db=3.0))
    with pytest.raises(MeasureError, match="1 dB compression: the bracketing levels"):
        figures(soft_table(levels, droop=1.0))


# ------------------------------------------------------------------------------
# Two-tone IMD3 of a cubic amplifier
# ------------------------------------------------------------------------------
LINEAR = 10.0
CUBIC = -40.0
TONE_LOW = 2.44e9
TONE_HIGH = 2.46e9


def cubic_record(low_v, high_v):
    t = ngspice_times(110e-9, seed=7)
    x = (low_v * np.cos(2 * np.pi * TONE_LOW * t + 0.4)
         + high_v * np.cos(2 * np.pi * TONE_HIGH * t - 1.3))
    return t, LINEAR * x + CUBIC * x ** 3


def cubic_imd3_dbc(low_v, high_v):
    tone_low = LINEAR * low_v + CUBIC * (0.75 * low_v ** 3 + 1.5 * low_v * high_v ** 2)
    tone_high = LINEAR * high_v + CUBIC * (0.75 * high_v ** 3 + 1.5 * high_v * low_v ** 2)
    product_low = 0.75 * CUBIC * low_v ** 2 * high_v
    product_high = 0.75 * CUBIC * low_v * high_v ** 2
    carrier = (tone_low ** 2 + tone_high ** 2) / 2
    return 10 * math.log10(max(product_low ** 2, product_high ** 2) / carrier)


@pytest.mark.parametrize("low_v, high_v", [(0.12, 0.08), (0.08, 0.12), (0.1, 0.1)],
                         ids=["lower_worse", "upper_worse", "equal"])
@pytest.mark.parametrize("tones", [(TONE_LOW, TONE_HIGH), (TONE_HIGH, TONE_LOW)],
                         ids=["rising", "falling"])
def test_imd3_cubic(low_v, high_v, tones):
    t, v = cubic_record(low_v, high_v)
    assert imd3_dbc(t, v, *tones, 2) == pytest.approx(cubic_imd3_dbc(low_v, high_v), abs=0.02)


def test_imd3_takes_the_larger_product():
    # the lower product is 1.5 times the upper one in amplitude when the low tone is larger
    t, v = cubic_record(0.12, 0.08)
    upper_dbc = cubic_imd3_dbc(0.12, 0.08) - 20 * math.log10(1.5)
    assert imd3_dbc(t, v, TONE_LOW, TONE_HIGH, 2) - upper_dbc == pytest.approx(20 * math.log10(1.5), abs=0.05)


def test_imd3_short_record():
    t, v = cubic_record(0.1, 0.1)
    keep = t < 40e-9
    with pytest.raises(MeasureError, match="record spans 40 ns, 50 ns are needed"):
        imd3_dbc(t[keep], v[keep], TONE_LOW, TONE_HIGH, 1)


# ------------------------------------------------------------------------------
# AM-PM
# ------------------------------------------------------------------------------
AMPM_DRIVES = [-10.0, -5.0, 0.0, 2.0, 4.0, 6.0]
AMPM_PHASE_DEG = [175.0, 176.0, 179.0, -176.0, -178.0, 178.0]


def test_ampm_through_wrap():
    phase = np.radians(AMPM_PHASE_DEG)
    assert ampm_deg(AMPM_DRIVES, phase, -7.5, 5.0, widest_db=5) == pytest.approx(8.5)


def test_ampm_falling_phase():
    phase = -np.radians(AMPM_PHASE_DEG)
    assert ampm_deg(AMPM_DRIVES, phase, -7.5, 5.0, widest_db=5) == pytest.approx(8.5)


def test_ampm_refuses_wide_levels():
    with pytest.raises(MeasureError, match="-10 and -5 dBm lie 5 dB apart, more than 2 dB"):
        ampm_deg(AMPM_DRIVES, np.radians(AMPM_PHASE_DEG), -7.5, 5.0)


def test_ampm_largest_at_stop_drive():
    phase = np.radians([10.0, 10.5, 12.0, 15.0])
    assert ampm_deg([0.0, 2.0, 4.0, 6.0], phase, 1.0, 5.0) == pytest.approx(3.25)


def test_ampm_outside_sweep():
    with pytest.raises(MeasureError, match="lies outside the sweep"):
        ampm_deg(AMPM_DRIVES, np.radians(AMPM_PHASE_DEG), -12.0, 5.0)


# ------------------------------------------------------------------------------
# Worst of several
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[1.2, 1.9, 1.5], [1.9, 1.5, 1.2]])
def test_worst_both_orders(values):
    assert worst(values, "max") == 1.9
    assert worst(values, "min") == 1.2


def test_worst_unknown_sense():
    with pytest.raises(MeasureError, match="sense must be 'max' or 'min'"):
        worst([1.0, 2.0], "mean")
