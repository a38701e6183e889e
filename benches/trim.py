#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py    trim at 25 C, then quiescent current and its drift
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wigeon.simulate import TESTER, Conditions, SimulationError, require, run, trim  # noqa: E402

NOMINAL_CODE = 14
TEMPERATURES = (-40.0, 105.0)
FULL_SCALE = 31
FIXED_UNITS = 29
TARGET_MA = 18.0
TESTER_UA = 90.0

# The drift runs keep one code from power-up, so they end where the 25 C run
# would load the trimmed code.
DRIFT_TIMING = {"t_load": "20u", "t_end": "20u", "t_high": "0"}

# TRIM_DRIFT=0 leaves out the drift runs, for the long mismatch run, which
# reads only the currents at 25 C. The drift row reads ten samples, so the
# samples past those skip the drift runs too.
DRIFT_SAMPLES = 10
SEED = os.environ.get("SIGNOFF_SEED", "")
DRIFT = os.environ.get("TRIM_DRIFT", "1") != "0" and int(SEED or 0) <= DRIFT_SAMPLES

# The centring and line runs need only the nominal part, which signoff hands
# over with SIGNOFF_SEED empty. Mismatch samples skip them to keep CI's CPU
# time down.
NOMINAL = SEED in ("", "0")


def centring(conditions, code):
    """The chain's error before rounding, from the tester current at which the
    comparator flips with the code held, and the rounding apart."""
    found = run(conditions, "benches/flip.sp", "flip", params=TESTER | {"code": code, "itrim": f"{TESTER_UA}u"},
                temp=TESTER["temp"])
    require(found, ("flip_ua", "iq_ma"), "flip: the deck")
    return centre(found["flip_ua"], found["iq_ma"], code)


def centre(flip_ua, iq_ma, code):
    """The cell current that the tester current would give with a continuous
    code, from the flip current and the cell current at the held code."""
    # ICOPY carries half a step less than its share during the search
    units = 2 * (FIXED_UNITS + code)
    share_ua = flip_ua * units / (units - 1)
    centre_ma = iq_ma * TESTER_UA / share_ua
    return {"iq_flip_ua": flip_ua,
            "iq_centre_ma": centre_ma,
            "iq_centre_pct": 100.0 * (centre_ma / TARGET_MA - 1),
            "iq_rounding_pct": 100.0 * (iq_ma / centre_ma - 1),
            "iq_half_step_pct": 100.0 / units}


def line(conditions, code):
    """The worst change of the frozen-code current from the tester's supplies
    to the four rail extremes, at 25 C."""
    found = run(conditions, "benches/line.sp", "line", params=TESTER | {"code": code}, temp=TESTER["temp"])
    corners = ("line_low_low_pct", "line_low_high_pct", "line_high_low_pct", "line_high_high_pct")
    require(found, corners, "line: the deck")
    return {figure: found[figure] for figure in corners} | {"iq_line_pct": worst(found[f] for f in corners)}


def worst(changes):
    """The change of largest magnitude, with its sign."""
    return max(changes, key=abs)


def main():
    conditions = Conditions()

    # search at the tester's conditions
    search = trim(conditions)
    code = int(round(search["code"]))

    # frozen code at the corner's supplies
    at_25 = run(conditions, "benches/iq.sp", "iq_25c", params={"code": code, "code_pre": NOMINAL_CODE}, temp=25.0)
    drift = {}
    nominal = centring(conditions, code) | line(conditions, code) if NOMINAL else {}
    for temp in TEMPERATURES if DRIFT else ():
        found = run(conditions, "benches/iq.sp", f"iq_{temp:+.0f}c",
                    params={"code": code, "code_pre": code} | DRIFT_TIMING, temp=temp)
        drift[temp] = 100.0 * (found["iq_ma"] - at_25["iq_ma"]) / at_25["iq_ma"]

    print(f"trim_code = {code}")
    print(f"trim_sat = {search['sat']:.0f}")
    print(f"codes_left = {min(code, FULL_SCALE - code)}")
    print(f"iq_ma = {at_25['iq_ma']:.4f}")
    print(f"iq_pretrim_ma = {at_25['iq_pre_ma']:.4f}")
    print(f"iq_hp_ma = {at_25['iq_hp_ma']:.4f}")
    print(f"body_offset_mv = {at_25['body_offset_mv']:.3f}")
    print(f"idnw_ua = {at_25['idnw_ua']:.4f}")
    for temp, percent in drift.items():
        print(f"iq_drift_{'cold' if temp < 25 else 'hot'}_pct = {percent:.3f}")
    if drift:
        print(f"iq_drift_pct = {max(drift.values(), key=abs):.3f}")
    for name, value in nominal.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"trim: {error}")
