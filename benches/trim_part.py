#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_part.py    production trim and retest of one part
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from wigeon.simulate import Conditions, SimulationError, run, trim  # noqa: E402
from wigeon.tester import (PartError, drift_pct, part_name, read_fuses, verdict, worst,  # noqa: E402
                           write_fuses, write_record)

PARTS = ROOT / "build" / "tester"
COLD = -40.0
HOT = 105.0


def main():
    conditions = Conditions()
    if not conditions.seed:
        raise SimulationError("a part is a mismatch sample; run this bench with --samples")
    place = PARTS / part_name(conditions.corner, conditions.seed)

    # search at the tester's conditions, code blown into the fuse map
    search = trim(conditions, need_done=False)
    write_fuses(place.with_suffix(".fuses"), int(round(search["code"])), conditions.corner,
                int(conditions.seed), search["done"] > 0.5, search["sat"] > 0.5)
    fuses = read_fuses(place.with_suffix(".fuses"))

    # Retest with the fused code at the corner's supplies. The part is judged
    # at 25 C, where the trimmed current is specified, and the corner's own
    # temperature only shows the drift.
    currents = {}
    for temp in dict.fromkeys((25.0, conditions.temp, COLD, HOT)):
        found = run(conditions, "benches/iq.sp", f"iq_{temp:+.0f}c",
                    params={"code": fuses["code"], "code_pre": fuses["code"]}, temp=temp)
        currents[temp] = found["iq_ma"]
    write_record(place.with_suffix(".record"),
                 {"vdd": conditions.vdd, "vpa": conditions.vpa, "temp": 25.0,
                  "iq_ma": currents[25.0], "iq_25c_ma": currents[25.0],
                  "iq_cold_ma": currents[COLD], "iq_hot_ma": currents[HOT]})

    drift = [drift_pct(currents[temp], currents[25.0]) for temp in (COLD, HOT)]
    print(f"trim_code = {fuses['code']}")
    print(f"trim_done = {fuses['done']}")
    print(f"trim_sat = {fuses['sat']}")
    print(f"iq_ma = {currents[25.0]:.4f}")
    print(f"iq_corner_temp_ma = {currents[conditions.temp]:.4f}")
    print(f"iq_drift_cold_pct = {drift[0]:.3f}")
    print(f"iq_drift_hot_pct = {drift[1]:.3f}")
    print(f"iq_drift_pct = {worst(drift):.3f}")
    print(f"part_pass = {int(not verdict(currents[25.0], fuses['done'], fuses['sat']))}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, PartError) as error:
        sys.exit(f"trim_part: {error}")
