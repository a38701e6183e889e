# ------------------------------------------------------------------------------
# model.py    memoryless AM-AM and AM-PM model of the amplifier
# ------------------------------------------------------------------------------
"""The amplifier as a complex gain that depends only on the input envelope,

    y = G(|x|) x,    G(r) = c0 + c1 r^2 + c2 r^4 + ... + cK r^(2K),

an odd-order complex polynomial fitted to a single-tone sweep (available
input power, output power and output phase at each drive). c1 is the
third-order term, so IMD3 of two small tones follows from c1 / c0 alone, and
the higher terms carry the curve into compression. Powers are carried as
amplitudes in sqrt(W): a tone of power P has |x| = sqrt(P), and two equal
tones of P each have an envelope that peaks at 2 sqrt(P).

Beyond the highest level of the sweep the output amplitude and phase are held
at that level's, and at_total_output refuses an output level whose
envelope would go beyond it."""

import dataclasses
import math

import numpy as np
from scipy.optimize import brentq


class ModelError(Exception):
    pass


def watts(dbm):
    return 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10)


def dbm(power_w):
    return 10 * np.log10(np.asarray(power_w, dtype=float) / 1e-3)


ORDER = 4
TWO_TONE_SAMPLES = 1024


@dataclasses.dataclass
class AmPm:
    pin_dbm: np.ndarray
    pout_dbm: np.ndarray
    phase_deg: np.ndarray
    order: int = ORDER

    def __post_init__(self):
        self.pin_dbm, self.pout_dbm, self.phase_deg = (np.asarray(values, dtype=float)
                                                       for values in (self.pin_dbm, self.pout_dbm, self.phase_deg))
        count = len(self.pin_dbm)
        if not (count == len(self.pout_dbm) == len(self.phase_deg)):
            raise ModelError("every level of the sweep needs a drive, an output power and a phase")
        if count < self.order + 2:
            raise ModelError(f"a fit of order {2 * self.order + 1} needs at least {self.order + 2} levels, "
                             f"the sweep has {count}")
        if np.any(np.diff(self.pin_dbm) <= 0) or not np.all(np.isfinite(self.pout_dbm + self.phase_deg)):
            raise ModelError("the sweep's drives must increase and every figure must be finite")

        # Complex gain at each level, fitted in relative terms. The powers of r
        # are taken of r / top, because r^6 in sqrt(W) is already below the
        # least-squares solver's resolution.
        radius = np.sqrt(watts(self.pin_dbm))
        gain = np.sqrt(watts(self.pout_dbm)) / radius * np.exp(1j * np.unwrap(np.radians(self.phase_deg)))
        self.top = radius[-1]
        powers = 2 * np.arange(self.order + 1)
        basis = (radius[:, None] / self.top) ** powers
        weight = 1 / np.abs(gain)
        scaled, *_ = np.linalg.lstsq(basis * weight[:, None], gain * weight, rcond=None)
        self.coefficients = scaled / self.top ** powers
        self._scaled = scaled

    # --------------------------------------------------------------------------
    # Envelope response
    # --------------------------------------------------------------------------
    def gain(self, radius):
        """Complex gain G(r) for input amplitudes r in sqrt(W)."""
        inside = np.minimum(np.asarray(radius, dtype=float), self.top)
        value = np.polyval(self._scaled[::-1], (inside / self.top) ** 2)
        return value * inside / np.maximum(np.asarray(radius, dtype=float), 1e-30)

    def respond(self, envelope):
        """Output envelope for a complex input envelope, in sqrt(W)."""
        envelope = np.asarray(envelope, dtype=complex)
        return self.gain(np.abs(envelope)) * envelope

    def single_tone(self, pin_dbm):
        """Output power (dBm) and phase (deg) of one tone."""
        value = self.gain(np.sqrt(watts(pin_dbm)))
        return dbm(np.abs(value) ** 2 * watts(pin_dbm)), np.degrees(np.angle(value))

    def residuals(self):
        """Fit error at the sweep's own levels, in dB and degrees."""
        pout, phase = self.single_tone(self.pin_dbm)
        phase_error = (phase - self.phase_deg + 180) % 360 - 180
        return pout - self.pout_dbm, phase_error - np.mean(phase_error)

    # --------------------------------------------------------------------------
    # Two tones
    # --------------------------------------------------------------------------
    def two_tone(self, tone_input_dbm):
        """Output power of each tone (dBm) and the worse IMD3 (dBc) for two equal tones.

        Over one envelope period the tones sit in bins -1 and +1, and the third-order
        products in bins -3 and +3."""
        amplitude = math.sqrt(float(watts(tone_input_dbm)))
        time = np.arange(TWO_TONE_SAMPLES) / TWO_TONE_SAMPLES
        envelope = amplitude * (np.exp(2j * np.pi * time) + np.exp(-2j * np.pi * time))
        spectrum = np.fft.fft(self.respond(envelope)) / TWO_TONE_SAMPLES
        tones = np.abs(spectrum[[1, -1]]) ** 2
        products = np.abs(spectrum[[3, -3]]) ** 2
        if np.any(tones <= 0):
            raise ModelError("the model gives no output tone")
        return float(dbm(tones.mean())), float(10 * np.log10(products.max() / tones.mean()))

    def at_total_output(self, total_output_dbm):
        """Input power of each tone (dBm), and IMD3 (dBc), where the two output
        tones add up to that power. The envelope must stay inside the sweep."""
        tone_target = total_output_dbm - 10 * math.log10(2)

        def miss(tone_input_dbm):
            return self.two_tone(tone_input_dbm)[0] - tone_target

        low, high = self.pin_dbm[0] - 10 * math.log10(2), float(dbm(self.top ** 2 / 4))
        if miss(low) > 0 or miss(high) < 0:
            raise ModelError(f"{total_output_dbm} dBm total output needs an envelope beyond the sweep's "
                             f"highest level ({self.pin_dbm[-1]:.2f} dBm)")
        tone_input = brentq(miss, low, high, xtol=1e-4)
        return tone_input, self.two_tone(tone_input)[1]
