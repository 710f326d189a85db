# ---------------------------------------------------------------------------
# kick.py   decay time constant of a kicked node's response
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

from elvon import wave
from elvon.rf import MeasureError

# The grid is finer than the benches' 2 to 4 ps maximum step, so resampling
# loses none of the simulated points, and a 5 GHz ring keeps 200 samples a
# period for the envelope.
GRID_STEP        = 1e-12

HIGH_PASS        = 100e6
HIGH_PASS_ORDER  = 2

# The twin is cut at the grid's start, and the analytic signal of a cut
# record overshoots for a few periods, so the grid starts this long before
# the kick to keep that out of the floor.
LEAD             = 0.5e-9

# The filter's backward pass starts from rest at the record's end, where a
# slow decay or a growth is cut mid-ring and the analytic signal overshoots,
# so the last samples are left out of the floor and the fit.
END_EDGE         = 0.3e-9

# The first peak is sought this long after the kick. Over the whole record a
# growing response would peak at its end and leave nothing to fit.
PEAK_SPAN        = 1e-9

FLOOR_MARGIN_DB  = 20.0
FLOOR_FACTOR     = 3.0

# The envelope of an abrupt kick carries its own error, 50 to 60 dB under
# the peak a few ns after the kick, so the fit stops 40 dB down. At 60 dB
# a 0.3 ns decay read 0.78 ns.
FIT_DEPTH_DB     = 40.0
MIN_FIT_POINTS   = 5


@dataclass(frozen=True)
class KickDecay:
    """Decay of the kick's response, in seconds and volts.

    time_constant is signed: a response that grows after the kick gives a
    negative figure, and a flat one math.inf.
    """

    time_constant: float
    peak: float
    peak_time: float
    floor: float
    window: tuple

    def floor_db(self):
        """Twin's floor against the first peak, in dB (negative)."""
        if self.floor == 0.0:
            return -math.inf
        return 20.0 * math.log10(self.floor / self.peak)


# ---------------------------------------------------------------------------
# Envelope
# ---------------------------------------------------------------------------

def _high_pass_envelope(values):
    """Envelope of the part above HIGH_PASS of a record at rest at both ends.

    The filter runs forward and then backward from rest, which is filtfilt
    without its padding, so that no step is made up at either end.
    """
    sections = signal.butter(
        HIGH_PASS_ORDER, HIGH_PASS, btype="highpass", fs=1.0 / GRID_STEP,
        output="sos",
    )
    filtered = signal.sosfilt(sections, values)
    filtered = signal.sosfilt(sections, filtered[::-1])[::-1]

    # Zero padding to twice the length keeps the transform from wrapping
    # the kick's onset round to the record's end.
    count = filtered.size
    return np.abs(signal.hilbert(filtered, N=2 * count)[:count])


def _checked_kick(time, kick_time, run):
    if not time[0] <= kick_time < time[-1]:
        raise MeasureError(
            f"kick at {kick_time:.4g} s lies outside the {run} run "
            f"{time[0]:.4g} to {time[-1]:.4g} s"
        )
    if time[-1] < kick_time + END_EDGE + PEAK_SPAN:
        raise MeasureError(
            f"{run} run ends at {time[-1]:.4g} s, too soon after the kick "
            f"at {kick_time:.4g} s"
        )


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def kick_decay(time, values, twin_time, twin_values, kick_time):
    """Decay time constant of the kick's response, from a run and its twin.

    The twin is the same circuit and settings without the kick. Both are
    resampled onto one grid and subtracted, so the operating point's drift
    and any start glitch cancel, and the part above HIGH_PASS is kept. The
    time constant is -1/slope of a straight line fitted to the natural log
    of the envelope, from the first peak to the last time the envelope is
    above FLOOR_FACTOR times the twin's floor and no more than FIT_DEPTH_DB
    under the peak. Raises MeasureError when the twin's floor is less than
    FLOOR_MARGIN_DB under the first peak.
    """
    time, values = wave._checked_trace(time, values)
    twin_time, twin_values = wave._checked_trace(twin_time, twin_values)
    kick_time = float(kick_time)
    if not math.isfinite(kick_time):
        raise MeasureError("kick time is not finite")
    _checked_kick(time, kick_time, "kicked")
    _checked_kick(twin_time, kick_time, "twin")

    # common grid
    start = max(kick_time - LEAD, time[0], twin_time[0])
    stop = min(time[-1], twin_time[-1])
    count = int(math.floor((stop - start) / GRID_STEP * (1 + 1e-12))) + 1
    grid = start + GRID_STEP * np.arange(count)
    twin = np.interp(grid, twin_time, twin_values)
    response = np.interp(grid, time, values) - twin

    # The response is at rest before the kick. The twin is brought to rest
    # by taking out its operating point and drift, a least-squares quadratic.
    envelope = _high_pass_envelope(response)
    slow = np.polynomial.Polynomial.fit(grid, twin, 2)
    twin_envelope = _high_pass_envelope(twin - slow(grid))
    trusted = (grid > kick_time) & (grid <= stop - END_EDGE)

    # first peak and floor
    near = trusted & (grid <= kick_time + PEAK_SPAN)
    first = int(np.argmax(np.where(near, envelope, -1.0)))
    peak = float(envelope[first])
    if not peak > 0.0:
        raise MeasureError("no response to the kick")
    floor = float(twin_envelope[trusted].max())
    if floor > peak * 10 ** (-FLOOR_MARGIN_DB / 20):
        raise MeasureError(
            f"twin's floor {floor:.3g} V is at {20 * math.log10(floor / peak):+.1f} dB "
            f"of the first peak {peak:.3g} V, not {FLOOR_MARGIN_DB:g} dB under it"
        )

    # fit window
    level = max(FLOOR_FACTOR * floor, peak * 10 ** (-FIT_DEPTH_DB / 20))
    above = np.flatnonzero(trusted & (envelope > level))
    last = int(above[-1])
    if last <= first:
        raise MeasureError("envelope falls under the threshold at its first peak")
    window = (float(grid[first]), float(grid[last]))

    # The grid is interpolated, so its samples overstate the data and the
    # points are counted on the kicked run's own time axis.
    simulated = np.count_nonzero((time >= window[0]) & (time <= window[1]))
    if simulated < MIN_FIT_POINTS:
        raise MeasureError(
            f"{simulated} simulated points between the first peak and the "
            f"threshold, fewer than {MIN_FIT_POINTS}"
        )

    span = envelope[first:last + 1]
    if not np.all(span > 0.0):
        raise MeasureError("envelope reaches zero inside the fit window")
    slope, _ = np.polyfit(grid[first:last + 1] - window[0], np.log(span), 1)
    time_constant = math.inf if slope == 0.0 else -1.0 / float(slope)
    return KickDecay(time_constant, peak, window[0], floor, window)


def _decay_rate(time_constant):
    """1/tau, zero for a flat response and negative for a growing one."""
    return 0.0 if math.isinf(time_constant) else 1.0 / time_constant


def worst_decay(results):
    """Name and time constant of the slowest decay among named results.

    results maps a name to a time constant in seconds or to a KickDecay.
    The slowest decay is the largest time constant. A negative one grows
    and is worse than any decay, and among those the negative figure
    nearest zero, the fastest growth, is the worst.
    """
    if not results:
        raise MeasureError("no kick result to compare")
    worst = None
    for name, result in results.items():
        time_constant = float(getattr(result, "time_constant", result))
        if math.isnan(time_constant) or time_constant == 0.0:
            raise MeasureError(f"time constant of {name} is {time_constant}")
        rate = _decay_rate(time_constant)
        if worst is None or rate < worst[2]:
            worst = (name, time_constant, rate)
    return worst[0], worst[1]
