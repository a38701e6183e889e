#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sweep.py    trim, coarse sweep, then levels placed on the curve
# ------------------------------------------------------------------------------
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.sweep_post import (COARSE_DRIVES, COARSE_PERIODS, COARSE_RAISE_DB, LEVEL_PERIODS,  # noqa: E402
                                 SATURATION_DB, analyse, coarse_table, compression_db, estimates, place_levels, raised)
from wigeon.measure import MeasureError  # noqa: E402
from wigeon.simulate import Conditions, SimulationError, compose, run_text, trim  # noqa: E402

DECK = "benches/sweep.sp"
RECORD = "wrdata sweep_levels.dat"

# SWEEP_TIGHT=1 repeats the placed run with a step limit ten times shorter
# and reltol a hundred times lower, to show that the figures have converged.
TIGHTEN = 10

# The coarse run only places the levels, so it runs at four times the step
# limit, which halves the sweep's time on the extracted cell.
COARSE_TIGHTEN = 0.25
COMPARED = {"ampm_deg": "ampm_change_deg", "psat_dbm": "psat_change_db", "pae_sat_pct": "pae_change_pct"}


def drives(levels):
    return {f"drive{k}": level for k, level in enumerate(levels, start=1)}


# The mode is the bench's argument, standard unless "high" is given. The
# high-power mode saturates at a higher drive, so its coarse plan starts higher.
HIGH_POWER = sys.argv[1:] == ["high"]
HIGH_POWER_OFFSET_DB = 9.0


def sweep(conditions, name, code, levels, tighten=1, periods=LEVEL_PERIODS):
    """One run of the deck, which writes its record under the run's own name."""
    params = {"code": code, "tighten": tighten, "periods": periods, "hp": int(HIGH_POWER)} | drives(levels)
    text = compose(conditions, DECK, params=params)
    if text.count(RECORD) != 1:
        raise SimulationError(f"{DECK} must write its record once, as {RECORD}")
    begun = time.monotonic()
    run_text(conditions, text.replace(RECORD, f"wrdata {name}.dat"), name, minutes=30)
    return conditions.folder / f"{name}.dat", time.monotonic() - begun


def main():
    conditions = Conditions()
    code = int(round(trim(conditions)["code"]))
    print(f"trim_code = {code}")

    # coarse run, raised once where the compression is soft
    plan = [drive + HIGH_POWER_OFFSET_DB * HIGH_POWER for drive in COARSE_DRIVES]
    coarse, seconds = sweep(conditions, "sweep_coarse", code, plan, tighten=COARSE_TIGHTEN,
                            periods=COARSE_PERIODS)
    table = coarse_table(coarse)
    raise_db = 0.0
    if compression_db(table) < SATURATION_DB:
        print(f"coarse_compression_db = {compression_db(table):.4f}")
        plan = raised(plan)
        raise_db = COARSE_RAISE_DB
        coarse, more = sweep(conditions, "sweep_coarse_raised", code, plan, tighten=COARSE_TIGHTEN,
                             periods=COARSE_PERIODS)
        seconds += more
        table = coarse_table(coarse)
        if compression_db(table) < SATURATION_DB:
            raise MeasureError(f"the gain falls only {compression_db(table):.2f} dB by the raised coarse "
                               f"plan's top level of {plan[-1]:.1f} dBm, and {SATURATION_DB:g} dB is needed")
    estimate = estimates(table)
    for name, value in estimate.items():
        print(f"coarse_{name} = {value:.4f}")
    print(f"coarse_raise_db = {raise_db:.1f}")
    print(f"coarse_seconds = {seconds:.1f}")

    # placed run
    levels = place_levels(**estimate)
    placed, seconds = sweep(conditions, "sweep_levels", code, levels)
    found = analyse(placed, high_power=HIGH_POWER)
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    print(f"placed_seconds = {seconds:.1f}")

    if os.environ.get("SWEEP_TIGHT") == "1":
        tight, seconds = sweep(conditions, "sweep_tight", code, levels, tighten=TIGHTEN)
        closer = analyse(tight, high_power=HIGH_POWER)
        for name, change in COMPARED.items():
            print(f"tight_{name} = {closer[name]:.5g}")
            print(f"{change} = {closer[name] - found[name]:.4f}")
        print(f"tight_seconds = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        sys.exit(f"sweep at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}: {error}")
