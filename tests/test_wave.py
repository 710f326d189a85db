# ---------------------------------------------------------------------------
# test_wave.py   window averages, settling and tone fit
# ---------------------------------------------------------------------------

import io
import math

import numpy as np
import pytest

from conftest import nonuniform_time
from elvon import rf, wave
from elvon.post import Report


def test_tone_phasor_on_nonuniform_grid():
    time = nonuniform_time(20e-9, 6000)
    values = 0.3 + 0.02 * np.cos(2 * np.pi * 4e9 * time + 0.7)
    values += 0.01 * np.cos(2 * np.pi * 12e9 * time)
    phasor = wave.tone_phasor(time, values, 4e9, 10e-9, 20e-9)
    assert abs(phasor) == pytest.approx(0.02, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-3)


def test_window_mean_of_a_step():
    time = np.array([0.0, 1.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 2.0, 2.0, 2.0])
    assert wave.window_mean(time, values, 0.0, 2.0) == pytest.approx(1.0)


def test_window_past_the_run_raises():
    time = np.linspace(0, 200e-6, 101)
    with pytest.raises(rf.MeasureError, match="does not cover"):
        wave.window_mean(time, np.ones(101), 250e-6, 260e-6)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 20e-6, 20001)
    values = 5e-3 * (1 - np.exp(-time / 1e-6))
    settle = wave.settle_time(time, values, 0.0, 5e-3, 0.02)
    assert settle == pytest.approx(1e-6 * math.log(50), rel=1e-3)


def test_unsettled_trace_raises():
    time = np.linspace(0, 10e-6, 1001)
    values = 5e-3 * (1 + 0.1 * np.sin(2 * np.pi * time / 1e-6 + 0.3))
    with pytest.raises(rf.MeasureError, match="not settled"):
        wave.settle_time(time, values, 0.0, 5e-3, 0.02)


def test_report_prints_no_figure_for_nan():
    stream = io.StringIO()
    report = Report("ac", stream=stream)
    report.figure("gain_min_db", lambda: float("nan"))
    report.figure("gain_max_db", lambda: 12.5)
    assert stream.getvalue() == "gain_max_db = 12.5\n"
    assert len(report.messages()) == 1
    assert "gain_min_db" in report.messages()[0]
