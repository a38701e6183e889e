#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py    trim at 25 C, then quiescent current and its drift
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wigeon.simulate import Conditions, SimulationError, run, trim  # noqa: E402

NOMINAL_CODE = 14
TEMPERATURES = (-40.0, 105.0)
FULL_SCALE = 31

# The drift runs keep one code from power-up, so they end where the 25 C run
# would load the trimmed code.
DRIFT_TIMING = {"t_load": "20u", "t_end": "20u", "t_high": "0"}

# TRIM_DRIFT=0 leaves out the drift runs, for the long mismatch run, which
# reads only the currents at 25 C.
DRIFT = os.environ.get("TRIM_DRIFT", "1") != "0"


def main():
    conditions = Conditions()

    # search at the tester's conditions
    search = trim(conditions)
    code = int(round(search["code"]))

    # frozen code at the corner's supplies
    at_25 = run(conditions, "benches/iq.sp", "iq_25c", params={"code": code, "code_pre": NOMINAL_CODE}, temp=25.0)
    drift = {}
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


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"trim: {error}")
