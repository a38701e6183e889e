#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch.py    cell current statistics over a long mismatch run
# ------------------------------------------------------------------------------
"""Usage: python3 tools/mismatch.py VALUES_CSV

Reads the per-sample values that `signoff sim ... trim --samples N` leaves in
its spec/values.csv and prints the mean, sigma and worst sample of the trimmed
and untrimmed cell current, the worst being the farthest from 18 mA."""

import csv
import statistics
import sys

TARGET_MA = 18.0
ROWS = {"iq_trim": "trimmed", "iq_pretrim": "untrimmed (code 14)"}


class MismatchError(Exception):
    pass


def read_values(path):
    """{row: [sample values]} for the rows of ROWS."""
    values = {row: [] for row in ROWS}
    try:
        with open(path, newline="") as source:
            for number, record in enumerate(csv.DictReader(source), start=2):
                if record.get("row") not in values:
                    continue
                try:
                    values[record["row"]].append(float(record["value"]))
                except (TypeError, ValueError):
                    raise MismatchError(f"{path}:{number}: '{record.get('value')}' is not a number") from None
    except FileNotFoundError:
        raise MismatchError(f"{path}: no such file") from None
    return values


def statistics_of(found):
    """(mean, sigma, worst) with the worst the farthest from the target."""
    if len(found) < 2:
        raise MismatchError(f"{len(found)} values, two or more needed")
    worst = max(found, key=lambda value: abs(value - TARGET_MA))
    return statistics.fmean(found), statistics.stdev(found), worst


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: mismatch.py VALUES_CSV")
    try:
        values = read_values(sys.argv[1])
        for row, label in ROWS.items():
            mean, sigma, worst = statistics_of(values[row])
            print(f"{label}: {len(values[row])} samples, mean {mean:.3f} mA, sigma {sigma:.3f} mA "
                  f"({100 * sigma / mean:.2f} %), worst {worst:.3f} mA ({100 * (worst / TARGET_MA - 1):+.1f} %)")
    except MismatchError as error:
        sys.exit(f"mismatch: {error}")


if __name__ == "__main__":
    main()
