#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# system.py    trim at 25 C, then power-up and rated drive
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wigeon.measure import MeasureError, phasor, power_dbm, read_wrdata  # noqa: E402
from wigeon.simulate import Conditions, SimulationError, run, trim  # noqa: E402

FREQUENCY = 2.45e9
PERIODS = 12
LOAD_OHMS = 50.0


def main():
    conditions = Conditions()

    search = trim(conditions)
    code = int(round(search["code"]))
    found = run(conditions, "benches/system.sp", "system", params={"code": code})

    # output tone over the last whole periods of the burst
    record = read_wrdata(conditions.folder / "system_rfout.dat", 2)
    amplitude = phasor(record[:, 0], record[:, 1], FREQUENCY, PERIODS)

    print(f"trim_code = {code}")
    print(f"trim_sat = {search['sat']:.0f}")
    print(f"iq_ma = {found['iq_ma']:.4f}")
    print(f"iq_after_reset_ma = {found['iq_after_reset_ma']:.4f}")
    print(f"pout_dbm = {power_dbm(abs(amplitude), LOAD_OHMS):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        sys.exit(f"system: {error}")
