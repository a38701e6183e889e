#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# body_compare.py    self-biased against body-tied cell, table and plots
# ------------------------------------------------------------------------------
"""Usage: python3 tools/body_compare.py SIGNOFF_BUILD OUT_FOLDER

Reads the sweep and model runs that `make body-compare` leaves under
SIGNOFF_BUILD (build/signoff) as DESIGN.BENCH, prints the figures of both
designs side by side and draws body_bias_CORNER.png into OUT_FOLDER."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.sweep_post import QUIET, T_RF, mean, read_record, window  # noqa: E402
from tools.plots import PlotError, limit, read_limits, write_png  # noqa: E402
from wigeon.simulate import figures  # noqa: E402
from wigeon.measure import MeasureError  # noqa: E402

LIMITS = ROOT / "signoff/wigeon_pa.limits.toml"
GENERATOR = "tools/body_compare.py"
CORNERS = ("tt", "ss_hot")
BENCHES = ("sweep", "model")

# run folder prefix, label and colour of each design
DESIGNS = {
    "self_biased": ("self-biased (4 kOhm to drain)", "tab:blue"),
    "body_tied":   ("body on VSS",                   "tab:orange"),
}

SIZE = (5.0, 5.6)
DPI = 100
TEXT = 7
JOIN_DB = 3.0
DIP_DB = 1.0


class CompareError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def printed(folder):
    """Figures that a command bench printed, as name = number lines."""
    log = folder / "command.log"
    if not log.exists():
        raise CompareError(f"{log}: no such file (run make body-compare)")
    return figures(log.read_text(errors="replace"))


def schematic(folder):
    """True when every block of the run is a schematic."""
    cells = folder / "cells.spice"
    if not cells.exists():
        raise CompareError(f"{cells}: no such file (run make body-compare)")
    return not re.search(r"^\* pa_core, extracted by", cells.read_text(errors="replace"), re.M)


def need(figures, names, folder):
    missing = [name for name in names if name not in figures]
    if missing:
        raise CompareError(f"{folder / 'command.log'}: no {', '.join(missing)}")


@dataclass
class Design:
    name: str
    corner: str
    sweep: Path
    model: Path
    figures: dict
    levels: dict
    imd3: dict

    @classmethod
    def read(cls, build, name, corner):
        folders = {bench: build / f"{name}.{bench}" / "spec" / bench / corner for bench in BENCHES}
        for folder in folders.values():
            if not schematic(folder):
                raise CompareError(f"{folder} simulated an extracted pa_core, the comparison needs --schematic")
        sweep, model = (printed(folders[bench]) for bench in BENCHES)
        need(sweep, ("trim_code", "gain_lin_db", "psat_dbm", "pae_sat_pct", "ampm_deg", "iq_ma",
                     "pin_0dbm_dbm", "pin_1db_dbm"), folders["sweep"])
        need(model, ("trim_code", "imd3_8dbm_dbc", "imd3_11dbm_dbc"), folders["model"])
        figures = sweep | {"model_" + key: value for key, value in model.items()} | quiescent(folders["sweep"])
        return cls(name, corner, folders["sweep"], folders["model"], figures,
                   table(folders["sweep"] / "sweep_levels.csv"), table(folders["model"] / "model_imd3.csv"))

    @property
    def label(self):
        return DESIGNS[self.name][0]

    @property
    def color(self):
        return DESIGNS[self.name][1]

    def runs(self):
        return [f"{self.name}.{bench}" for bench in BENCHES]


def table(path):
    if not path.exists():
        raise CompareError(f"{path}: no such file")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 2:
        raise CompareError(f"{path}: fewer than two rows")
    return {name: np.asarray(data[name], dtype=float) for name in data.dtype.names}


def quiescent(folder):
    """Gate, body and drain of the common-source halves before the drive."""
    record = read_record(folder / "sweep_levels.dat")
    quiet = window(record, T_RF - QUIET, T_RF - 1e-9)
    return {
        "vg_q_v": (mean(quiet, quiet["inp"]) + mean(quiet, quiet["inn"])) / 2,
        "vb_q_v": (mean(quiet, quiet["bp"]) + mean(quiet, quiet["bn"])) / 2,
        "vd_q_v": (mean(quiet, quiet["dp"]) + mean(quiet, quiet["dn"])) / 2,
    }


# ------------------------------------------------------------------------------
# gm3 null
# ------------------------------------------------------------------------------
def dip(imd3):
    """Deepest local minimum of the model's IMD3 against total output, as
    (output dBm, dBc), when it lies at least DIP_DB below the curve on both
    sides. None when the curve has no such dip."""
    output, value = imd3["total_output_dbm"], imd3["imd3_dbc"]
    best = None
    for index in range(1, value.size - 1):
        if not (value[index] < value[index - 1] and value[index] <= value[index + 1]):
            continue
        if min(value[:index].max(), value[index + 1:].max()) - value[index] < DIP_DB:
            continue
        if best is None or value[index] < value[best]:
            best = index
    return None if best is None else (float(output[best]), float(value[best]))


def null_text(design):
    found = dip(design.imd3)
    output = design.imd3["total_output_dbm"]
    if found is None:
        return f"none, {output[0]:g} to {output[-1]:g} dBm"
    return f"{found[1]:.1f} dBc at {found[0]:g} dBm"


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
def corner_text(corner):
    for row in read_limits()["corner"]:
        if row["name"] == corner:
            vpa = row.get("params", {}).get("vpa")
            return f"{corner} (VPA {vpa:g} V, VDD {row['vdd']:g} V, {row['temp']:g} C)"
    raise CompareError(f"{LIMITS.name} has no corner {corner}")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
ROWS = (
    ("AM-PM, 0 dBm out to P1dB (deg)",     "ampm_deg",             "{:.2f}"),
    ("IMD3 at 8 dBm total, model (dBc)",   "model_imd3_8dbm_dbc",  "{:.1f}"),
    ("IMD3 at 11 dBm total, model (dBc)",  "model_imd3_11dbm_dbc", "{:.1f}"),
    ("Psat (dBm)",                         "psat_dbm",             "{:.2f}"),
    ("PAE at saturation (%)",              "pae_sat_pct",          "{:.1f}"),
    ("Small-signal gain (dB)",             "gain_lin_db",          "{:.2f}"),
    ("Trim code, sweep and model",         None,                   None),
    ("Quiescent cell current (mA)",        "iq_ma",                "{:.2f}"),
    ("CS gate, quiescent (V)",             "vg_q_v",               "{:.3f}"),
    ("CS body, quiescent (V)",             "vb_q_v",               "{:.3f}"),
    ("CS drain, quiescent (V)",            "vd_q_v",               "{:.3f}"),
    ("Two tones on transistors, 8 dBm (dBc)", "model_two_tone_imd3_dbc", "{:.1f}"),
    ("Model against transistors (dB)",     "model_imd3_err_db",    "{:.2f}"),
)


def cell(design, key, form):
    if key is None:
        return f"{design.figures['trim_code']:.0f}, {design.figures['model_trim_code']:.0f}"
    if key not in design.figures:
        return "not run"
    return form.format(design.figures[key])


def print_table(designs):
    heads = [f"{design.label.split(' (')[0]}, {design.corner}" for design in designs]
    lines = [[name] + [cell(design, key, form) for design in designs] for name, key, form in ROWS]
    lines.append(["IMD3 dip (gm3 null), model"] + [null_text(design) for design in designs])
    widths = [max(len(row[k]) for row in lines + [["Figure"] + heads]) for k in range(len(heads) + 1)]

    def row(values):
        return "  ".join(f"{value:<{widths[0]}}" if k == 0 else f"{value:>{widths[k]}}"
                         for k, value in enumerate(values))

    print(row(["Figure"] + heads))
    print(row(["-" * width for width in widths]))
    for values in lines:
        print(row(values))
    print("Runs (schematic, signoff sim --schematic --samples 0): "
          + ", ".join(f"{run} at {design.corner}" for design in designs for run in design.runs()))


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def simulated(axes, drive, values, label, color):
    """Simulated levels as markers, joined only where at most JOIN_DB apart."""
    axes.plot(drive, values, linestyle="none", marker="o", markersize=4, color=color, label=label)
    breaks = np.flatnonzero(np.diff(drive) > JOIN_DB) + 1
    for x, y in zip(np.split(drive, breaks), np.split(values, breaks)):
        if x.size > 1:
            axes.plot(x, y, "-", color=color, linewidth=1)


def relative_phase(design):
    drive = design.levels["pavail_dbm"]
    phase = np.unwrap(design.levels["phase_deg"], period=360)
    return phase - np.interp(design.figures["pin_0dbm_dbm"], drive, phase)


def imd3_panel(axes, designs):
    row = limit("model.imd3_11dbm_dbc")
    total = float(re.search(r"([0-9.]+) dBm", row["about"])[1])
    for design in designs:
        at_8, at_11 = (design.figures[f"model_imd3_{level}dbm_dbc"] for level in (8, 11))
        axes.plot(design.imd3["total_output_dbm"], design.imd3["imd3_dbc"], color=design.color, linewidth=1.2,
                  label=f"{design.label}, model ({at_8:.1f} and {at_11:.1f} dBc at 8 and 11 dBm)")
        axes.plot([8.0, 11.0], [at_8, at_11], marker="s", markersize=3, color=design.color, linestyle="none")
        if "model_two_tone_imd3_dbc" in design.figures:
            axes.plot(design.figures["model_two_tone_total_dbm"], design.figures["model_two_tone_imd3_dbc"],
                      marker="D", markersize=5, markerfacecolor="none", color=design.color, linestyle="none",
                      label=f"{design.label}, two tones on transistors")

    # limit as a bar at its output level, the allowed side below it
    axes.plot([total - 0.6, total + 0.6], [row["max"]] * 2, color="tab:red", linewidth=2)
    axes.annotate("", (total, row["max"] - 5), (total, row["max"]),
                  arrowprops={"arrowstyle": "->", "color": "tab:red", "linewidth": 0.9})
    axes.annotate(f"limit {row['max']:g} {row['unit']}\nat {total:g} dBm", (total, row["max"]), xytext=(8, -14),
                  textcoords="offset points", ha="left", fontsize=TEXT - 1, color="tab:red")
    axes.set_xlabel("total two-tone output power (dBm)", fontsize=TEXT + 1)
    axes.set_ylabel("IMD3 (dBc)", fontsize=TEXT + 1)


def ampm_panel(axes, designs):
    row = limit("sweep.ampm_deg")
    for design in designs:
        phase = relative_phase(design)
        simulated(axes, design.levels["pavail_dbm"], phase,
                  f"{design.label}, AM-PM {design.figures['ampm_deg']:.2f} deg", design.color)
        axes.axvline(design.figures["pin_1db_dbm"], color=design.color, linestyle=":", linewidth=0.9)
    axes.plot([], [], color="0.3", linestyle=":", linewidth=0.9, label="1 dB compression drive")
    axes.plot([], [], linestyle="none", label=f"AM-PM limit {row['max']:g} {row['unit']}, off scale")
    axes.set_xlabel("available input power (dBm)", fontsize=TEXT + 1)
    axes.set_ylabel("phase change from 0 dBm out (deg)", fontsize=TEXT + 1)


def plot(designs, corner, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
        axes.tick_params(labelsize=TEXT)
    imd3_panel(top, designs)
    ampm_panel(bottom, designs)
    for axes in (top, bottom):
        axes.legend(fontsize=TEXT - 1, framealpha=0.85, loc="best")

    codes = ", ".join(f"{design.label.split(' (')[0]} code {design.figures['trim_code']:.0f}" for design in designs)
    runs = ", ".join(run for design in designs for run in design.runs())
    top.set_title(f"Body bias at {corner_text(corner)}, schematic\n{codes}\n"
                  f"runs self_biased and body_tied, sweep and model, signoff sim --schematic",
                  fontsize=TEXT + 1, loc="left")

    sources = [path for design in designs for path in
               (design.sweep / "sweep_levels.csv", design.sweep / "command.log",
                design.model / "model_imd3.csv", design.model / "command.log")]
    path = out / f"body_bias_{corner}.png"
    write_png(figure, path, GENERATOR, sources, f"generated by {GENERATOR} from the runs {runs} at {corner}, schematic")
    print(f"body_compare: {path}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    build, out = Path(sys.argv[1]), Path(sys.argv[2])
    designs = [Design.read(build, name, corner) for corner in CORNERS for name in DESIGNS]
    print_table(designs)
    for corner in CORNERS:
        plot([design for design in designs if design.corner == corner], corner, out)


if __name__ == "__main__":
    try:
        main()
    except (CompareError, PlotError, MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"body_compare: {error}")
