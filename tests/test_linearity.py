# ---------------------------------------------------------------------------
# test_linearity.py   two-tone IM3 and IIP3 reduction
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import nonuniform_time, run_deck_once, run_post
from elvon import linearity, rf

LOW      = 3.95e9
HIGH     = 4.05e9
WINDOW   = (10e-9, 30e-9)

# chain of two_tone.cir
GAIN_D1  = 8.0
A1       = 1.0
A3       = -0.5
GAIN_OUT = 0.7
TONE     = 11.247e-3


def intercept_dbm(a1, a3, gain):
    """IIP3 from 50 ohm of a matched chain with the cubic after gain."""
    at_cubic = math.sqrt(4.0 / 3.0 * abs(a1 / a3))
    at_input = at_cubic / gain
    return 10 * math.log10(at_input**2 / (2 * rf.Z0) / 1e-3)


def synthetic(time, low, high, im3_low, im3_high, offset=0.0):
    values = offset + low * np.cos(2 * np.pi * LOW * time + 0.3)
    values += high * np.cos(2 * np.pi * HIGH * time - 1.1)
    values += im3_low * np.cos(2 * np.pi * (2 * LOW - HIGH) * time + 2.0)
    values += im3_high * np.cos(2 * np.pi * (2 * HIGH - LOW) * time - 0.4)
    return values


def record_time():
    return nonuniform_time(WINDOW[1], 20000, seed=3)


@pytest.fixture(scope="module")
def cubic_run(tmp_path_factory):
    return run_deck_once(tmp_path_factory, "two_tone.cir")


# ---------------------------------------------------------------------------
# Known cubic
# ---------------------------------------------------------------------------

def test_cubic_chain_intercept(cubic_run):
    result = run_post("linearity", cubic_run)
    assert result.returncode == 0, result.stderr
    figures = result.figures
    expected = intercept_dbm(A1, A3, GAIN_D1)
    assert expected == pytest.approx(-3.80, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["pin_dbm"] == pytest.approx(-35.0, abs=0.01)


def test_cubic_chain_im3_by_node(cubic_run):
    figures = run_post("linearity", cubic_run).figures
    amplitude = GAIN_D1 * TONE / 2
    expected_dbc = 20 * math.log10(0.75 * abs(A3) * amplitude**2 / A1)
    assert figures["im3_d3_dbc"] == pytest.approx(expected_dbc, abs=0.1)
    assert figures["im3_rfout_dbc"] == pytest.approx(expected_dbc, abs=0.1)
    assert figures["im3_d1_dbc"] < expected_dbc - 60
    assert figures["tone_gain_db"] == pytest.approx(
        20 * math.log10(GAIN_D1 * A1 * GAIN_OUT), abs=0.05)


def test_intercept_from_synthetic_cubic():
    time = record_time()
    for a3 in (-0.5, -1.0):
        amplitude = 0.05
        source = 2 * amplitude * (np.cos(2 * np.pi * LOW * time) + np.cos(2 * np.pi * HIGH * time))
        node = source / 2
        output = A1 * node + a3 * node**3
        tones = linearity.two_tone(time, output, LOW, HIGH, *WINDOW)
        drive = linearity.two_tone(time, source, LOW, HIGH, *WINDOW)
        result = linearity.iip3_dbm(linearity.available_power_dbm(drive.low), tones.im3_dbc())
        assert result == pytest.approx(intercept_dbm(A1, a3, 1.0), abs=0.05)

    # a cubic twice as strong moves the intercept by 3 dB
    assert intercept_dbm(A1, -0.5, 1.0) - intercept_dbm(A1, -1.0, 1.0) == pytest.approx(3.01, abs=0.01)


# ---------------------------------------------------------------------------
# Worse sideband
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("im3_low, im3_high", [(2e-4, 5e-5), (5e-5, 2e-4)])
def test_worse_sideband_is_taken(im3_low, im3_high):
    time = record_time()
    values = synthetic(time, 0.1, 0.1, im3_low, im3_high, offset=0.4)
    tones = linearity.two_tone(time, values, LOW, HIGH, *WINDOW)
    assert tones.im3_dbc() == pytest.approx(20 * math.log10(2e-4 / 0.1), abs=0.01)


@pytest.mark.parametrize("low, high", [(0.1, 0.05), (0.05, 0.1)])
def test_sideband_against_its_own_tone(low, high):
    tones = linearity.TwoTone(low, high, 1e-4, 1e-4)
    assert tones.im3_dbc() == pytest.approx(20 * math.log10(1e-4 / 0.05))


def test_second_order_products_stay_out_of_im3():
    time = record_time()
    values = synthetic(time, 0.1, 0.1, 1e-5, 1e-5)
    for frequency in (HIGH - LOW, LOW + HIGH, 2 * LOW, 2 * HIGH):
        values += 0.02 * np.cos(2 * np.pi * frequency * time)
    tones = linearity.two_tone(time, values, LOW, HIGH, *WINDOW)
    assert tones.im3_dbc() == pytest.approx(-80.0, abs=0.05)


# ---------------------------------------------------------------------------
# Missing and garbled records
# ---------------------------------------------------------------------------

def test_missing_record_fails(cubic_run, tmp_path):
    (tmp_path / "op.raw").write_bytes((cubic_run / "op.raw").read_bytes())
    result = run_post("linearity", tmp_path)
    assert result.returncode != 0
    assert "iip3_dbm" not in result.figures
    assert "lin.raw" in result.stderr


def test_truncated_record_fails(cubic_run, tmp_path):
    for name in ("op.raw", "lin.raw"):
        (tmp_path / name).write_bytes((cubic_run / name).read_bytes())
    data = (tmp_path / "lin.raw").read_bytes()
    (tmp_path / "lin.raw").write_bytes(data[: len(data) * 2 // 3])
    result = run_post("linearity", tmp_path)
    assert result.returncode != 0
    assert "iip3_dbm" not in result.figures


def test_silent_output_fails():
    time = record_time()
    with pytest.raises(rf.MeasureError):
        linearity.two_tone(time, np.zeros_like(time), LOW, HIGH, *WINDOW).im3_dbc()
    with pytest.raises(rf.MeasureError):
        linearity.iip3_dbm(-35.0, 3.0)


def test_window_past_the_record_fails():
    time = np.linspace(0, 20e-9, 10001)
    values = synthetic(time, 0.1, 0.1, 1e-4, 1e-4)
    with pytest.raises(rf.MeasureError, match="does not cover"):
        linearity.two_tone(time, values, LOW, HIGH, *WINDOW)
