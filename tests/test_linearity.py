# ---------------------------------------------------------------------------
# test_linearity.py   two-tone IM3 and IIP3 reduction
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import CASES, nonuniform_time, run_deck_once, run_ngspice, run_post
from elvon import linearity, rf

LOW      = 3.95e9
HIGH     = 4.05e9
WINDOW   = (10e-9, 30e-9)

# chain of two_tone.cir
GAIN_D1  = 8.0
A1       = 1.0
A3       = -0.5
GAIN_OUT = 0.7
LEVELS   = {"low": -40.0, "high": -30.0}


def tone_amplitude(dbm):
    """Open-circuit peak of a 50 ohm source that gives dbm a tone."""
    return math.sqrt(8 * rf.Z0 * 1e-3 * 10 ** (dbm / 10))


def intercept_dbm(a1, a3, gain):
    """IIP3 from 50 ohm of a matched chain with the cubic after gain."""
    at_cubic = math.sqrt(4.0 / 3.0 * abs(a1 / a3))
    at_input = at_cubic / gain
    return 10 * math.log10(at_input**2 / (2 * rf.Z0) / 1e-3)


def fifth_order(a1, a3, a5, amplitude):
    """Tone and IM3 of a1 x + a3 x^3 + a5 x^5 for two tones of this amplitude.

    Expanding (cos a + cos b)^5 gives 25/4 at each tone and 25/8 at 2a - b,
    beside the cubic's 9/4 and 3/4.
    """
    tone = a1 * amplitude + 9 / 4 * a3 * amplitude**3 + 25 / 4 * a5 * amplitude**5
    im3 = 3 / 4 * a3 * amplitude**3 + 25 / 8 * a5 * amplitude**5
    return tone, im3


def synthetic(time, low, high, im3_low, im3_high, offset=0.0):
    values = offset + low * np.cos(2 * np.pi * LOW * time + 0.3)
    values += high * np.cos(2 * np.pi * HIGH * time - 1.1)
    values += im3_low * np.cos(2 * np.pi * (2 * LOW - HIGH) * time + 2.0)
    values += im3_high * np.cos(2 * np.pi * (2 * HIGH - LOW) * time - 0.4)
    return values


def record_time():
    return nonuniform_time(WINDOW[1], 20000, seed=3)


def chain_run(folder, a5=0.0):
    """Run two_tone.cir, with a fifth-order term a5 d1^5 added to the cubic stage."""
    deck = (CASES / "two_tone.cir").read_text()
    cubic = "v = v(d1) - 0.5 * v(d1) * v(d1) * v(d1)"
    assert cubic in deck
    deck = deck.replace(cubic, f"{cubic} + ({a5:g}) * pwr(v(d1), 5)")
    path = folder / "two_tone.cir"
    path.write_text(deck)
    run_ngspice(path, folder)
    return folder


@pytest.fixture(scope="module")
def cubic_run(tmp_path_factory):
    return run_deck_once(tmp_path_factory, "two_tone.cir")


def chain_expectation(a5):
    """Intercept at each level and IM3 slope of the chain, by hand."""
    intercepts, im3_db = {}, {}
    for level, dbm in LEVELS.items():
        amplitude = GAIN_D1 * tone_amplitude(dbm) / 2
        tone, im3 = fifth_order(A1, A3, a5, amplitude)
        im3_dbc = 20 * math.log10(abs(im3 / tone))
        intercepts[level] = dbm - im3_dbc / 2
        im3_db[level] = 20 * math.log10(abs(GAIN_OUT * im3))
    slope = (im3_db["high"] - im3_db["low"]) / (LEVELS["high"] - LEVELS["low"])
    return intercepts, slope


# ---------------------------------------------------------------------------
# Known cubic
# ---------------------------------------------------------------------------

def test_cubic_chain_at_two_levels(cubic_run):
    result = run_post("linearity", cubic_run)
    assert result.returncode == 0, result.stderr
    figures = result.figures
    expected = intercept_dbm(A1, A3, GAIN_D1)
    assert expected == pytest.approx(-3.80, abs=0.01)
    for level, dbm in LEVELS.items():
        assert figures[f"pin_{level}_dbm"] == pytest.approx(dbm, abs=0.01)
        assert figures[f"iip3_{level}_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_cubic_chain_im3_by_node(cubic_run):
    figures = run_post("linearity", cubic_run).figures
    for level, dbm in LEVELS.items():
        amplitude = GAIN_D1 * tone_amplitude(dbm) / 2
        expected_dbc = 20 * math.log10(0.75 * abs(A3) * amplitude**2 / A1)
        assert figures[f"im3_d3_{level}_dbc"] == pytest.approx(expected_dbc, abs=0.1)
        assert figures[f"im3_rfout_{level}_dbc"] == pytest.approx(expected_dbc, abs=0.1)
        assert figures[f"im3_d1_{level}_dbc"] < expected_dbc - 60
    assert figures["im3_rfout_high_dbc"] - figures["im3_rfout_low_dbc"] == pytest.approx(20.0, abs=0.1)
    assert figures["tone_gain_db"] == pytest.approx(
        20 * math.log10(GAIN_D1 * A1 * GAIN_OUT), abs=0.05)


def test_hand_figures_of_the_fifth_order_chain():
    # d1 carries 25.30 and 80.00 mV a tone; with a5 = -8 the IM3 at d3 is
    # 6.3306e-6 and 2.7392e-4 V against tones of 25.28 and 79.26 mV
    intercepts, slope = chain_expectation(-8.0)
    assert intercepts["low"] == pytest.approx(-3.987, abs=0.01)
    assert intercepts["high"] == pytest.approx(-5.386, abs=0.01)
    assert slope == pytest.approx(3.2724, abs=0.001)


@pytest.mark.parametrize("a5", [-8.0, 8.0])
def test_fifth_order_chain(tmp_path, a5):
    intercepts, slope = chain_expectation(a5)
    result = run_post("linearity", chain_run(tmp_path, a5))
    assert result.returncode == 0, result.stderr
    figures = result.figures
    for level in LEVELS:
        assert figures[f"iip3_{level}_dbm"] == pytest.approx(intercepts[level], abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(min(intercepts.values()), abs=0.05)
    assert figures["im3_slope"] == pytest.approx(slope, abs=0.01)

    # a fifth order of the cubic's sign steepens the slope and lowers the
    # intercept at the high level; the other sign does the reverse
    if a5 < 0:
        assert figures["im3_slope"] > 3.2
        assert figures["iip3_dbm"] == figures["iip3_high_dbm"] < figures["iip3_low_dbm"] - 0.3
    else:
        assert figures["im3_slope"] < 2.8
        assert figures["iip3_dbm"] == figures["iip3_low_dbm"] < figures["iip3_high_dbm"] - 0.3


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


def synthetic_levels(a5):
    """Pin, IIP3 and absolute IM3 of a memoryless stage at 10 dB apart."""
    time = record_time()
    figures = []
    for amplitude in (0.05, 0.05 * math.sqrt(10)):
        node = amplitude * (np.cos(2 * np.pi * LOW * time) + np.cos(2 * np.pi * HIGH * time))
        output = A1 * node + A3 * node**3 + a5 * node**5
        tones = linearity.two_tone(time, output, LOW, HIGH, *WINDOW)
        drive = linearity.two_tone(time, 2 * node, LOW, HIGH, *WINDOW)
        power = linearity.available_power_dbm(drive.low)
        figures.append((power, linearity.iip3_dbm(power, tones.im3_dbc()), tones.im3_db()))
    return figures


def test_synthetic_cubic_slope_is_three():
    (low_dbm, low_iip3, low_im3), (high_dbm, high_iip3, high_im3) = synthetic_levels(0.0)
    assert high_dbm - low_dbm == pytest.approx(10.0, abs=0.001)
    assert linearity.im3_slope(low_dbm, high_dbm, low_im3, high_im3) == pytest.approx(3.0, abs=0.005)
    assert low_iip3 == pytest.approx(intercept_dbm(A1, A3, 1.0), abs=0.05)

    # the tones compress by 0.19 dB at the high level, so its intercept is lower
    assert high_iip3 == pytest.approx(14.136, abs=0.02)
    assert linearity.lower_intercept([low_iip3, high_iip3]) == high_iip3


def test_synthetic_fifth_order_by_hand():
    # x = 0.05 and 0.1581 V a tone with a5 = -5: IM3 5.1758e-5 and 3.0264e-3 V,
    # tones 0.049850 and 0.150579 V, from pin -16.02 and -6.02 dBm
    figures = synthetic_levels(-5.0)
    (low_dbm, low_iip3, low_im3), (high_dbm, high_iip3, high_im3) = figures
    assert linearity.im3_slope(low_dbm, high_dbm, low_im3, high_im3) == pytest.approx(3.534, abs=0.005)
    assert low_iip3 == pytest.approx(13.816, abs=0.02)
    assert high_iip3 == pytest.approx(10.948, abs=0.02)
    assert linearity.lower_intercept([low_iip3, high_iip3]) == pytest.approx(10.948, abs=0.02)


@pytest.mark.parametrize("intercepts", [(-5.18, -7.44), (-7.44, -5.18)])
def test_lower_intercept_in_either_order(intercepts):
    assert linearity.lower_intercept(intercepts) == -7.44
    assert linearity.lower_intercept(iter(intercepts)) == -7.44


def test_lone_or_broken_intercept_fails():
    with pytest.raises(rf.MeasureError, match="two levels"):
        linearity.lower_intercept([-5.0])
    with pytest.raises(rf.MeasureError):
        linearity.lower_intercept([-5.0, float("nan")])
    with pytest.raises(rf.MeasureError, match="apart"):
        linearity.im3_slope(-30.0, -30.0, -80.0, -50.0)
    with pytest.raises(rf.MeasureError, match="apart"):
        linearity.im3_slope(-30.0, -40.0, -50.0, -80.0)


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


def test_bias_ramp_stays_out_of_im3():
    # the follower's bias rises by some 6 mV over the window at -30 dBm
    time = record_time()
    values = synthetic(time, 0.1, 0.1, 1e-5, 1e-5, offset=0.4)
    values += 6e-3 * time / WINDOW[1]
    tones = linearity.two_tone(time, values, LOW, HIGH, *WINDOW)
    assert tones.im3_dbc() == pytest.approx(-80.0, abs=0.05)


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

def copy_run(source, target, names=("op.raw", "lin_low.raw", "lin_high.raw")):
    for name in names:
        (target / name).write_bytes((source / name).read_bytes())
    return target


@pytest.mark.parametrize("missing", ["lin_low.raw", "lin_high.raw"])
def test_missing_level_fails(cubic_run, tmp_path, missing):
    names = [name for name in ("op.raw", "lin_low.raw", "lin_high.raw") if name != missing]
    result = run_post("linearity", copy_run(cubic_run, tmp_path, names))
    assert result.returncode != 0
    assert "iip3_dbm" not in result.figures
    assert "im3_slope" not in result.figures
    assert missing in result.stderr


def test_level_that_did_not_change_fails(cubic_run, tmp_path):
    copy_run(cubic_run, tmp_path)
    (tmp_path / "lin_high.raw").write_bytes((cubic_run / "lin_low.raw").read_bytes())
    result = run_post("linearity", tmp_path)
    assert result.returncode != 0
    assert "iip3_dbm" not in result.figures
    assert "im3_slope" not in result.figures
    assert "not -30 dBm" in result.stderr


@pytest.mark.parametrize("name", ["lin_low.raw", "lin_high.raw"])
def test_truncated_record_fails(cubic_run, tmp_path, name):
    copy_run(cubic_run, tmp_path)
    data = (tmp_path / name).read_bytes()
    (tmp_path / name).write_bytes(data[: len(data) * 2 // 3])
    result = run_post("linearity", tmp_path)
    assert result.returncode != 0
    assert "iip3_dbm" not in result.figures
    assert "im3_slope" not in result.figures


def test_garbled_record_fails(cubic_run, tmp_path):
    copy_run(cubic_run, tmp_path)
    data = (tmp_path / "lin_high.raw").read_bytes()
    assert data.count(b"No. Points:") == 1
    (tmp_path / "lin_high.raw").write_bytes(data.replace(b"No. Points:", b"No. Pts ?:"))
    result = run_post("linearity", tmp_path)
    assert result.returncode != 0
    assert "iip3_dbm" not in result.figures
    assert "im3_slope" not in result.figures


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
