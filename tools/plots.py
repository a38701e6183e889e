#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py    datasheet curves from the sign-off runs
# ------------------------------------------------------------------------------
"""Usage: python3 tools/plots.py SIGNOFF_BUILD OUT_FOLDER

Reads the runs that `signoff run` or `signoff sim` left under SIGNOFF_BUILD
(build/signoff) and draws the datasheet's curves into OUT_FOLDER. Where both
kinds of run hold a bench at a corner, the newer is drawn."""

import csv
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.sparam_post import FREQUENCY  # noqa: E402
from benches.trim import NOMINAL_CODE  # noqa: E402
from wigeon.simulate import figures  # noqa: E402

LIMITS = ROOT / "signoff/wigeon_pa.limits.toml"
OWN_ROWS = ROOT / "signoff/wigeon_pa.toml"
SYSTEM_DECK = ROOT / "benches/system.sp"
CONFIG = "wigeon_pa"
GENERATOR = "tools/plots.py"

SIZE = (5.0, 3.4)
DPI = 100
TEXT = 7

# Level tables are sparse, so a line joins two levels only when they lie at
# most this far apart, and wider gaps show as markers alone.
JOIN_DB = 3.0

# Corners drawn one plot each. The drive sweep is drawn at typical and at the
# corner with the least output power, AM-PM and S-parameters at typical.
PLOT_CORNERS = ("tt", "ss_hot")
TYPICAL = "tt"

LIMIT_STYLE = {"color": "tab:red", "linestyle": "--", "linewidth": 0.9}
DRIVE_STYLE = {"color": "0.4", "linestyle": ":", "linewidth": 0.9}
QUOTED_STYLE = {"marker": "*", "markersize": 10, "markeredgecolor": "black", "markeredgewidth": 0.5,
                "linestyle": "none", "zorder": 5}


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
@dataclass
class Run:
    folder: Path
    corner: str
    command: str

    def printed(self):
        """Figures that the bench printed, as name = number lines."""
        log = self.folder / "command.log"
        if not log.exists():
            raise PlotError(f"{log}: no such file")
        return figures(log.read_text(errors="replace"))

    def netlist(self):
        cells = self.folder / "cells.spice"
        if not cells.exists():
            return "netlist not recorded"
        if re.search(r"^\* pa_core, extracted by", cells.read_text(errors="replace"), re.M):
            return "pa_core extracted"
        return "schematic"


def corners():
    return [corner["name"] for corner in read_limits()["corner"]]


def bench_runs(build, bench, table):
    """Newest run of a bench at each corner that holds the table."""
    found = {}
    for config, command in ((CONFIG, "signoff run"), (f"{CONFIG}.sim.{bench}", f"signoff sim {bench}")):
        for corner in corners():
            folder = build / config / "spec" / bench / corner
            if not (folder / table).exists():
                continue
            label = command if command == "signoff run" else f"{command} --corner {corner}"
            run = Run(folder, corner, label)
            older = found.get(corner)
            if older is None or (folder / table).stat().st_mtime > (older.folder / table).stat().st_mtime:
                found[corner] = run
    return [found[corner] for corner in corners() if corner in found]


def values_file(build):
    """Newest spec/values.csv that holds trimmed currents, with its run."""
    best = None
    for config, command in ((CONFIG, "signoff run"), (f"{CONFIG}.sim.trim", "signoff sim trim")):
        path = build / config / "spec" / "values.csv"
        if not path.exists() or not read_values(path).get("iq_trim"):
            continue
        if best is None or path.stat().st_mtime > best[0].stat().st_mtime:
            best = (path, command)
    return best


# ------------------------------------------------------------------------------
# Limits and conditions
# ------------------------------------------------------------------------------
def read_limits(path=LIMITS):
    with open(path, "rb") as source:
        return tomllib.load(source)


def limit(figure, path=LIMITS):
    """The first row that judges a figure, from the project's copy of the lock
    or, for the high-power mode, from the project's own rows."""
    for row in read_limits(path)["spec"]:
        if row["figure"] == figure:
            return row
    raise PlotError(f"{path.name} has no row on {figure}")


def rated_drive_dbm():
    """Available power that the system bench drives."""
    match = re.search(r"^\.param\b.*\bpin_dbm\s*=\s*([-+0-9.eE]+)", SYSTEM_DECK.read_text(), re.M)
    if not match:
        raise PlotError(f"{SYSTEM_DECK.name} sets no pin_dbm")
    return float(match[1])


def conditions(run, code):
    return f"{run.corner}, code {code:.0f}, {run.netlist()}, {run.command}"


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def segments(drive, values):
    """Runs of neighbouring levels at most JOIN_DB apart."""
    breaks = np.flatnonzero(np.diff(drive) > JOIN_DB) + 1
    return zip(np.split(drive, breaks), np.split(values, breaks))


def simulated(axes, drive, values, label, marker, color):
    axes.plot(drive, values, linestyle="none", marker=marker, markersize=4, color=color, label=label)
    for x, y in segments(drive, values):
        if x.size > 1:
            axes.plot(x, y, "-", color=color, linewidth=1)


def add_curve(axes, drive_dbm, values, label, **style):
    """Draws a dense curve, such as the AM-AM and AM-PM model's, onto a power
    or AM-PM axis. Its legend entry is added when the figure is saved."""
    style = {"linewidth": 1, "color": "black", "alpha": 0.8} | style
    return axes.plot(drive_dbm, values, label=label, **style)[0]


def limit_line(axes, value, label, color="tab:red", below=False):
    """Limit from the specification, labelled on the line."""
    axes.axhline(value, **(LIMIT_STYLE | {"color": color}))
    axes.text(0.01, value, label, transform=axes.get_yaxis_transform(), ha="left",
              va="top" if below else "bottom", fontsize=TEXT - 1, color=color)


def quoted(axes, x, y, label, color, offset=(6, -10), marker="*"):
    """Point that the datasheet's tables quote."""
    style = QUOTED_STYLE | {"marker": marker, "markersize": 10 if marker == "*" else 5}
    axes.plot(x, y, color=color, **style)
    axes.annotate(label, (x, y), xytext=offset, textcoords="offset points", fontsize=TEXT - 1,
                  ha="left" if offset[0] >= 0 else "right", va="center",
                  bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "edgecolor": "none", "alpha": 0.8})


def drive_line(axes, drive, label, side="left"):
    """Vertical line at a drive, labelled at the foot on the given side."""
    axes.axvline(drive, **DRIVE_STYLE)
    axes.text(drive, 0.02, f" {label} ", transform=axes.get_xaxis_transform(), rotation=90,
              ha="right" if side == "left" else "left", va="bottom", fontsize=TEXT - 1, color="0.3")


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    for each in axes[:, 0]:
        each.grid(True, alpha=0.3)
        each.tick_params(labelsize=TEXT)
    return figure, list(axes[:, 0])


def heading(axes, title, line):
    axes.set_title(f"{title}\n{line}", fontsize=TEXT + 1, loc="left")


def legends(figure, location, anchor=None):
    """One legend for each panel and its twin axes."""
    panels = {}
    for axes in figure.axes:
        panels.setdefault(tuple(np.round(axes.get_position().bounds, 3)), []).append(axes)
    for group in panels.values():
        handles, labels = [], []
        for axes in group:
            for handle, label in zip(*axes.get_legend_handles_labels()):
                if not label.startswith("_") and label not in labels:
                    handles.append(handle)
                    labels.append(label)
        if handles:
            group[-1].legend(handles, labels, loc=location, bbox_to_anchor=anchor, fontsize=TEXT - 1,
                             framealpha=0.85, ncol=2 if len(handles) > 3 else 1)


def write_png(figure, path, generator, sources, description):
    """Saves a figure with its generator, sources and runs in its metadata."""
    figure.tight_layout(pad=0.4)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={
        "Software": generator,
        "Source": ", ".join(str(source) for source in sources),
        "Description": description,
    })
    plt.close(figure)


def save(figure, path, sources, run, location="best", anchor=None):
    legends(figure, location, anchor)
    write_png(figure, path, GENERATOR, sources, f"generated by {GENERATOR} from the run of {run}")
    print(f"plots: {path}")


# ------------------------------------------------------------------------------
# Drive sweep
# ------------------------------------------------------------------------------
@dataclass
class Sweep:
    run: Run
    table: dict
    printed: dict

    @classmethod
    def read(cls, run):
        path = run.folder / "sweep_levels.csv"
        data = np.genfromtxt(path, delimiter=",", names=True)
        if data.size < 2:
            raise PlotError(f"{path}: fewer than two levels")
        table = {name: np.asarray(data[name], dtype=float) for name in data.dtype.names}
        printed = run.printed()
        for name in ("trim_code", "pin_0dbm_dbm", "pin_1db_dbm", "pin_sat_dbm", "psat_dbm",
                     "pae_sat_pct", "ampm_deg", "gain_lin_db"):
            if name not in printed:
                raise PlotError(f"{run.folder / 'command.log'}: the sweep printed no {name}")
        return cls(run, table, printed)

    @property
    def drive(self):
        return self.table["pavail_dbm"]

    def conditions(self):
        return conditions(self.run, self.printed["trim_code"])


def power_plot(sweep, high=False):
    """Output power, gain and PAE against drive, with the quoted points, in
    standard mode or with high, in high-power mode. Returns the figure and
    its power and PAE axes."""
    printed = sweep.printed
    figure, (power,) = new_figure()
    efficiency = power.twinx()
    efficiency.tick_params(labelsize=TEXT)

    simulated(power, sweep.drive, sweep.table["pout_dbm"], "Pout (dBm)", "o", "tab:blue")
    simulated(power, sweep.drive, sweep.table["gain_db"], "gain (dB)", "s", "tab:orange")
    simulated(efficiency, sweep.drive, sweep.table["pae_pct"], "PAE (%)", "^", "tab:green")

    if high:
        psat = limit("sweep_hp.psat_dbm", OWN_ROWS)
        pae = limit("sweep_hp.pae_sat_pct", OWN_ROWS)
    else:
        psat = limit("sweep.psat_dbm")
        pae = limit("sweep.pae_sat_pct")
    limit_line(power, psat["min"], f"Psat limit {psat['min']:g} {psat['unit']}")
    limit_line(efficiency, pae["min"], f"PAE limit {pae['min']:g} {pae['unit']}", color="tab:green")

    quoted(power, printed["pin_sat_dbm"], printed["psat_dbm"], f"Psat {printed['psat_dbm']:.2f} dBm",
           "tab:blue", offset=(-8, -12))
    quoted(efficiency, printed["pin_sat_dbm"], printed["pae_sat_pct"],
           f"PAE {printed['pae_sat_pct']:.1f} %", "tab:green", offset=(-8, 8))
    quoted(power, printed["pin_1db_dbm"], printed["gain_lin_db"] - 1, "1 dB compression", "tab:orange",
           offset=(-8, 10), marker="D")

    # the lower of saturation and rated drive is labelled on its left
    # The rated drive is the standard mode's, and is not drawn in high-power mode.
    drive_line(power, printed["pin_1db_dbm"], f"P1dB in {printed['pin_1db_dbm']:.1f} dBm")
    if high:
        drive_line(power, printed["pin_sat_dbm"], f"sat. {printed['pin_sat_dbm']:.1f} dBm", side="right")
    else:
        rated = rated_drive_dbm()
        upper = "rated" if rated >= printed["pin_sat_dbm"] else "sat"
        drive_line(power, printed["pin_sat_dbm"], f"sat. {printed['pin_sat_dbm']:.1f} dBm",
                   side="right" if upper == "sat" else "left")
        drive_line(power, rated, f"rated {rated:g} dBm", side="right" if upper == "rated" else "left")

    power.set_xlabel("available input power (dBm)", fontsize=TEXT + 1)
    power.set_ylabel("Pout (dBm), gain (dB)", fontsize=TEXT + 1)
    efficiency.set_ylabel("PAE (%)", fontsize=TEXT + 1)
    efficiency.set_ylim(bottom=0)
    title = "Output power, gain and PAE, high-power mode" if high else "Output power, gain and PAE"
    heading(power, title, sweep.conditions())
    return figure, {"power": power, "pae": efficiency}


def relative_phase(sweep):
    """Output phase against the phase at the drive for 0 dBm output, in degrees."""
    phase = np.unwrap(sweep.table["phase_deg"], period=360)
    return phase - np.interp(sweep.printed["pin_0dbm_dbm"], sweep.drive, phase)


def ampm_plot(sweep):
    """Phase against drive with the window that the AM-PM figure reads.
    Returns the figure and its phase axes."""
    printed = sweep.printed
    start, stop = printed["pin_0dbm_dbm"], printed["pin_1db_dbm"]
    phase = relative_phase(sweep)
    figure, (axes,) = new_figure()

    axes.axvspan(start, stop, color="tab:blue", alpha=0.1, label="window, 0 dBm out to P1dB")
    simulated(axes, sweep.drive, phase, "output phase", "o", "tab:blue")

    # the figure is the largest change at a level inside the window or at its top
    inside = (sweep.drive > start) & (sweep.drive < stop)
    path_drive = np.append(sweep.drive[inside], stop)
    path_phase = np.append(phase[inside], np.interp(stop, sweep.drive, phase))
    worst = int(np.argmax(np.abs(path_phase)))
    quoted(axes, path_drive[worst], path_phase[worst], f"AM-PM {printed['ampm_deg']:.2f} deg", "tab:blue",
           offset=(-8, 12))

    row = limit("sweep.ampm_deg")
    limit_line(axes, row["max"], f"limit {row['max']:g} {row['unit']}")
    limit_line(axes, -row["max"], f"limit -{row['max']:g} {row['unit']}")

    axes.set_xlabel("available input power (dBm)", fontsize=TEXT + 1)
    axes.set_ylabel("phase change from 0 dBm out (deg)", fontsize=TEXT + 1)
    heading(axes, "AM-PM", sweep.conditions())
    return figure, {"phase": axes}


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
def model_curve(build, corner):
    """The AM-AM and AM-PM model's dense curve at a corner, or None."""
    runs = [run for run in bench_runs(build, "model", "model_curve.csv") if run.corner == corner]
    if not runs:
        return None
    data = np.genfromtxt(runs[0].folder / "model_curve.csv", delimiter=",", names=True)
    return runs[0], {name: np.asarray(data[name], dtype=float) for name in data.dtype.names}


def overlay_model(build, sweep, axes):
    """The model's output power and phase over the sweep's power and AM-PM axes."""
    found = model_curve(build, sweep.run.corner)
    if found is None:
        return []
    run, curve = found
    label = f"model ({run.command})"
    if "power" in axes:
        add_curve(axes["power"], curve["pavail_dbm"], curve["pout_dbm"], label, linestyle="-")
    if "phase" in axes:
        phase = np.unwrap(curve["phase_deg"], period=360)
        phase -= np.interp(sweep.printed["pin_0dbm_dbm"], curve["pavail_dbm"], phase)
        add_curve(axes["phase"], curve["pavail_dbm"], phase, label, linestyle="-")
    return [run.folder / "model_curve.csv"]


def scan_runs(build):
    """Two-tone scans on the transistors (make imd3-scan), one a corner."""
    found = []
    for corner in corners():
        folder = build / "studies.sim.imd3_scan" / "spec" / "imd3_scan" / corner
        if (folder / "imd3_scan.csv").exists():
            found.append(Run(folder, corner, f"make imd3-scan CORNER={corner}"))
    return found


def imd3_plot(runs, scans=()):
    """IMD3 against total two-tone output from each corner's model, with the
    transistors' two-tone figures where a bench ran them."""
    figure, (axes,) = new_figure()
    colors = dict(zip(corners(), ("black", "tab:red", "tab:blue", "tab:green", "tab:orange")))
    sources, notes = [], []
    for run in runs:
        data = np.genfromtxt(run.folder / "model_imd3.csv", delimiter=",", names=True)
        printed = run.printed()
        color = colors.get(run.corner, "tab:gray")
        axes.plot(data["total_output_dbm"], data["imd3_dbc"], color=color, linewidth=1,
                  label=f"model, {run.corner} (code {printed.get('trim_code', float('nan')):.0f})")
        for total, name in ((8.0, "imd3_8dbm_dbc"), (11.0, "imd3_11dbm_dbc")):
            if name in printed:
                axes.plot(total, printed[name], marker="o", markersize=3, color=color, linestyle="none")
        if "two_tone_imd3_dbc" in printed:
            quoted(axes, printed["two_tone_total_dbm"], printed["two_tone_imd3_dbc"],
                   f"transistors {printed['two_tone_imd3_dbc']:.1f} dBc, model off by "
                   f"{printed['imd3_err_db']:.2f} dB", color, offset=(-10, 10))
        sources += [run.folder / "model_imd3.csv", run.folder / "command.log"]
        notes.append(run.command)
    for run in scans:
        data = np.genfromtxt(run.folder / "imd3_scan.csv", delimiter=",", names=True)
        axes.plot(data["total_output_dbm"], data["imd3_dbc"], marker="D", markersize=4, linestyle="none",
                  markerfacecolor="none", color=colors.get(run.corner, "tab:gray"),
                  label=f"transistors, {run.corner} ({run.command})")
        sources.append(run.folder / "imd3_scan.csv")

    row = limit("model.imd3_11dbm_dbc")
    total = 11.0
    axes.plot(total, row["max"], marker="v", markersize=7, color="tab:red", linestyle="none",
              label=f"stretch limit {row['max']:g} {row['unit']} at {total:g} dBm")
    axes.set_xlabel("total output power of two tones 20 MHz apart (dBm)", fontsize=TEXT + 1)
    axes.set_ylabel("IMD3 (dBc)", fontsize=TEXT + 1)
    kinds = sorted({note.split(" --corner")[0] for note in notes})
    heading(axes, "IMD3, AM-AM and AM-PM model",
            f"{runs[0].netlist()}, {' and '.join(kinds)} at {', '.join(run.corner for run in runs)}")
    return figure, sources


# ------------------------------------------------------------------------------
# S-parameters
# ------------------------------------------------------------------------------
def sparam_plot(run):
    path = run.folder / "sparam_curves.csv"
    data = np.genfromtxt(path, delimiter=",", names=True)
    printed = run.printed()
    for name in ("trim_code", "gain_db", "k_min", "k_min_ghz", "mu_min"):
        if name not in printed:
            raise PlotError(f"{run.folder / 'command.log'}: the sparam bench printed no {name}")
    ghz = data["freq_hz"] / 1e9
    figure, (gains, factors) = new_figure(rows=2)

    for column, label, color in (("s21_db", "amplifier S21", "black"), ("sdd21_db", "core Sdd21", "tab:blue"),
                                 ("sdd11_db", "core Sdd11", "tab:orange"), ("sdd22_db", "core Sdd22", "tab:green")):
        gains.plot(ghz, data[column], color=color, linewidth=1, label=label)
    gain = limit("sparam.gain_db")
    carrier = FREQUENCY / 1e9
    gains.plot(carrier, gain["min"], marker="_", markersize=16, markeredgewidth=1.5, color="tab:red",
               linestyle="none")
    gains.annotate(f"limit {gain['min']:g} dB", (carrier, gain["min"]), xytext=(10, 0),
                   textcoords="offset points", fontsize=TEXT - 1, color="tab:red", va="center")
    quoted(gains, carrier, printed["gain_db"], f"{printed['gain_db']:.1f} dB at {carrier:g} GHz", "black",
           offset=(8, 6))
    top = max(np.max(data[column]) for column in ("s21_db", "sdd21_db", "sdd11_db", "sdd22_db"))
    gains.set_ylim(top=top + 15)
    gains.set_ylabel("dB", fontsize=TEXT + 1)

    # least over the differential core, the common-mode core and the amplifier
    k = np.min([data[f"k_{name}"] for name in ("dd", "cc", "amp")], axis=0)
    mu = np.min([data[f"mu_{name}"] for name in ("dd", "cc", "amp")], axis=0)
    factors.plot(ghz, k, color="tab:purple", linewidth=1, label="K, least of dd, cc, amp")
    factors.plot(ghz, mu, color="tab:brown", linewidth=1, label="mu, least of dd, cc, amp")
    rollett = limit("sparam.k_min")
    limit_line(factors, rollett["min"], f"K limit {rollett['min']:g}", below=True)
    quoted(factors, printed["k_min_ghz"], printed["k_min"], f"K min {printed['k_min']:.2f}", "tab:purple",
           offset=(8, 8))
    factors.set_ylim(0, 1.15 * max(np.max(k), np.max(mu)))
    factors.set_xscale("log")
    factors.set_xticks([0.1, 0.2, 0.5, 1, 2, 5, 10], ["0.1", "0.2", "0.5", "1", "2", "5", "10"])
    factors.minorticks_off()
    factors.set_xlabel("frequency (GHz)", fontsize=TEXT + 1)
    factors.set_ylabel("K, mu", fontsize=TEXT + 1)

    heading(gains, "S-parameters and stability", conditions(run, printed["trim_code"]))
    return figure, path


# ------------------------------------------------------------------------------
# Quiescent current over mismatch
# ------------------------------------------------------------------------------
@dataclass
class Sample:
    corner: str
    number: int
    value: float
    folder: Path

    def printed(self):
        return Run(self.folder, self.corner, "").printed() if (self.folder / "command.log").exists() else {}


def read_values(path):
    """{row: [Sample]} of a values.csv, each with the run folder of its sample."""
    rows = {}
    with open(path, newline="") as source:
        for record in csv.DictReader(source):
            where = record.get("where") or ""
            match = re.search(r"sample (\d+)", where)
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                continue
            folder = Path(path).parent / "trim" / re.sub(r"[ =]", "_", where)
            sample = Sample(where.split(" ")[0], int(match[1]) if match else 0, value, folder)
            rows.setdefault(record["row"], []).append(sample)
    return rows


def iq_plot(path, command):
    rows = read_values(path)
    trimmed, untrimmed = rows["iq_trim"], rows.get("iq_pretrim", [])
    order = [corner for corner in corners() if any(sample.corner == corner for sample in trimmed)]
    row = limit("trim.iq_ma")
    figure, (axes,) = new_figure()

    for offset, samples, label, color in ((-0.15, trimmed, "after trim", "tab:blue"),
                                          (0.15, untrimmed, f"before trim, code {NOMINAL_CODE}", "tab:gray")):
        for position, corner in enumerate(order):
            values = np.array([sample.value for sample in samples if sample.corner == corner])
            spread = np.linspace(-0.08, 0.08, values.size) if values.size > 1 else np.zeros(values.size)
            axes.plot(position + offset + spread, values, linestyle="none", marker="o", markersize=3,
                      color=color, alpha=0.7, label=label if position == 0 else None)

    # the row's worst sample is the one nearest either limit
    worst = min(trimmed, key=lambda sample: min(sample.value - row["min"], row["max"] - sample.value))
    quoted(axes, order.index(worst.corner) - 0.15, worst.value,
           f"worst {worst.value:.2f} mA ({worst.corner} sample {worst.number})", "tab:blue", offset=(10, 8))
    limit_line(axes, row["min"], f"limit {row['min']:g} {row['unit']}", below=True)
    limit_line(axes, row["max"], f"limit {row['max']:g} {row['unit']}")

    axes.set_xticks(range(len(order)), order)
    axes.set_xlim(-0.6, len(order) - 0.4)
    axes.set_ylabel("power-cell quiescent current (mA)", fontsize=TEXT + 1)

    codes = sorted({int(found["trim_code"]) for found in map(Sample.printed, trimmed) if "trim_code" in found})
    code = f"trimmed codes {codes[0]} to {codes[-1]}" if codes else "trimmed codes not recorded"
    netlist = Run(trimmed[0].folder, trimmed[0].corner, "").netlist()
    heading(axes, "Quiescent current over mismatch at 25 C", f"{len(trimmed)} samples, {code}, {netlist}, {command}")
    return figure


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
NEEDS = {
    "sweep": "make sim BENCH=sweep CORNER=tt, or make signoff",
    "sweep_hp": "make sim BENCH=sweep_hp CORNER=tt, or make signoff",
    "sparam": "make sim BENCH=sparam CORNER=tt, or make signoff",
    "trim": "make sim BENCH=trim CORNER=tt, make mismatch or make signoff",
    "model": "make sim BENCH=model CORNER=tt, or make signoff",
}


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    build, out = Path(sys.argv[1]), Path(sys.argv[2])
    missing = []

    sweeps = [run for run in bench_runs(build, "sweep", "sweep_levels.csv") if run.corner in PLOT_CORNERS]
    for run in sweeps:
        sweep = Sweep.read(run)
        source = [run.folder / "sweep_levels.csv", run.folder / "command.log"]
        figure, axes = power_plot(sweep)
        model = overlay_model(build, sweep, axes)
        save(figure, out / f"sweep_{run.corner}.png", source + model, run.command, "center left", (0.0, 0.54))
        if run.corner != TYPICAL:
            continue
        figure, axes = ampm_plot(sweep)
        model = overlay_model(build, sweep, axes)
        save(figure, out / f"ampm_{run.corner}.png", source + model, run.command, "lower center")
    if not sweeps:
        missing.append("sweep")

    high = [run for run in bench_runs(build, "sweep_hp", "sweep_levels.csv") if run.corner in PLOT_CORNERS]
    for run in high:
        figure, axes = power_plot(Sweep.read(run), high=True)
        save(figure, out / f"sweep_hp_{run.corner}.png", [run.folder / "sweep_levels.csv",
             run.folder / "command.log"], run.command, "center left", (0.0, 0.54))
    if not high:
        missing.append("sweep_hp")

    models = bench_runs(build, "model", "model_imd3.csv")
    if models:
        figure, sources = imd3_plot(models, scan_runs(build))
        save(figure, out / "imd3.png", sources, "; ".join(sorted({run.command for run in models})), "lower right")
    else:
        missing.append("model")

    sparams = [run for run in bench_runs(build, "sparam", "sparam_curves.csv") if run.corner == TYPICAL]
    for run in sparams:
        figure, path = sparam_plot(run)
        save(figure, out / f"sparam_{run.corner}.png", [path, run.folder / "command.log"], run.command,
             "lower right")
    if not sparams:
        missing.append("sparam")

    found = values_file(build)
    if found:
        save(iq_plot(*found), out / "iq_trim.png", [found[0]], found[1], "upper right")
    else:
        missing.append("trim")

    for bench in missing:
        print(f"plots: no {bench} run under {build} ({NEEDS[bench]})", file=sys.stderr)
    if missing:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError, KeyError, ValueError) as error:
        sys.exit(f"plots: {error}")
