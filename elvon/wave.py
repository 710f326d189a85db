# ---------------------------------------------------------------------------
# wave.py   transient window averages, settling and tone fit
# ---------------------------------------------------------------------------

import numpy as np

from elvon.rf import MeasureError


def _checked_trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values differ in length")
    if time.size < 2:
        raise MeasureError("transient has fewer than two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("transient time is not increasing")
    if not np.all(np.isfinite(values)):
        raise MeasureError("transient holds a non-finite value")
    return time, values


def _window(time, values, start, stop):
    """Samples inside [start, stop] with both ends interpolated."""
    time, values = _checked_trace(time, values)
    if not start < stop:
        raise MeasureError("window start is not before its stop")

    # ngspice can end a hair short of tstop, so allow a relative slack
    slack = 1e-9 * max(abs(stop), abs(time[-1]))
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(
            f"transient {time[0]:.4g} to {time[-1]:.4g} s does not cover "
            f"the window {start:.4g} to {stop:.4g} s"
        )
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate((
        [np.interp(start, time, values)],
        values[inside],
        [np.interp(stop, time, values)],
    ))
    return window_time, window_values


def window_mean(time, values, start, stop):
    """Time average over [start, stop] by trapezoidal integration."""
    window_time, window_values = _window(time, values, start, stop)
    return float(np.trapezoid(window_values, window_time) / (stop - start))


def settle_time(time, values, start, final, tolerance):
    """Time after start from which values stay within tolerance of final.

    tolerance is relative to |final|. Returns zero when the trace is inside
    the band from start on, and raises when it is still outside at the end.
    """
    time, values = _checked_trace(time, values)
    if not final != 0.0:
        raise MeasureError("final value is zero, relative band is undefined")
    band = abs(final) * tolerance
    window_time, window_values = _window(time, values, start, time[-1])
    excess = np.abs(window_values - final) - band
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == window_time.size - 1:
        raise MeasureError("trace has not settled by the end of the run")

    # linear crossing between the last point outside and the next one
    t0, t1 = window_time[last], window_time[last + 1]
    e0, e1 = excess[last], excess[last + 1]
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1)
    return float(crossing - start)


def tone_phasors(time, values, frequencies, start, stop, drift=False):
    """Complex amplitudes of several tones over [start, stop].

    Least-squares fit of a cosine and sine at each frequency and an offset,
    each sample weighted by its share of the time axis so that a nonuniform
    grid does not bias the fit. Returns one a per frequency, such that
    values ~ sum Re(a exp(j w t)) + c. With drift, a straight ramp is fitted
    beside the offset, for a node whose bias still moves in the window.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 1:
        raise MeasureError("no tone frequency given")
    if np.any(frequencies <= 0) or np.unique(frequencies).size != frequencies.size:
        raise MeasureError("tone frequencies must be positive and distinct")
    window_time, window_values = _window(time, values, start, stop)
    periods = (stop - start) * np.max(frequencies)
    if window_time.size < 8 * periods:
        raise MeasureError(
            f"{window_time.size} samples for {periods:.1f} periods, "
            "too few for a tone fit"
        )

    weights = np.zeros_like(window_time)
    step = np.diff(window_time)
    weights[:-1] += step / 2
    weights[1:] += step / 2
    root = np.sqrt(weights)

    phase = 2.0 * np.pi * np.outer(window_time, frequencies)
    columns = [np.cos(phase), np.sin(phase), np.ones_like(window_time)]
    if drift:
        columns.append((window_time - 0.5 * (start + stop)) / (stop - start))
    basis = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(
        basis * root[:, None], window_values * root, rcond=None
    )
    if rank < basis.shape[1]:
        raise MeasureError("tone fit is rank deficient")
    count = frequencies.size
    return solution[:count] - 1j * solution[count:2 * count]


def tone_phasor(time, values, frequency, start, stop):
    """Complex amplitude of the tone at frequency over [start, stop]."""
    return complex(tone_phasors(time, values, [frequency], start, stop)[0])
