#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_report.py    tester sheet and verdict of one trimmed part
# ------------------------------------------------------------------------------
"""Usage: python3 tools/trim_report.py CORNER DRAW [FOLDER]

Prints the fuse map and retest of the first sample of a draw, as left in
FOLDER (build/tester) by the trim_part bench, and exits 1 when the part fails."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wigeon.tester import (HIGH_MA, LOW_MA, PartError, drift_pct, first_sample, part_name,  # noqa: E402
                           read_fuses, read_record, verdict, worst)


def sheet(fuses, record):
    """The printed lines and the verdict of one part."""
    drift = {temp: drift_pct(record[name], record["iq_25c_ma"])
             for temp, name in ((-40, "iq_cold_ma"), (105, "iq_hot_ma"))}
    reasons = verdict(record["iq_ma"], fuses["done"], fuses["sat"])
    rows = [
        ("Corner, sample", f"{fuses['corner']}, {fuses['seed']}"),
        ("Code (CODE_IN[4:0])", f"{fuses['code']} ({fuses['code']:05b})"),
        ("DONE, SAT", f"{fuses['done']}, {fuses['sat']}"),
        (f"Cell current, {record['temp']:g} C, VDD {record['vdd']:g} V, VPA {record['vpa']:g} V",
         f"{record['iq_ma']:.3f} mA (limits {LOW_MA} to {HIGH_MA})"),
        *[("Cell current, 25 C", f"{record['iq_25c_ma']:.3f} mA")] * (record["temp"] != 25),
        ("Cell current, -40 C", f"{record['iq_cold_ma']:.3f} mA ({drift[-40]:+.2f} % from 25 C)"),
        ("Cell current, 105 C", f"{record['iq_hot_ma']:.3f} mA ({drift[105]:+.2f} % from 25 C)"),
        ("Worst drift, -40 to 105 C", f"{worst(list(drift.values())):+.2f} %"),
    ]
    width = max(len(name) for name, _ in rows)
    lines = [f"{name:<{width}}  {value}" for name, value in rows]
    lines.append("PASS" if not reasons else "FAIL: " + "; ".join(reasons))
    return lines, not reasons


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    corner, draw = sys.argv[1], sys.argv[2]
    folder = Path(sys.argv[3] if len(sys.argv) == 4 else "build/tester")
    if not draw.isdigit():
        raise PartError(f"the draw must be a whole number, not '{draw}'")
    place = folder / part_name(corner, first_sample(int(draw)))

    fuses = read_fuses(place.with_suffix(".fuses"))
    record = read_record(place.with_suffix(".record"))
    if fuses["corner"] != corner:
        raise PartError(f"{place.with_suffix('.fuses')} was blown at {fuses['corner']}, not {corner}")
    lines, passed = sheet(fuses, record)
    print(f"Fuse map: {place.with_suffix('.fuses')}")
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PartError as error:
        sys.exit(f"trim_report: {error}")
