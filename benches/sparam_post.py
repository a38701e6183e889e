#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sparam_post.py    mixed-mode S-parameters and Rollett factors
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wigeon.measure import MeasureError, read_wrdata  # noqa: E402

FREQUENCY = 2.45e9
BAND = (0.1e9, 10e9)
PORT_OHMS = 50.0
CURVES = "sparam_curves.csv"

# standard mode, then high-power mode, by the suffix of their records
MODES = ("", "_hp")


# ------------------------------------------------------------------------------
# Port records
# ------------------------------------------------------------------------------
def network(folder, stem, ports, suffix=""):
    """Network from one record per driven port, each holding the voltages and
    the currents into every port, real and imaginary parts in turn."""
    frequency = None
    voltages, currents = [], []
    for port in range(ports):
        record = read_wrdata(folder / f"{stem}{port + 1}{suffix}.dat", 1 + 4 * ports)
        if frequency is None:
            frequency = record[:, 0]
        elif record.shape[0] != frequency.size or not np.allclose(record[:, 0], frequency):
            raise MeasureError(f"{stem}{port + 1}{suffix}.dat: frequencies differ from the first record")
        values = record[:, 1::2] + 1j * record[:, 2::2]
        voltages.append(values[:, :ports])
        currents.append(values[:, ports:])

    # columns are the driven ports
    voltage = np.stack(voltages, axis=2)
    current = np.stack(currents, axis=2)
    admittance = current @ np.linalg.inv(voltage)
    s = skrf.network.y2s(admittance, z0=PORT_OHMS)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=PORT_OHMS, name=stem)


def edge_stability(s):
    """Edge-stability factor mu of two-port S-parameters of shape (n, 2, 2),
    the distance from the centre of the Smith chart to the nearest unstable
    load, seen from the input."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasureError(f"mu: S-parameters of shape (n, 2, 2) expected, not {s.shape}")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def least(two_port, values, what):
    """Least value in the band and its frequency."""
    inside = (two_port.f >= BAND[0] * (1 - 1e-9)) & (two_port.f <= BAND[1] * (1 + 1e-9))
    if not inside.any():
        raise MeasureError(f"{two_port.name}: no frequency between 0.1 and 10 GHz")
    values = np.real(values[inside])
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{two_port.name}: the {what} is not finite")
    index = int(np.argmin(values))
    return float(values[index]), float(two_port.f[inside][index])


def at_frequency(two_port, frequency):
    if not two_port.f[0] <= frequency <= two_port.f[-1]:
        raise MeasureError(f"{two_port.name}: {frequency / 1e9:.4g} GHz lies outside the sweep")
    point = skrf.Frequency.from_f([frequency], unit="Hz")
    return two_port.interpolate(point, kind="cubic", coords="polar")


# ------------------------------------------------------------------------------
# Curve table
# ------------------------------------------------------------------------------
def curves(two_ports):
    """Columns of the curve table: the differential core's Sdd21, Sdd11 and
    Sdd22 and the amplifier's S21 in dB, then K and mu of every two-port."""
    differential = two_ports["dd"]
    for name, two_port in two_ports.items():
        if two_port.f.size != differential.f.size or not np.allclose(two_port.f, differential.f):
            raise MeasureError(f"{two_port.name}: frequencies differ from the {differential.name}")

    columns = {
        "freq_hz": differential.f,
        "sdd21_db": differential.s_db[:, 1, 0],
        "sdd11_db": differential.s_db[:, 0, 0],
        "sdd22_db": differential.s_db[:, 1, 1],
        "s21_db": two_ports["amp"].s_db[:, 1, 0],
    }
    for name, two_port in two_ports.items():
        columns[f"k_{name}"] = np.real(two_port.stability)
        columns[f"mu_{name}"] = edge_stability(two_port.s)
    return columns


def write_curves(columns, path):
    with open(path, "w") as out:
        out.write(",".join(columns) + "\n")
        for row in zip(*columns.values()):
            out.write(",".join(f"{value:.6g}" for value in row) + "\n")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def mode_figures(folder, suffix):
    """Figures of one mode, from its records, with its curve table written."""
    # core INP INN OUTP OUTN, paired into input and output modes
    core = network(folder, "sparam_core", 4, suffix)
    mixed = core.copy()
    mixed.se2gmm(p=2)
    differential = mixed.subnetwork([0, 1])
    differential.name = "differential core"
    common = mixed.subnetwork([2, 3])
    common.name = "common-mode core"
    amplifier = network(folder, "sparam_amp", 2, suffix)
    amplifier.name = "amplifier"
    two_ports = {"dd": differential, "cc": common, "amp": amplifier}
    write_curves(curves(two_ports), folder / CURVES.replace(".csv", f"{suffix}.csv"))

    results = {name: least(two_port, two_port.stability, "Rollett factor") for name, two_port in two_ports.items()}
    edges = {name: least(two_port, edge_stability(two_port.s), "edge-stability factor")
             for name, two_port in two_ports.items()}
    worst = min(results, key=lambda name: results[name][0])
    worst_edge = min(edges, key=lambda name: edges[name][0])
    found = {"k_min": results[worst][0], "k_min_ghz": results[worst][1] / 1e9,
             "mu_min": edges[worst_edge][0], "mu_min_ghz": edges[worst_edge][1] / 1e9}
    for name in two_ports:
        found[f"k_{name}_min"] = results[name][0]
        found[f"k_{name}_min_ghz"] = results[name][1] / 1e9
        found[f"mu_{name}_min"] = edges[name][0]
        found[f"mu_{name}_min_ghz"] = edges[name][1] / 1e9
    found["gain_db"] = at_frequency(amplifier, FREQUENCY).s_db[0, 1, 0]
    found["sdd21_db"] = at_frequency(differential, FREQUENCY).s_db[0, 1, 0]
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise MeasureError("SIGNOFF_DIR is not set; run this bench through signoff") from None
    for suffix in MODES:
        for name, value in mode_figures(folder, suffix).items():
            print(f"{name}{suffix} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"sparam: {error}")
