#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sweep_post.py    large-signal figures from the drive sweep
# ------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wigeon.measure import (LEVEL_TOLERANCE_DB, MeasureError, ampm_deg, at_drive,  # noqa: E402
                            available_power_dbm, compression_1db, drive_at, phasor, power_dbm,
                            read_wrdata, saturation)

FREQUENCY = 2.45e9
OHMS = 50.0
T_RF = 20e-6
LEVEL_PERIODS = 36
T_LEVEL = LEVEL_PERIODS / FREQUENCY
LEVELS = 8
PERIODS = 24
GUARD = 0.5e-9
QUIET = 1e-6

# wrdata columns after the time scale, in the deck's order
COLUMNS = ["src", "rfin", "rfout", "vpa", "i_vpa", "i_dnw", "inp", "inn", "dp", "dn", "bp", "bn",
           "outp", "outn", "vcas", "i_cell", "inp2", "inn2", "dp2", "dn2", "bp2", "bn2", "vcas2",
           "ret", "sw_gate"]

# terminals of each segment's halves: CS gate, CS drain, body, CG drain, CG gate
SEGMENTS = {
    "": (("inp", "dp", "bp", "outp", "vcas"), ("inn", "dn", "bn", "outn", "vcas")),
    "2": (("inp2", "dp2", "bp2", "outp", "vcas2"), ("inn2", "dn2", "bn2", "outn", "vcas2")),
}
STRESS = ("vpk_cs_v", "vpk_cg_gd_v", "vpk_cg_gs_v")

# ------------------------------------------------------------------------------
# Level plans
# ------------------------------------------------------------------------------
# The coarse run only places the levels of the second run, so its estimates
# may be interpolated across its own 3 dB steps.
COARSE_DRIVES = (-26.0, -12.0, -9.0, -6.0, -3.0, 0.0, 3.0, 6.0)
COARSE_WIDEST_DB = 3.0

# Where the compression is soft (standard mode at ss_cold) the gain has not
# fallen 3 dB by the top coarse level. The coarse run is then repeated once
# with its upper six levels raised by this much.
COARSE_RAISE_DB = 6.0
COARSE_KEPT = 2
SATURATION_DB = 3.0

# Coarse levels of 24 periods, the last 12 read, move the estimates by about
# 0.02 dB and cut the coarse run by a third.
COARSE_PERIODS = 24
COARSE_MEASURED = 12

TOP_SPACING_DB = 1.5
BOTTOM_BELOW_DB = 1.5
BOTTOM_ABOVE_DB = 0.4
COMPRESSION_SIDE_DB = 0.95
LEAST_STEP_DB = 0.25


def place_levels(drive_0dbm_dbm, drive_1db_dbm, drive_sat_dbm):
    """Eight increasing drive levels from the coarse estimates of the drives for
    0 dBm output, 1 dB compression and saturation."""
    top = [drive_sat_dbm + TOP_SPACING_DB * step for step in (-1.5, -0.5, 0.5, 1.5)]
    bottom = [drive_0dbm_dbm - BOTTOM_BELOW_DB, drive_0dbm_dbm + BOTTOM_ABOVE_DB]

    # A sharp amplifier brings 1 dB compression up to the top four. Level 4
    # then goes 1.5 dB below them, and level 3 halfway down to level 2.
    middle = [drive_1db_dbm - COMPRESSION_SIDE_DB, drive_1db_dbm + COMPRESSION_SIDE_DB]
    if middle[1] > top[0] - LEAST_STEP_DB:
        below = top[0] - TOP_SPACING_DB
        middle = [(bottom[1] + below) / 2, below]

    levels = [round(drive, 3) for drive in bottom + middle + top]
    steps = np.diff(levels)
    if np.any(steps < LEAST_STEP_DB):
        raise MeasureError(f"the estimates {drive_0dbm_dbm:.2f}, {drive_1db_dbm:.2f} and {drive_sat_dbm:.2f} dBm "
                           f"give levels {levels} closer than {LEAST_STEP_DB} dB")
    return levels


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def window(record, start, stop):
    inside = (record["time"] >= start) & (record["time"] <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"no samples between {start * 1e6:.4f} us and {stop * 1e6:.4f} us")
    return {name: values[inside] for name, values in record.items()}


def mean(part, values):
    time = part["time"]
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def peaks(part):
    """Largest swing across each terminal pair of each segment, both halves."""
    found = {}
    for segment, halves in SEGMENTS.items():
        cs, cg_gd, cg_gs = [], [], []
        for gate, drain, body, output, cascode in halves:
            g, d, b = part[gate], part[drain], part[body]
            for across in (d, g, g - d, d - b, g - b, b):
                cs.append(np.max(np.abs(across)))
            cg_gd.append(np.max(np.abs(part[cascode] - part[output])))
            cg_gs.append(np.max(np.abs(part[cascode] - part[drain])))
        for name, values in zip(STRESS, (cs, cg_gd, cg_gs)):
            found[name.replace("_v", f"{segment}_v")] = max(values)

    # the load switch of out_sw: drain RET, gate, source and body on VSS
    ret, gate = part["ret"], part["sw_gate"]
    found["vpk_sw_v"] = max(np.max(np.abs(across)) for across in (ret, gate, gate - ret))
    return found


def level(record, index, length=T_LEVEL, periods=PERIODS):
    stop = T_RF + (index + 1) * length - GUARD
    start = stop - periods / FREQUENCY
    part = window(record, start - 0.5e-9, stop)
    time = part["time"]

    def tone(values):
        return phasor(time, values, FREQUENCY, periods)

    source = tone(part["src"])
    v_in = tone(part["rfin"])
    i_in = tone((part["src"] - part["rfin"]) / OHMS)
    v_out = tone(part["rfout"])

    steady = window(record, start, stop)
    p_dc = mean(steady, steady["vpa"] * -steady["i_vpa"])
    pout_w = abs(v_out) ** 2 / (2 * OHMS)
    pin_w = 0.5 * (v_in * np.conj(i_in)).real
    return peaks(steady) | {
        "pavail_dbm": available_power_dbm(abs(source), OHMS),
        "pout_dbm": power_dbm(abs(v_out), OHMS),
        "pin_dbm": 10 * math.log10(pin_w / 1e-3) if pin_w > 0 else -math.inf,
        "phase_rad": float(np.angle(v_out / v_in)),
        "pae_pct": 100 * (pout_w - pin_w) / p_dc,
        "idnw_ma": 1e3 * mean(steady, steady["i_dnw"]),
    }


def read_record(path, length=T_LEVEL):
    samples = read_wrdata(path, len(COLUMNS) + 1)
    record = {"time": samples[:, 0]} | {name: samples[:, k + 1] for k, name in enumerate(COLUMNS)}
    end = T_RF + LEVELS * length
    if record["time"][-1] < end * (1 - 1e-9):
        raise MeasureError(f"the record stops at {record['time'][-1] * 1e6:.5f} us, before the sweep ends")
    return record


def level_table(record, length=T_LEVEL, periods=PERIODS):
    rows = [level(record, index, length, periods) for index in range(LEVELS)]
    return {name: np.array([row[name] for row in rows]) for name in rows[0]}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def raised(drives, raise_db=COARSE_RAISE_DB):
    return (*drives[:COARSE_KEPT], *(drive + raise_db for drive in drives[COARSE_KEPT:]))


def compression_db(table):
    """Largest fall of the coarse gain below the placed run's reference gain."""
    gain = table["pout_dbm"] - table["pavail_dbm"]
    return float(gain[0] - gain.min() - reference_fall_db(table))


def reference_fall_db(table):
    """Fall of the gain from the lowest coarse level to the placed run's lowest
    level, which lies 1.5 dB below the drive for 0 dBm out. Below compression
    the gain falls about in proportion to the drive power, so it is
    interpolated against milliwatts."""
    drive = table["pavail_dbm"]
    gain = table["pout_dbm"] - drive
    reference_mw = 10 ** ((-gain[0] - BOTTOM_BELOW_DB) / 10)
    return float(gain[0] - np.interp(reference_mw, 10 ** (drive / 10), gain))


def estimates(table):
    """Drives for 0 dBm output, 1 dB compression and saturation from the coarse
    run. The first comes from the small-signal gain of the lowest level."""
    drive = table["pavail_dbm"]
    gain = table["pout_dbm"] - drive
    if table["pout_dbm"][0] >= 0:
        raise MeasureError(f"the lowest coarse level gives {table['pout_dbm'][0]:.2f} dBm out, "
                           "so it is not small-signal")

    # Compression is read against the placed run's reference gain. Where it
    # is soft, the gain has already fallen a tenth of a dB or more at the placed
    # run's lowest level, and against the -26 dBm gain the 1 dB estimate
    # would miss the placed pair around it.
    drive_0dbm = float(-gain[0])
    fallen = reference_fall_db(table)
    return {
        "drive_0dbm_dbm": drive_0dbm,
        "drive_1db_dbm": saturation(drive, gain, drop_db=1.0 + fallen, widest_db=COARSE_WIDEST_DB),
        "drive_sat_dbm": saturation(drive, gain, drop_db=SATURATION_DB + fallen, widest_db=COARSE_WIDEST_DB),
    }


def figures(table, high_power=False):
    """Figures of a placed run. Its lowest level is the small-signal one and lies
    below 0 dBm output, and saturation lies among its top four levels. In the
    high-power mode the peak voltages are the worse of both segments, and in
    the standard mode the second segment's are its off figures."""
    drive = table["pavail_dbm"]
    pout = table["pout_dbm"]
    gain = pout - drive

    if pout[0] >= 0:
        raise MeasureError(f"the lowest level gives {pout[0]:.2f} dBm out, so it neither is "
                           "small-signal nor lies below 0 dBm output")

    # saturation among the top four, which lie at most 1.5 dB apart
    pin_sat = saturation(drive, gain)
    if not drive[-4] <= pin_sat <= drive[-1]:
        raise MeasureError(f"saturation at {pin_sat:.2f} dBm lies outside the top four levels "
                           f"({drive[-4]:.2f} to {drive[-1]:.2f} dBm)")
    widest = float(np.max(np.diff(drive[-4:])))
    if widest > TOP_SPACING_DB + LEVEL_TOLERANCE_DB:
        raise MeasureError(f"the top four levels lie up to {widest:.2f} dB apart, "
                           f"at most {TOP_SPACING_DB} dB is allowed")

    # AM-PM from 0 dBm out to 1 dB compression
    start = drive_at(drive, pout, 0.0)
    stop = compression_1db(drive, gain)
    found = {
        "gain_lin_db": float(gain[0]),
        "pin_0dbm_dbm": start,
        "pin_1db_dbm": stop,
        "pin_sat_dbm": pin_sat,
        "psat_dbm": at_drive(drive, pout, pin_sat),
        "pae_sat_pct": at_drive(drive, table["pae_pct"], pin_sat),
        "ampm_deg": ampm_deg(drive, table["phase_rad"], start, stop),
        "idnw_sat_ma": at_drive(drive, table["idnw_ma"], pin_sat),
        "vpk_sw_v": at_drive(drive, table["vpk_sw_v"], pin_sat),
    }
    for name in STRESS:
        first = at_drive(drive, table[name], pin_sat)
        second = at_drive(drive, table[name.replace("_v", "2_v")], pin_sat)
        if high_power:
            found[name] = max(first, second)
        else:
            found[name] = first
            found[name.replace("vpk_", "vpk_off_")] = second
    return found


def write_csv(table, path):
    drive = table["pavail_dbm"]
    with open(path, "w") as out:
        out.write("pavail_dbm,pout_dbm,gain_db,pin_dbm,phase_deg,pae_pct,idnw_ma,"
                  "vpk_cs_v,vpk_cg_gd_v,vpk_cg_gs_v\n")
        for k in range(drive.size):
            out.write(",".join(f"{value:.5g}" for value in (
                drive[k], table["pout_dbm"][k], table["pout_dbm"][k] - drive[k], table["pin_dbm"][k],
                math.degrees(table["phase_rad"][k]), table["pae_pct"][k], table["idnw_ma"][k],
                table["vpk_cs_v"][k], table["vpk_cg_gd_v"][k], table["vpk_cg_gs_v"][k])) + "\n")


def coarse_table(path):
    length = COARSE_PERIODS / FREQUENCY
    return level_table(read_record(path, length), length, COARSE_MEASURED)


def analyse(path, high_power=False):
    """Figures of a placed record, which also leaves its level table beside it."""
    record = read_record(path)
    table = level_table(record)

    quiet = window(record, T_RF - QUIET, T_RF - 1e-9)
    found = figures(table, high_power)
    found["iq_ma"] = 1e3 * mean(quiet, quiet["i_cell"])
    found["idnw_q_ma"] = 1e3 * mean(quiet, quiet["i_dnw"])
    write_csv(table, Path(path).with_suffix(".csv"))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in analyse(folder / "sweep_levels.dat").items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"sweep_post: {error}")
