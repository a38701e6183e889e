#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# imd3_scan.py    two tones on the transistors against the model
# ------------------------------------------------------------------------------
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.model import fit, transistors  # noqa: E402
from wigeon.measure import MeasureError  # noqa: E402
from wigeon.model import ModelError  # noqa: E402
from wigeon.simulate import Conditions, SimulationError, trim  # noqa: E402

TOTALS_DBM = (2.0, 5.0, 8.0, 10.0, 11.0, 12.0)
PROCESSES = 2


def main():
    conditions = Conditions()
    code = int(round(trim(conditions)["code"]))
    print(f"trim_code = {code}")
    _, model = fit(conditions, code)

    # each level's drive from the model, then two tones on the transistors
    drives = {total: model.at_total_output(total)[0] for total in TOTALS_DBM}

    def scan(total):
        return transistors(conditions, code, drives[total], name=f"two_tone_{total:g}dbm")

    with ThreadPoolExecutor(PROCESSES) as pool:
        found = dict(zip(TOTALS_DBM, pool.map(scan, TOTALS_DBM)))

    with open(conditions.folder / "imd3_scan.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["target_dbm", "tone_input_dbm", "total_output_dbm", "imd3_dbc", "model_imd3_dbc"])
        for total, (imd3, measured, _, _) in found.items():
            predicted = model.at_total_output(measured)[1]
            writer.writerow([f"{total:g}", f"{drives[total]:.4f}", f"{measured:.4f}", f"{imd3:.3f}",
                             f"{predicted:.3f}"])
            label = f"{total:g}".replace(".", "p")
            print(f"imd3_{label}dbm_dbc = {imd3:.4f}")
            print(f"imd3_{label}dbm_err_db = {abs(predicted - imd3):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, ModelError) as error:
        sys.exit(f"imd3_scan: {error}")
