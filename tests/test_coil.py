# ---------------------------------------------------------------------------
# test_coil.py   inductor2 coil model against hand figures and the kit
# ---------------------------------------------------------------------------

import math
import subprocess

import numpy as np
import pytest

from conftest import CASES, run_deck_once, run_ngspice
from elvon import rf
from elvon.raw import read_raw

MU0 = 4e-7 * math.pi

# reference coil of the one-ended decks
REFERENCE = {"w": 4e-6, "s": 2.1e-6, "d": 160e-6, "turns": 6}


# ---------------------------------------------------------------------------
# Hand figures and search helpers
# ---------------------------------------------------------------------------

def current_sheet_inductance(w, s, d, turns):
    """Octagon current-sheet inductance, c1 = 1.07, c2 = 2.29, c4 = 0.19 (Mohan et al. 1999)."""
    d_out = d + 2 * turns * w + 2 * (turns - 1) * s
    d_avg = (d + d_out) / 2
    fill = (d_out - d) / (d_out + d)
    return MU0 * turns**2 * d_avg * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill**2)


def dc_resistance(w, s, d, turns):
    """TopMetal2 turns, two TopMetal1 leads and TopVia2 arrays at 27 C."""
    turns_length = 3.3137 * turns * (d + w + (turns - 1) * (w + s))
    lead_length = 30e-6 + turns * w + (turns - 1) * s
    cuts = math.floor((w / 1e-6 + 0.06) / 1.96) ** 2
    arrays = 2 * turns if turns > 1 else 0
    return 0.011 * turns_length / w + 0.018 * 2 * lead_length / w + arrays * 1.1 / cuts


def first_resonance(frequency, reactance):
    """Frequency where the reactance first falls through zero, linear between points."""
    frequency = np.asarray(frequency, dtype=float)
    reactance = np.asarray(reactance, dtype=float)
    falls = np.flatnonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))
    if falls.size == 0:
        raise rf.MeasureError("reactance never falls through zero")
    index = falls[0]
    weight = reactance[index] / (reactance[index] - reactance[index + 1])
    return frequency[index] + weight * (frequency[index + 1] - frequency[index])


def sine_fit(time, values, frequency):
    """Amplitude and phase of A sin(w t + phase) plus offset, least squares."""
    omega = 2 * math.pi * frequency
    basis = np.column_stack((np.sin(omega * time), np.cos(omega * time), np.ones_like(time)))
    (in_phase, quadrature, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(in_phase, quadrature), math.atan2(quadrature, in_phase)


@pytest.mark.parametrize("reactance, expected", [
    ([1.0, -3.0, -1.0, 2.0, -1.0], 1.25),
    ([3.0, -1.0, -1.0, 2.0, -1.0], 1.75),
    ([-1.0, 2.0, -1.0, 3.0, -2.0], 2.0 + 2.0 / 3.0),
    ([-1.0, 1.0, -2.0, 3.0, -1.0], 2.0 + 1.0 / 3.0),
])
def test_first_resonance_takes_the_first_fall(reactance, expected):
    frequency = np.arange(1.0, 6.0)
    assert first_resonance(frequency, reactance) == pytest.approx(expected)


def test_first_resonance_without_fall_raises():
    with pytest.raises(rf.MeasureError, match="never falls"):
        first_resonance([1.0, 2.0, 3.0], [1.0, 2.0, 0.5])


@pytest.mark.parametrize("phase", [0.6, -2.1])
def test_sine_fit_recovers_amplitude_and_phase(phase):
    time = np.sort(np.random.default_rng(3).uniform(0.0, 2e-9, 4000))
    values = 3e-3 * np.sin(2 * math.pi * 4e9 * time + phase) + 1e-4
    amplitude, fitted = sine_fit(time, values, 4e9)
    assert amplitude == pytest.approx(3e-3, rel=1e-9)
    assert fitted == pytest.approx(phase, abs=1e-9)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def coils(tmp_path_factory):
    folder = run_deck_once(tmp_path_factory, "coil_reference.cir")
    return read_raw(folder / "z.raw", ["frequency", "v(ref)", "v(turns)", "v(wide)"])


@pytest.fixture(scope="module")
def octagon(tmp_path_factory):
    folder = run_deck_once(tmp_path_factory, "coil_octagon.cir")
    data = read_raw(folder / "z.raw", ["frequency", "v(a)", "v(b)"])
    frequency = data["frequency"]
    impedance = data["v(a)"] - data["v(b)"]

    # 100 MHz for the low-frequency figures, the sweep's first point for DC
    low = rf.interpolate_at(frequency, impedance, 100e6)
    resonance = first_resonance(frequency, np.imag(impedance))
    quality = np.imag(impedance) / np.real(impedance)
    peak_q, peak_frequency = rf.band_extremum(frequency, quality, frequency[0], resonance, "max")
    return {
        "inductance_nh":     np.imag(low) / (2 * math.pi * 100e6) * 1e9,
        "dc_resistance_ohm": float(np.real(impedance[0])),
        "resistance_ohm":    float(np.real(low)),
        "peak_q":            peak_q,
        "peak_q_ghz":        peak_frequency / 1e9,
        "resonance_ghz":     resonance / 1e9,
    }


# ---------------------------------------------------------------------------
# Inductance and DC resistance
# ---------------------------------------------------------------------------

def test_inductance_matches_current_sheet_expression(coils):
    expected = current_sheet_inductance(**REFERENCE)

    # d_out 229 um, d_avg 194.5 um, fill 0.1774 by hand
    assert expected == pytest.approx(12.07e-9, rel=1e-3)

    impedance = rf.interpolate_at(coils["frequency"], coils["v(ref)"], 100e6)
    inductance = np.imag(impedance) / (2 * math.pi * 100e6)
    assert inductance == pytest.approx(expected, rel=0.01), (
        f"{inductance * 1e9:.3f} nH against {expected * 1e9:.3f} nH"
    )


@pytest.mark.parametrize("deck, temperature", [
    ("coil_dc.cir", 27.0),
    ("coil_dc_hot.cir", 85.0),
    ("coil_dc_cold.cir", -40.0),
])
def test_dc_resistance_follows_sheet_resistance(tmp_path, deck, temperature):
    run_ngspice(deck, tmp_path)
    measured = float(np.real(read_raw(tmp_path / "op.raw", ["v(a)"])["v(a)"][0]))

    # turns 10.634, leads 0.581 and vias 3.300 ohm by hand at 27 C
    at_27 = dc_resistance(**REFERENCE)
    assert at_27 == pytest.approx(14.515, rel=1e-3)

    # TopMetal2 coefficient from 27 C
    expected = at_27 * (1 + 3.8e-3 * (temperature - 27.0))
    assert measured == pytest.approx(expected, rel=0.01), (
        f"{measured:.3f} ohm against {expected:.3f} ohm at {temperature:g} C"
    )


# ---------------------------------------------------------------------------
# Quality factor and self-resonance
# ---------------------------------------------------------------------------

def test_quality_factor_peaks_then_falls_to_zero_at_resonance(coils):
    frequency = coils["frequency"]
    impedance = coils["v(ref)"]
    quality = np.imag(impedance) / np.real(impedance)
    resonance = first_resonance(frequency, np.imag(impedance))
    below = frequency < resonance

    assert np.all(np.real(impedance) > 0)
    assert np.all(quality[below] > 0)
    assert quality[np.argmax(~below)] <= 0

    peak = int(np.argmax(quality))
    last = int(np.flatnonzero(below)[-1])
    assert 0 < peak < last
    assert quality[peak] > quality[0] and quality[peak] > 5 * quality[last]
    assert np.all(np.diff(quality[peak:last + 1]) < 0)

    # Q and Im(Z) change sign in the same sweep step
    step = frequency[1] - frequency[0]
    assert abs(first_resonance(frequency, quality) - resonance) < step


@pytest.mark.parametrize("node, change", [("v(turns)", "7 turns"), ("v(wide)", "6 um wide")])
def test_resonance_falls_with_larger_coil(coils, node, change):
    frequency = coils["frequency"]
    reference = first_resonance(frequency, np.imag(coils["v(ref)"]))
    larger = first_resonance(frequency, np.imag(coils[node]))
    assert larger < reference, (
        f"{change}: {larger / 1e9:.2f} GHz, reference {reference / 1e9:.2f} GHz"
    )


# ---------------------------------------------------------------------------
# Noise and transient
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [3.1e9, 4.0e9, 5.0e9])
def test_noise_is_thermal_noise_of_real_part(tmp_path, frequency):
    run_ngspice("coil_noise.cir", tmp_path)
    ac = read_raw(tmp_path / "z.raw", ["frequency", "v(a)"])
    noise = read_raw(tmp_path / "noise.raw", ["frequency", "onoise_spectrum"])

    resistance = float(np.real(rf.interpolate_at(ac["frequency"], ac["v(a)"], frequency)))
    onoise = float(np.real(rf.interpolate_at(noise["frequency"], noise["onoise_spectrum"], frequency)))
    ratio = rf.resistor_noise_ratio(onoise, resistance, 27.0)
    assert ratio == pytest.approx(1.0, rel=0.02), (
        f"noise power {ratio:.4f} of 4kT Re(Z), Re(Z) {resistance:.2f} ohm"
    )


def test_transient_matches_ac_at_4_ghz(tmp_path):
    run_ngspice("coil_tran.cir", tmp_path)
    ac = read_raw(tmp_path / "z.raw", ["frequency", "v(a)"])
    tran = read_raw(tmp_path / "tran.raw", ["time", "v(a)"])
    impedance = complex(ac["v(a)"][0])

    # last 8 periods of the 12 ns run, the coil's L/R is 0.8 ns
    time = tran["time"]
    window = time >= time[-1] - 8 / 4e9
    amplitude, phase = sine_fit(time[window], np.real(tran["v(a)"][window]), 4e9)

    # 1 mA peak drive
    expected = 1e-3 * abs(impedance)
    assert amplitude == pytest.approx(expected, rel=0.02), (
        f"{amplitude * 1e3:.3f} mV against {expected * 1e3:.3f} mV"
    )
    difference = math.degrees(math.remainder(phase - np.angle(impedance), 2 * math.pi))
    assert abs(difference) < 2.0, f"phase off by {difference:.2f} deg"


# ---------------------------------------------------------------------------
# Kit 2-turn octagon
# ---------------------------------------------------------------------------

# Kit vendor's octagon SG13_Octagon_L2n0 (w 12 um, s 3 um, d 200 um, 2 turns)
# in the IHP Open PDK, from "openEMS for IHP SG13G2 technology", sections
# "Python example" (EM, 1 um mesh) and "Matlab example", and its measured
# dies. The EM resistance is at DC and the measured one at 100 MHz.
# Inductance is held to 10 percent, the lscale corners of the coil sweep.
# The rest is held to 15 percent, the substrate and capacitance of the pi
# model being estimates from the stack.
OCTAGON = [
    # figure               source      value  tolerance
    ("inductance_nh",      "EM",       1.686, 0.10),
    ("inductance_nh",      "measured", 1.66,  0.10),
    ("dc_resistance_ohm",  "EM",       1.59,  0.15),
    ("resistance_ohm",     "measured", 1.51,  0.15),
    ("peak_q",             "EM",       21.5,  0.15),
    ("peak_q",             "measured", 23.3,  0.15),
    ("peak_q_ghz",         "EM",       8.55,  0.15),
    ("peak_q_ghz",         "measured", 9.0,   0.15),
    ("resonance_ghz",      "EM",       22.8,  0.15),
    ("resonance_ghz",      "measured", 25.4,  0.15),
]


@pytest.mark.parametrize("figure, source, reference, tolerance", OCTAGON)
def test_octagon_against_kit(octagon, figure, source, reference, tolerance):
    model = octagon[figure]
    error = model / reference - 1
    assert abs(error) <= tolerance, (
        f"{figure}: model {model:.3g} against {source} {reference:.3g}, "
        f"error {error:+.1%}, tolerance {tolerance:.0%}"
    )


# ---------------------------------------------------------------------------
# Garbled parameters
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("deck", ["coil_turns_zero.cir", "coil_under_minimum.cir"])
def test_garbled_geometry_stops_the_run(tmp_path, deck):
    # run_ngspice asserts success, so ngspice is called here directly
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / deck)],
        cwd=tmp_path, capture_output=True, text=True, timeout=60,
    )
    log = result.stdout + result.stderr
    assert result.returncode != 0, f"ngspice accepted {deck}:\n{log}"
    assert not (tmp_path / "op.raw").exists()
    assert "v(a) =" not in log
    assert "inductor2_geometry_outside_pcell_range" in log, log
