#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py    AM-AM and AM-PM fit, model IMD3, two-tone check
# ------------------------------------------------------------------------------
import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.sweep import HIGH_POWER, sweep  # noqa: E402
from benches.sweep_post import level_table, read_record  # noqa: E402
from wigeon.measure import MeasureError, phasor, read_wrdata, two_tone, worse_imd3_dbc  # noqa: E402
from wigeon.model import AmPm, ModelError, dbm  # noqa: E402
from wigeon.simulate import Conditions, SimulationError, compose, run_text, trim  # noqa: E402

OHMS = 50.0
FREQUENCY = 2.45e9
SPACING = 20e6
TOTALS_DBM = {"imd3_8dbm": 8.0, "imd3_11dbm": 11.0}

# ------------------------------------------------------------------------------
# Level plan
# ------------------------------------------------------------------------------
# Available power of the eight levels. The lowest is small-signal at every
# corner, the middle ones hold the envelope of two tones at 8 dBm total output,
# and the top one lies beyond the envelope's peak at 11 dBm total output at
# every corner (about -5 dBm at tt and 0 dBm at ss_hot).
DRIVES = (-24.0, -14.0, -10.0, -7.0, -4.5, -2.5, -0.5, 1.5)

# The high-power mode ("high" as the bench's argument) has about 6 dB less
# gain, so its plan lies 6 dB higher. Its transistors are not run with two
# tones, because the agreement is judged in standard mode at typical.
HIGH_POWER_SHIFT_DB = 6.0
PLAN = tuple(drive + HIGH_POWER_SHIFT_DB * HIGH_POWER for drive in DRIVES)

# ------------------------------------------------------------------------------
# Two tones on the transistors
# ------------------------------------------------------------------------------
TWO_TONE_DECK = "benches/two_tone.sp"
TWO_TONE_RECORD = "wrdata two_tone.dat"
T_RF = 20e-6
T_SETTLE = 30e-9
ENVELOPES = 2
TWO_TONE_CORNERS = ("tt",)

# wrdata columns after the time scale, in the deck's order
COLUMNS = ["src", "rfin", "rfout", "vpa", "i_vpa", "bp", "bn", "vb"]
SLOW_NODES = ("bp", "bn", "vb", "vpa")


def fit(conditions, code):
    path, seconds = sweep(conditions, "model_sweep", code, PLAN)
    table = level_table(read_record(path))
    model = AmPm(table["pavail_dbm"], table["pout_dbm"], np.degrees(table["phase_rad"]))
    print(f"sweep_seconds = {seconds:.1f}")
    return table, model


def transistors(conditions, code, tone_dbm, name="two_tone"):
    """Tone powers and worse IMD3 of two equal tones on the transistors. The
    record is read with the tones given in both orders, which must agree."""
    text = compose(conditions, TWO_TONE_DECK, params={"code": code, "tone_dbm": f"{tone_dbm:.4f}"})
    if text.count(TWO_TONE_RECORD) != 1:
        raise SimulationError(f"{TWO_TONE_DECK} must write its record once, as {TWO_TONE_RECORD}")
    run_text(conditions, text.replace(TWO_TONE_RECORD, f"wrdata {name}.dat"), name, minutes=30)

    samples = read_wrdata(conditions.folder / f"{name}.dat", len(COLUMNS) + 1)
    time = samples[:, 0]
    record = {column: samples[:, k + 1] for k, column in enumerate(COLUMNS)}
    output = record["rfout"]
    start = T_RF + T_SETTLE
    if time[-1] < start + ENVELOPES / SPACING * (1 - 1e-9):
        raise MeasureError(f"the two-tone record stops at {time[-1] * 1e6:.5f} us, before its last envelope")
    inside = time >= start - 1e-9
    low, high = FREQUENCY - SPACING / 2, FREQUENCY + SPACING / 2
    rising = two_tone(time[inside], output[inside], low, high, ENVELOPES)
    falling = two_tone(time[inside], output[inside], high, low, ENVELOPES)
    if any(not math.isclose(rising[name], falling[name], rel_tol=1e-9) for name in rising):
        raise MeasureError("the two-tone figures depend on the order in which the tones are given")

    # the second envelope alone, against both, shows whether the record has settled
    late = time >= start + (ENVELOPES - 1) / SPACING - 1e-9
    settled = two_tone(time[late], output[late], low, high, 1)
    slow = {node: envelope_response(time[inside], record[node][inside]) for node in SLOW_NODES}
    return worse_imd3_dbc(rising), total_dbm(rising), worse_imd3_dbc(settled), slow


def envelope_response(time, values):
    """Ripple (mV) of a bias node at the tone spacing, and the corner (MHz) of
    a first-order lag that would give its phase against the drive's envelope.
    The tones start in sine phase at T_RF, so the drive's power envelope goes
    as 1 + cos(2 pi spacing (t - T_RF))."""
    response = phasor(time - T_RF, values, SPACING, ENVELOPES)
    angle = math.degrees(np.angle(response))
    lag = 180 - angle if abs(angle) > 90 else -angle
    lag = (lag + 180) % 360 - 180
    corner = SPACING / math.tan(math.radians(lag)) / 1e6 if lag > 0 else math.inf
    return 1e3 * abs(response), corner


def total_dbm(found):
    return float(dbm((found["tone_low"] ** 2 + found["tone_high"] ** 2) / (2 * OHMS)))


def write_tables(folder, table, model):
    with open(folder / "model_levels.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["pavail_dbm", "pout_dbm", "phase_deg", "model_pout_dbm", "model_phase_deg"])
        fitted, phase = model.single_tone(table["pavail_dbm"])
        for row in zip(table["pavail_dbm"], table["pout_dbm"], np.degrees(table["phase_rad"]), fitted, phase):
            writer.writerow([f"{value:.5g}" for value in row])

    with open(folder / "model_curve.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["pavail_dbm", "pout_dbm", "phase_deg"])
        drive = np.arange(PLAN[0], PLAN[-1] + 0.01, 0.25)
        for row in zip(drive, *model.single_tone(drive)):
            writer.writerow([f"{value:.5g}" for value in row])

    with open(folder / "model_imd3.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["total_output_dbm", "tone_input_dbm", "imd3_dbc"])
        for total in np.arange(-4.0, 14.01, 0.5):
            try:
                tone_input, imd3 = model.at_total_output(total)
            except ModelError:
                continue
            writer.writerow([f"{total:.2f}", f"{tone_input:.4f}", f"{imd3:.3f}"])


def main():
    conditions = Conditions()
    code = int(round(trim(conditions)["code"]))
    print(f"trim_code = {code}")

    # single-tone sweep and fit
    table, model = fit(conditions, code)
    power_error, phase_error = model.residuals()
    print(f"gain_lin_db = {20 * math.log10(abs(model.coefficients[0])):.4f}")
    print(f"fit_power_db = {np.max(np.abs(power_error)):.4f}")
    print(f"fit_phase_deg = {np.max(np.abs(phase_error)):.4f}")
    write_tables(conditions.folder, table, model)

    # model IMD3 at the specification's output levels
    for name, total in TOTALS_DBM.items():
        tone_input, imd3 = model.at_total_output(total)
        print(f"{name}_tone_dbm = {tone_input:.4f}")
        print(f"{name}_dbc = {imd3:.4f}")

    # transistors against the model at 8 dBm total
    if conditions.corner in TWO_TONE_CORNERS and not HIGH_POWER:
        tone_input, _ = model.at_total_output(TOTALS_DBM["imd3_8dbm"])
        imd3, total, settled, slow = transistors(conditions, code, tone_input)
        predicted = model.at_total_output(total)[1]
        print(f"two_tone_total_dbm = {total:.4f}")
        print(f"two_tone_imd3_dbc = {imd3:.4f}")
        print(f"two_tone_settling_db = {settled - imd3:.4f}")
        print(f"model_imd3_dbc = {predicted:.4f}")
        print(f"imd3_err_db = {abs(predicted - imd3):.4f}")
        for node, (ripple, corner) in slow.items():
            print(f"{node}_ripple_mv = {ripple:.4f}")
            if math.isfinite(corner):
                print(f"{node}_corner_mhz = {corner:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, ModelError) as error:
        sys.exit(f"model: {error}")
