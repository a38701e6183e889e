# ------------------------------------------------------------------------------
# measure.py    RF figures from ngspice transient records
# ------------------------------------------------------------------------------
"""Times are in seconds, frequencies in hertz, voltages in volts, and
amplitudes are peak values. Powers are in dBm unless a name ends in _w."""

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def read_wrdata(path, columns):
    """Samples of an ngspice wrdata file as an array of shape (n, columns)."""
    path = Path(path)
    if columns < 1:
        raise MeasureError(f"{path}: columns must be at least 1, not {columns}")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} numbers on the line, "
                               f"{columns} expected (ragged or truncated record)")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasureError(f"{path}:{number}: '{bad}' is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: the simulator wrote a value that is not finite")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: the file holds no samples")
    return np.array(rows)


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _resample(t, v, duration, count, what):
    """The last `duration` seconds of the record on `count` uniform points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"{what}: time and value must be vectors of one length")
    if t.size < 4:
        raise MeasureError(f"{what}: the record holds only {t.size} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{what}: the record holds values that are not finite")

    step = np.diff(t)
    if np.any(step < 0):
        first = int(np.argmax(step < 0)) + 1
        raise MeasureError(f"{what}: time is not increasing at sample {first} "
                           f"({t[first - 1]:.6g} s, then {t[first]:.6g} s)")

    # wrdata prints nine significant digits by default, so two steps near a
    # breakpoint late in a long run can print as one time. Keep the last.
    keep = np.append(step > 0, True)
    t, v = t[keep], v[keep]

    span = t[-1] - t[0]
    if span < duration * (1 - 1e-9):
        raise MeasureError(f"{what}: the record spans {span * 1e9:.4g} ns, "
                           f"{duration * 1e9:.4g} ns are needed")

    start = t[-1] - duration
    first = max(int(np.searchsorted(t, start, side="right")) - 3, 0)
    grid = start + duration * np.arange(count) / count
    return grid, CubicSpline(t[first:], v[first:])(grid)


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------
SAMPLES_PER_PERIOD = 128


def phasor(t, v, freq, periods):
    """Complex peak amplitude at freq, phase against cos(2 pi freq t)."""
    if freq <= 0:
        raise MeasureError(f"phasor: frequency must be positive, not {freq}")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"phasor: periods must be a whole number of at least 1, not {periods}")
    periods = int(periods)

    what = f"phasor at {freq / 1e9:.6g} GHz over {periods} periods"
    grid, samples = _resample(t, v, periods / freq, periods * SAMPLES_PER_PERIOD, what)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * freq * grid))


def _amplitudes(grid, samples, frequencies):
    """Complex amplitudes at the given frequencies by least squares, with DC."""
    phase = 2 * np.pi * np.outer(grid, frequencies)
    basis = np.hstack([np.ones((grid.size, 1)), np.cos(phase), np.sin(phase)])
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    count = len(frequencies)
    return solution[1:count + 1] - 1j * solution[count + 1:]


def two_tone(t, v, f1, f2, periods):
    """Peak amplitudes of the lower and upper tones and of the lower and upper
    third-order products (2 f_low - f_high and 2 f_high - f_low)."""
    low, high = sorted((float(f1), float(f2)))
    spacing = high - low
    if low <= 0 or spacing <= 0:
        raise MeasureError(f"imd3: tones at {f1:.6g} Hz and {f2:.6g} Hz must be positive and distinct")
    if 2 * low - high <= 0:
        raise MeasureError("imd3: the lower third-order product falls below zero frequency")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"imd3: periods must be a whole number of at least 1, not {periods}")
    periods = int(periods)

    # Fit every product up to the seventh order around the tones, so that
    # their image terms cannot leak into the third-order bins.
    orders = [k for k in range(-3, 5) if low + k * spacing > 0]
    frequencies = np.array([low + k * spacing for k in orders])
    count = int(math.ceil(periods / spacing * frequencies[-1] * 32))

    what = f"imd3 over {periods} periods of the {spacing / 1e6:.6g} MHz spacing"
    grid, samples = _resample(t, v, periods / spacing, count, what)
    amplitude = dict(zip(orders, np.abs(_amplitudes(grid, samples, frequencies))))
    return {"tone_low": amplitude[0], "tone_high": amplitude[1],
            "imd_low": amplitude[-1], "imd_high": amplitude[2]}


def imd3_dbc(t, v, f1, f2, periods):
    """Worse third-order product against the mean tone power, in dBc."""
    return worse_imd3_dbc(two_tone(t, v, f1, f2, periods))


def worse_imd3_dbc(found):
    """IMD3 in dBc of the amplitudes that two_tone gives."""
    carrier = (found["tone_low"] ** 2 + found["tone_high"] ** 2) / 2
    if carrier <= 0:
        raise MeasureError("imd3: both tones are absent from the record")
    product = max(found["imd_low"], found["imd_high"]) ** 2
    if product <= 0:
        return -math.inf
    return 10 * math.log10(product / carrier)


# ------------------------------------------------------------------------------
# Powers
# ------------------------------------------------------------------------------
def _dbm(power_w):
    return 10 * np.log10(power_w / 1e-3)


def _positive(name, value):
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)) or np.any(value <= 0):
        raise MeasureError(f"{name} must be positive and finite")
    return value


def power_dbm(amplitude, ohms):
    """Power of a peak amplitude across a resistor."""
    amplitude = _positive("amplitude", np.abs(amplitude))
    ohms = _positive("load resistance", ohms)
    return _as_scalar(_dbm(amplitude ** 2 / (2 * ohms)))


def available_power_dbm(source_peak_v, ohms):
    """Available power of a source of open-circuit peak voltage behind a resistor."""
    source_peak_v = _positive("source amplitude", np.abs(source_peak_v))
    ohms = _positive("source resistance", ohms)
    return _as_scalar(_dbm(source_peak_v ** 2 / (8 * ohms)))


def pae_pct(pout_w, pin_w, pdc_w):
    """Power-added efficiency, in percent."""
    pdc_w = np.asarray(pdc_w, dtype=float)
    if np.any(pdc_w <= 0) or not np.all(np.isfinite(pdc_w)):
        raise MeasureError(f"pae: DC power must be positive, not {pdc_w}")
    return _as_scalar(100 * (np.asarray(pout_w, dtype=float) - np.asarray(pin_w, dtype=float)) / pdc_w)


def _as_scalar(value):
    return float(value) if np.ndim(value) == 0 else value


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------
# Widest gap between two drive levels that a figure is interpolated across.
# Levels read back from a record carry about 1e-5 dB of error, so a gap is
# judged to the nearest 0.001 dB.
WIDEST_DB = 2.0
LEVEL_TOLERANCE_DB = 1e-3


def _levels(pin_dbm, values, what):
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    values = np.asarray(values, dtype=float)
    if pin_dbm.ndim != 1 or values.ndim != 1 or pin_dbm.size != values.size:
        raise MeasureError(f"{what}: {np.size(pin_dbm)} drive levels and {np.size(values)} values")
    if pin_dbm.size < 2:
        raise MeasureError(f"{what}: at least two drive levels are needed")
    if not (np.all(np.isfinite(pin_dbm)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: drive levels and values must be finite")
    if np.any(np.diff(pin_dbm) <= 0):
        raise MeasureError(f"{what}: drive levels must be increasing")
    return pin_dbm, values


def _bracket(pin_dbm, k, widest_db, what):
    gap = pin_dbm[k] - pin_dbm[k - 1]
    if gap > widest_db + LEVEL_TOLERANCE_DB:
        raise MeasureError(f"{what}: the bracketing levels at {pin_dbm[k - 1]:.4g} and {pin_dbm[k]:.4g} dBm "
                           f"lie {gap:.3g} dB apart, more than {widest_db:g} dB")


def saturation(pin_dbm, gain_db, drop_db=3.0, widest_db=WIDEST_DB):
    """Drive where gain first falls drop_db below the first level's gain."""
    if drop_db <= 0:
        raise MeasureError(f"saturation: drop must be positive, not {drop_db} dB")
    pin_dbm, gain_db = _levels(pin_dbm, gain_db, "saturation")

    target = gain_db[0] - drop_db
    below = np.flatnonzero(gain_db <= target)
    if below.size == 0:
        raise MeasureError(f"saturation: gain falls only {gain_db[0] - gain_db.min():.3g} dB "
                           f"by {pin_dbm[-1]:.4g} dBm, {drop_db:g} dB is needed")

    k = int(below[0])
    _bracket(pin_dbm, k, widest_db, f"{drop_db:g} dB compression")
    share = (gain_db[k - 1] - target) / (gain_db[k - 1] - gain_db[k])
    return float(pin_dbm[k - 1] + share * (pin_dbm[k] - pin_dbm[k - 1]))


def compression_1db(pin_dbm, gain_db, widest_db=WIDEST_DB):
    return saturation(pin_dbm, gain_db, drop_db=1.0, widest_db=widest_db)


def at_drive(pin_dbm, values, drive_dbm, widest_db=WIDEST_DB):
    """A swept figure interpolated to a drive between its bracketing levels."""
    pin_dbm, values = _levels(pin_dbm, values, "at_drive")
    if not pin_dbm[0] <= drive_dbm <= pin_dbm[-1]:
        raise MeasureError(f"at_drive: {drive_dbm:.4g} dBm lies outside the sweep "
                           f"({pin_dbm[0]:.4g} to {pin_dbm[-1]:.4g} dBm)")
    k = int(np.searchsorted(pin_dbm, drive_dbm))
    if pin_dbm[k] == drive_dbm:
        return float(values[k])
    _bracket(pin_dbm, k, widest_db, f"at_drive {drive_dbm:.4g} dBm")
    share = (drive_dbm - pin_dbm[k - 1]) / (pin_dbm[k] - pin_dbm[k - 1])
    return float(values[k - 1] + share * (values[k] - values[k - 1]))


def drive_at(pin_dbm, values, level, widest_db=WIDEST_DB):
    """First drive at which a swept figure reaches a level (0 dBm out, say)."""
    pin_dbm, values = _levels(pin_dbm, values, "drive_at")
    offset = values - level
    if offset[0] == 0:
        return float(pin_dbm[0])
    for k in range(1, offset.size):
        if offset[k] == 0:
            return float(pin_dbm[k])
        if np.sign(offset[k]) != np.sign(offset[k - 1]):
            _bracket(pin_dbm, k, widest_db, f"drive_at {level:.4g}")
            share = offset[k - 1] / (offset[k - 1] - offset[k])
            return float(pin_dbm[k - 1] + share * (pin_dbm[k] - pin_dbm[k - 1]))
    raise MeasureError(f"drive_at: the sweep never reaches {level:.4g} "
                       f"({values.min():.4g} to {values.max():.4g})")


def ampm_deg(pin_dbm, phase_rad, start_drive_dbm, stop_drive_dbm, widest_db=WIDEST_DB):
    """Largest output phase change from the start drive up to the stop drive."""
    pin_dbm, phase_rad = _levels(pin_dbm, phase_rad, "ampm")
    if not start_drive_dbm < stop_drive_dbm:
        raise MeasureError(f"ampm: start drive {start_drive_dbm:.4g} dBm must lie "
                           f"below stop drive {stop_drive_dbm:.4g} dBm")
    phase_rad = np.unwrap(phase_rad)

    inside = (pin_dbm > start_drive_dbm) & (pin_dbm < stop_drive_dbm)
    start = at_drive(pin_dbm, phase_rad, start_drive_dbm, widest_db)
    stop = at_drive(pin_dbm, phase_rad, stop_drive_dbm, widest_db)
    path = np.concatenate([phase_rad[inside], [stop]])
    return float(np.degrees(np.max(np.abs(path - start))))


def worst(values, sense):
    """Worst of several figures, by max or min."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasureError("worst: no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"worst: values that are not finite among {values.tolist()}")
    if sense == "max":
        return float(values.max())
    if sense == "min":
        return float(values.min())
    raise MeasureError(f"worst: sense must be 'max' or 'min', not {sense!r}")
