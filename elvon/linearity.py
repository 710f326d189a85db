# ---------------------------------------------------------------------------
# linearity.py   two-tone intermodulation and IIP3
# ---------------------------------------------------------------------------

import numpy as np

from elvon import wave
from elvon.rf import MeasureError, Z0, db20

MILLIWATT = 1e-3


def products(low, high, order=3):
    """Every positive m f1 + n f2 with |m| + |n| up to order, sorted."""
    found = set()
    for m in range(-order, order + 1):
        for n in range(-order, order + 1):
            if 0 < abs(m) + abs(n) <= order:
                frequency = m * low + n * high
                if frequency > 0:
                    found.add(round(frequency))
    return sorted(found)


class TwoTone:
    """Fundamentals and third-order products of one node."""

    def __init__(self, low, high, im3_low, im3_high):
        self.low = abs(low)
        self.high = abs(high)
        self.im3_low = abs(im3_low)
        self.im3_high = abs(im3_high)

    def im3_dbc(self):
        """The worse IM3 sideband against the tone beside it."""
        if not (self.low > 0 and self.high > 0):
            raise MeasureError("a fundamental tone is missing")
        below = db20(self.im3_low / self.low)
        above = db20(self.im3_high / self.high)
        return float(max(below, above))


def two_tone(time, values, low, high, start, stop):
    """Fit every product up to third order and keep the four that count.

    Fitting the whole set at once keeps a strong second-order product from
    leaking into a weak IM3 bin on a nonuniform time grid.
    """
    if not 0 < low < high:
        raise MeasureError("tone frequencies are out of order")
    frequencies = products(low, high)
    phasors = wave.tone_phasors(time, values, frequencies, start, stop)
    amplitude = dict(zip(frequencies, np.abs(phasors)))
    return TwoTone(
        amplitude[round(low)],
        amplitude[round(high)],
        amplitude[round(2 * low - high)],
        amplitude[round(2 * high - low)],
    )


def available_power_dbm(open_circuit_amplitude, impedance=Z0):
    """Power that a source of this peak open-circuit voltage gives a match."""
    power = open_circuit_amplitude ** 2 / (8.0 * impedance)
    if not power > 0:
        raise MeasureError("source tone is missing")
    return float(10.0 * np.log10(power / MILLIWATT))


def iip3_dbm(input_dbm, im3_dbc):
    """Input intercept from one tone's power and the IM3 ratio at the output."""
    if not im3_dbc < 0:
        raise MeasureError(f"IM3 of {im3_dbc:.3g} dBc is not below the tones")
    return float(input_dbm - im3_dbc / 2.0)


def record_iip3(time, source, output, low, high, start, stop):
    """IIP3 and the output's tones from a source and an output record."""
    drive = two_tone(time, source, low, high, start, stop)
    tones = two_tone(time, output, low, high, start, stop)
    power = available_power_dbm(min(drive.low, drive.high))
    return iip3_dbm(power, tones.im3_dbc()), power, tones
