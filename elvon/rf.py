# ---------------------------------------------------------------------------
# rf.py   band extrema, S-parameters and noise figure
# ---------------------------------------------------------------------------

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0        = 290.0
Z0        = 50.0


class MeasureError(Exception):
    """A figure cannot be computed from the data given."""


# ---------------------------------------------------------------------------
# Sweep helpers
# ---------------------------------------------------------------------------

def _checked_sweep(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or frequency.shape != values.shape[:1]:
        raise MeasureError("frequency and values differ in length")
    if frequency.size < 1:
        raise MeasureError("sweep is empty")
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError("sweep frequency is not strictly increasing")
    return frequency, values


def interpolate_at(frequency, values, at):
    """Value at frequency at, linear between the neighbouring sweep points."""
    frequency, values = _checked_sweep(frequency, values)

    # a single-point sweep answers only for its own frequency
    if frequency.size == 1 and abs(at - frequency[0]) <= 1e-9 * abs(frequency[0]):
        at = frequency[0]
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(
            f"{at / 1e9:g} GHz lies outside the sweep "
            f"{frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz"
        )
    index = int(np.searchsorted(frequency, at))
    if frequency[index] == at:
        result = values[index]
    else:
        weight = (at - frequency[index - 1]) / (frequency[index] - frequency[index - 1])
        result = values[index - 1] + weight * (values[index] - values[index - 1])
    if not np.all(np.isfinite(result)):
        raise MeasureError(f"value at {at / 1e9:g} GHz is not finite")
    return result


def band_values(frequency, values, low, high):
    """Sweep points strictly inside the band plus both edges interpolated."""
    frequency, values = _checked_sweep(frequency, values)
    if low >= high:
        raise MeasureError("band edges are out of order")
    inside = (frequency > low) & (frequency < high)
    band_frequency = np.concatenate(([low], frequency[inside], [high]))
    band = np.concatenate((
        [interpolate_at(frequency, values, low)],
        values[inside],
        [interpolate_at(frequency, values, high)],
    ))
    if not np.all(np.isfinite(band)):
        raise MeasureError(
            f"non-finite value in band {low / 1e9:g} to {high / 1e9:g} GHz"
        )
    return band_frequency, band


def band_extremum(frequency, values, low, high, kind):
    """Least (kind 'min') or greatest (kind 'max') value over the band.

    Returns the value and its frequency. The band edges are included by
    linear interpolation, so a coarse grid cannot miss an edge.
    """
    band_frequency, band = band_values(frequency, np.real(values), low, high)
    if kind == "min":
        index = int(np.argmin(band))
    elif kind == "max":
        index = int(np.argmax(band))
    else:
        raise ValueError(f"kind must be 'min' or 'max', not {kind!r}")
    return float(band[index]), float(band_frequency[index])


# ---------------------------------------------------------------------------
# Gain and match from node voltages
# ---------------------------------------------------------------------------

def db20(values):
    magnitude = np.abs(np.asarray(values))
    with np.errstate(divide="ignore", invalid="ignore"):
        result = 20.0 * np.log10(magnitude)
    return result


def db10(values):
    with np.errstate(divide="ignore", invalid="ignore"):
        result = 10.0 * np.log10(np.asarray(values, dtype=float))
    return result


def voltage_gain(v_rfout):
    """Gain 2 Vout / Vs for a 1 V source behind 50 ohm."""
    return 2.0 * np.asarray(v_rfout)


def input_reflection(v_port):
    """S11 at the plane right after the 50 ohm source resistor."""
    return 2.0 * np.asarray(v_port) - 1.0


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def noise_factor(inoise):
    """Noise factor from the input-referred noise voltage density.

    inoise is referred to the source voltage, with the 50 ohm source
    resistor at 290 K.
    """
    inoise = np.abs(np.asarray(inoise, dtype=float))
    return inoise**2 / (4.0 * BOLTZMANN * T0 * Z0)


def noise_figure_db(inoise):
    return db10(noise_factor(inoise))


def resistor_noise_ratio(onoise, resistance, temperature_c):
    """Measured noise power over the 4kTR of a resistor at temperature_c."""
    kelvin = float(temperature_c) + 273.15
    if not kelvin > 0.0:
        raise MeasureError(f"temperature {temperature_c} C is not physical")
    if not resistance > 0.0:
        raise MeasureError(f"resistance {resistance} ohm is not positive")
    return float(onoise) ** 2 / (4.0 * BOLTZMANN * kelvin * float(resistance))


# ---------------------------------------------------------------------------
# Two-port and stability
# ---------------------------------------------------------------------------

def two_port(frequency, s11, s12, s21, s22):
    """scikit-rf Network on 50 ohm from the four S-parameter vectors."""
    frequency = np.asarray(frequency, dtype=float)
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 0, 1] = s12
    s[:, 1, 0] = s21
    s[:, 1, 1] = s22
    if not np.all(np.isfinite(s)):
        raise MeasureError("S-parameters hold a non-finite value")
    return skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0
    )


def check_port_order(network, low, high):
    """Raise when the reverse transmission exceeds the forward one in band.

    Port 1 must be the input. An amplifier with |S12| above |S21| has its
    ports swapped.
    """
    frequency = network.frequency.f
    inside = (frequency >= low) & (frequency <= high)
    if not np.any(inside):
        raise MeasureError(
            f"no S-parameter point in band {low / 1e9:g} to {high / 1e9:g} GHz"
        )
    forward = np.abs(network.s[inside, 1, 0])
    reverse = np.abs(network.s[inside, 0, 1])
    swapped = reverse > forward
    if np.any(swapped):
        where = frequency[inside][np.argmax(swapped)]
        raise MeasureError(
            f"|S12| exceeds |S21| at {where / 1e9:g} GHz, ports are swapped"
        )


def stability(network):
    """Least Rollett K and greatest |S11 S22 - S12 S21| over the sweep."""
    if network.nports != 2:
        raise MeasureError(f"network has {network.nports} ports, not 2")
    s = network.s
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    rollett = network.stability
    if not np.all(np.isfinite(rollett)):
        raise MeasureError("Rollett K is not finite (zero |S12| or |S21|)")
    return float(np.min(rollett)), float(np.max(delta))
