#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_open.py    trim with ITRIM open, SAT and 1.8 V device stress
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wigeon.measure import MeasureError, read_wrdata  # noqa: E402
from wigeon.netlist import NetlistError, devices, subcircuits, vector  # noqa: E402
from wigeon.simulate import TESTER, Conditions, SimulationError, compose, require, run_text  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KINDS = ("nfet_01v8", "pfet_01v8")

# top instance of the trim deck
TOP = ("wigeon_pa", ["rfin", "rfout", "vpa", "vdd", "0", "itrim_pin", "clk", "rst_n", "trim_en", "hp_en",
                     "code_in4", "code_in3", "code_in2", "code_in1", "code_in0",
                     "code4", "code3", "code2", "code1", "code0", "done", "sat"])


def main():
    conditions = Conditions()
    library = subcircuits(sorted((ROOT / "spice").glob("*.spice")))
    found = devices(library, TOP[0], TOP[1], KINDS, "xpa")
    if not found:
        raise NetlistError("no 1.8 V device found below wigeon_pa")
    nets = sorted({net for _path, _cell, terminals in found for net in terminals if vector(net)})

    # the search deck with ITRIM open, saving every 1.8 V device terminal
    text = compose(conditions, "benches/trim_search.sp", params=TESTER | {"itrim": 0}, temp=TESTER["temp"])
    saves = "\n".join(f".save {vector(net)}" for net in nets)
    dump = "wrdata trim_open_nets.dat " + " ".join(vector(net) for net in nets)
    for anchor in ("\n.tran ", "\nrun\n"):
        if anchor not in text:
            raise SimulationError(f"the search deck has no {anchor.strip()} line to extend")
    text = text.replace("\n.tran ", f"\n{saves}\n.tran ", 1).replace("\nrun\n", f"\nrun\n{dump}\n", 1)
    result = run_text(conditions, text, "trim_open")
    require(result, ("code", "done", "sat"), "the search")

    record = read_wrdata(conditions.folder / "trim_open_nets.dat", 2 * len(nets))
    waves = {net: record[:, 2 * index + 1] for index, net in enumerate(nets)}
    waves.update({net: None for _path, _cell, terminals in found for net in terminals if not vector(net)})
    worst, where, pair = 0.0, "", ""
    for path, _cell, terminals in found:
        for first in range(4):
            for second in range(first + 1, 4):
                one, two = waves[terminals[first]], waves[terminals[second]]
                if one is None and two is None:
                    continue
                stress = np.abs((0 if one is None else one) - (0 if two is None else two)).max()
                if stress > worst:
                    worst, where, pair = float(stress), path, f"{terminals[first]} to {terminals[second]}"

    print(f"open_code = {result['code']:.0f}")
    print(f"open_done = {result['done']:.0f}")
    print(f"open_sat = {result['sat']:.0f}")
    print(f"devices_1v8 = {len(found)}")
    print(f"worst 1.8 V pair: {where}, {pair}")
    print(f"vpk_1v8_v = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, NetlistError) as error:
        sys.exit(f"trim_open: {error}")
