# ---------------------------------------------------------------------------
# linearity.py   two-tone intermodulation and IIP3
# ---------------------------------------------------------------------------

import numpy as np

from elvon import wave
from elvon.rf import MeasureError, Z0, db20

MILLIWATT = 1e-3

# two-tone plan of the linearity benches and the model bench
# The decks write one raw file a level, NAME_low.raw and NAME_high.raw.
TONE_LOW     = 3.95e9
TONE_HIGH    = 4.05e9
TONE_WINDOW  = (5e-9, 25e-9)
LEVELS_DBM   = {"low": -40.0, "high": -30.0}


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

    def im3_db(self):
        """The worse IM3 sideband on its own, in dB of its unit (dBV for a voltage)."""
        worse = max(self.im3_low, self.im3_high)
        if not worse > 0:
            raise MeasureError("no IM3 product found")
        return float(db20(worse))


def two_tone(time, values, low, high, start, stop):
    """Fit every product up to third order and keep the four that count.

    Fitting the whole set at once keeps a strong second-order product from
    leaking into a weak IM3 bin on a nonuniform time grid. The tones'
    rectified current moves the follower's bias by some millivolts over
    the window, and that ramp leaks into the IM3 bins by up to 0.8 dB at
    -40 dBm, so a ramp is fitted with the products.
    """
    if not 0 < low < high:
        raise MeasureError("tone frequencies are out of order")
    frequencies = products(low, high)
    phasors = wave.tone_phasors(time, values, frequencies, start, stop, drift=True)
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


def lower_intercept(intercepts):
    """The lower of the intercepts found at two or more drive levels."""
    values = [float(value) for value in intercepts]
    if len(values) < 2:
        raise MeasureError(f"{len(values)} intercept given, two levels are needed")
    if not all(np.isfinite(values)):
        raise MeasureError("an intercept is not finite")
    return min(values)


# Levels closer than this give a slope that a small error in either swamps.
LEAST_STEP_DB = 3.0


def im3_slope(input_low_dbm, input_high_dbm, im3_low_db, im3_high_db):
    """IM3 output power against input power between two levels, in dB per dB."""
    step = input_high_dbm - input_low_dbm
    if not step >= LEAST_STEP_DB:
        raise MeasureError(f"the two levels are {step:.3g} dB apart, not {LEAST_STEP_DB:g} dB or more")
    return float((im3_high_db - im3_low_db) / step)


def record_iip3(time, source, output, low, high, start, stop):
    """IIP3 and the output's tones from a source and an output record."""
    drive = two_tone(time, source, low, high, start, stop)
    tones = two_tone(time, output, low, high, start, stop)
    power = available_power_dbm(min(drive.low, drive.high))
    return iip3_dbm(power, tones.im3_dbc()), power, tones
