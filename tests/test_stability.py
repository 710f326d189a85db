# ---------------------------------------------------------------------------
# test_stability.py   Rollett K, delta and port order
# ---------------------------------------------------------------------------

import numpy as np
import pytest
import skrf

from conftest import run_ngspice, run_post
from elvon import rf

# ---------------------------------------------------------------------------
# Stage of amplifier_sp.cir
# ---------------------------------------------------------------------------

INPUT_RESISTANCE   = 100.0
TRANSCONDUCTANCE   = 50e-3
OUTPUT_RESISTANCE  = 200.0
FEEDBACK_R         = 2e3
FEEDBACK_C         = 20e-15


def stage_network(frequency, capacitance=FEEDBACK_C):
    """Two-port of the stage from its admittance matrix."""
    frequency = np.asarray(frequency, dtype=float)
    feedback = 1 / FEEDBACK_R + 1j * 2 * np.pi * frequency * capacitance
    y = np.empty((frequency.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / INPUT_RESISTANCE + feedback
    y[:, 0, 1] = -feedback
    y[:, 1, 0] = TRANSCONDUCTANCE - feedback
    y[:, 1, 1] = 1 / OUTPUT_RESISTANCE + feedback
    s = skrf.network.y2s(y, z0=50.0)
    return rf.two_port(frequency, s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])


def swapped(network):
    return rf.two_port(
        network.frequency.f,
        network.s[:, 0, 0], network.s[:, 1, 0], network.s[:, 0, 1], network.s[:, 1, 1],
    )


def test_stability_matches_closed_form(tmp_path):
    run_ngspice("amplifier_sp.cir", tmp_path)
    result = run_post("stability", tmp_path)
    assert result.returncode == 0, result.stderr

    network = stage_network(np.linspace(100e6, 20e9, 200))
    s = network.s
    rollett = (
        1 - np.abs(s[:, 0, 0])**2 - np.abs(s[:, 1, 1])**2
        + np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])**2
    ) / (2 * np.abs(s[:, 0, 1] * s[:, 1, 0]))
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    assert result.figures["k_min"] == pytest.approx(rollett.min(), rel=1e-3)
    assert result.figures["delta_max"] == pytest.approx(delta.max(), rel=1e-3)
    assert result.figures["op_idd_ma"] == pytest.approx(5.0, rel=1e-4)


def test_forward_network_passes_port_check():
    network = stage_network(np.linspace(100e6, 20e9, 200))
    rf.check_port_order(network, 3.1e9, 5.0e9)
    assert np.all(network.stability > 1)


def test_exchanged_transmission_raises():
    network = swapped(stage_network(np.linspace(100e6, 20e9, 200)))
    with pytest.raises(rf.MeasureError, match="swapped"):
        rf.check_port_order(network, 3.1e9, 5.0e9)


def test_swapped_deck_fails_the_run(tmp_path):
    run_ngspice("amplifier_sp_swapped.cir", tmp_path)
    result = run_post("stability", tmp_path)
    assert result.returncode != 0
    assert "k_min" not in result.figures
    assert "delta_max" not in result.figures
    assert "swapped" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_port_check_needs_band_points():
    network = stage_network(np.linspace(6e9, 20e9, 50))
    with pytest.raises(rf.MeasureError, match="no S-parameter point"):
        rf.check_port_order(network, 3.1e9, 5.0e9)


def test_port_check_threshold_is_unity():
    frequency = np.linspace(3.0e9, 5.2e9, 23)
    forward = np.full(frequency.size, 0.5 + 0j)
    reflection = np.full(frequency.size, 0.1 + 0j)

    # reverse just below forward everywhere passes
    network = rf.two_port(frequency, reflection, 0.49 * np.ones(23), forward, reflection)
    rf.check_port_order(network, 3.1e9, 5.0e9)

    # one in-band point with reverse 2 percent above forward fails
    reverse = 0.49 * np.ones(23, dtype=complex)
    reverse[12] = 0.51
    network = rf.two_port(frequency, reflection, reverse, forward, reflection)
    with pytest.raises(rf.MeasureError, match="swapped"):
        rf.check_port_order(network, 3.1e9, 5.0e9)
