#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py    parallel fingers of an extraction as one device
# ------------------------------------------------------------------------------
"""Usage: python3 tools/merge_fingers.py EXTRACTED MERGED

Magic extracts every finger of a multi-finger transistor as a device of its
own. Fingers of one model, length and finger width on the same four nets are
parallel, so they are written as one device: a finger of their average width
and junctions, with mult and m set to their number. Every capacitor and resistor is
kept as extracted. The model bin, chosen per finger, is unchanged, and the
threshold mismatch of the kit's models falls as one over the square root of
the total width, so the merged device draws the spread of its fingers'
average."""

import re
import sys
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")
KEPT = re.compile(r"^[XxCcRr]\S*\s")


class MergeError(Exception):
    pass


def cards(text):
    """Cards with continuation lines joined, comments and blank lines dropped."""
    joined = []
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise MergeError(f"line {number}: a continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line.lstrip()[1:])
        else:
            joined.append((number, line.strip()))
    return joined


def transistor(number, card):
    """(name, [d, g, s, b], model, {parameter: value}) of a MOS card, or None."""
    words = card.split()
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or "fet" not in positional[-1]:
        return None
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            try:
                values[key.lower()] = float(value)
            except ValueError:
                raise MergeError(f"line {number}: {word} is not a number") from None
    missing = [key for key in ("w", "l", *JUNCTIONS) if key not in values]
    if missing:
        raise MergeError(f"line {number}: {words[0]} has no {', '.join(missing)}")
    return words[0], positional[:4], positional[4], values


# ------------------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------------------
def merge(text):
    """The netlist with parallel fingers merged, and the device counts before and after."""
    lines, groups, inside = [], {}, False
    before = 0
    for number, card in cards(text):
        head = card.split()[0].lower()
        if head == ".subckt":
            if inside:
                raise MergeError(f"line {number}: a subcircuit inside another")
            inside, groups = True, {}
            lines.append(card)
        elif head == ".ends":
            if not inside:
                raise MergeError(f"line {number}: .ends with no subcircuit")
            lines += [write(*group) for group in groups.values()]
            lines.append(card)
            inside = False
        elif head == ".end":
            lines.append(card)
        elif inside and (found := transistor(number, card)):
            name, (drain, gate, source, body), model, values = found
            if values.get("nf", 1) != 1:
                raise MergeError(f"line {number}: {name} already has fingers")
            before += 1
            flipped = drain > source
            key = (model, values["l"], values["w"], min(drain, source), max(drain, source), gate, body)
            if flipped:
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            empty = {"l": values["l"], "nf": 0.0, "w": 0.0} | dict.fromkeys(JUNCTIONS, 0.0)
            group = groups.setdefault(key, [name, [min(drain, source), gate, max(drain, source), body], model, empty])
            total = group[3]
            total["nf"] += 1
            for sum_key in ("w", *JUNCTIONS):
                total[sum_key] += values[sum_key]
        elif inside and KEPT.match(card + " "):
            lines.append(card)
        else:
            raise MergeError(f"line {number}: cannot read '{card[:60]}'")
    if inside:
        raise MergeError("the last subcircuit has no .ends")
    after = sum(1 for line in lines if line.startswith("X") and " m=" in line)
    return "\n".join(lines) + "\n", before, after


def write(name, nets, model, values):
    """One merged transistor card: a finger of average junctions, repeated."""
    count = values["nf"]
    finger = {"w": values["w"] / count, "l": values["l"]} | {key: values[key] / count for key in JUNCTIONS}
    fields = " ".join(f"{key}={value:.6g}" for key, value in finger.items())
    return f"{name} {' '.join(nets)} {model} {fields} mult={count:g} m={count:g}"


def main():
    if len(sys.argv) != 3:
        raise MergeError("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        raise MergeError(f"{source} is missing; run signoff extract first")
    text, before, after = merge(source.read_text())
    devices = sum(1 for line in text.split("\n") if line[:1] in "Xx")
    if devices == 0:
        raise MergeError(f"{source} holds no device")
    header = f"* {source.name} with parallel fingers merged by tools/merge_fingers.py\n"
    target.write_text(header + text)
    if before == 0:
        print(f"merge_fingers: no transistor, {devices} devices kept, {target}")
    else:
        print(f"merge_fingers: {before} fingers into {after} devices, {target}")


if __name__ == "__main__":
    try:
        main()
    except MergeError as error:
        sys.exit(f"merge_fingers: {error}")
