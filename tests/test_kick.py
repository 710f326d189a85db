# ---------------------------------------------------------------------------
# test_kick.py   decay time constant of a kicked tank
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import nonuniform_time, run_deck_once
from elvon import kick, rf
from elvon.raw import read_raw

KICK_TIME      = 1e-9
ROW_MAXIMUM    = 5e-9

# tank of kick_lc.cir and kick_lc_growing.cir
INDUCTANCE     = 1e-9
CAPACITANCE    = 1.58e-12
RESISTANCE     = 630.0
NEGATIVE_GM    = -1.788e-3


def tank_time_constant(conductance):
    """Envelope time constant 2Q/omega0 of a parallel tank, 2C/G."""
    omega = 1 / math.sqrt(INDUCTANCE * CAPACITANCE)
    quality = CAPACITANCE * omega / conductance
    return 2 * quality / omega


def read_run(folder, name):
    data = read_raw(folder / name, ["time", "v(tank)"])
    return data["time"], data["v(tank)"]


@pytest.fixture(scope="module")
def tank_run(tmp_path_factory):
    return run_deck_once(tmp_path_factory, "kick_lc.cir")


@pytest.fixture(scope="module")
def growing_run(tmp_path_factory):
    return run_deck_once(tmp_path_factory, "kick_lc_growing.cir")


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------

def ring(time, time_constant, amplitude=3e-3, frequency=4e9):
    after = np.clip(time - KICK_TIME, 0.0, None)
    return amplitude * np.exp(-after / time_constant) * np.sin(2 * np.pi * frequency * after)


def drift(time):
    return 0.4 + 2e-3 * (1 - np.exp(-time / 50e-9))


def synthetic_pair(time_constant=2e-9):
    time = nonuniform_time(12e-9, 6000, seed=4)
    twin_time = nonuniform_time(12e-9, 6000, seed=5)
    return time, drift(time) + ring(time, time_constant), twin_time, drift(twin_time)


# ---------------------------------------------------------------------------
# Tank runs
# ---------------------------------------------------------------------------

def test_tank_decay_matches_its_q(tank_run):
    result = kick.kick_decay(
        *read_run(tank_run, "kick.raw"), *read_run(tank_run, "twin.raw"), KICK_TIME
    )
    assert result.time_constant == pytest.approx(tank_time_constant(1 / RESISTANCE), rel=0.1)
    assert result.floor_db() < -20
    assert KICK_TIME < result.window[0] < KICK_TIME + 0.1e-9
    assert result.window[1] - result.window[0] > 2e-9


def test_growing_tank_fails_the_row(growing_run):
    result = kick.kick_decay(
        *read_run(growing_run, "kick.raw"), *read_run(growing_run, "twin.raw"), KICK_TIME
    )
    conductance = 1 / RESISTANCE + NEGATIVE_GM
    assert result.time_constant < 0
    assert not 0 < result.time_constant <= ROW_MAXIMUM
    assert result.time_constant == pytest.approx(tank_time_constant(conductance), rel=0.1)


def test_weak_kick_raises(tank_run):
    with pytest.raises(rf.MeasureError, match="not 20 dB under"):
        kick.kick_decay(
            *read_run(tank_run, "kick_weak.raw"), *read_run(tank_run, "twin.raw"),
            KICK_TIME,
        )


# ---------------------------------------------------------------------------
# Accuracy, floor and garbled input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("time_constant", [0.5e-9, 1e-9, 2e-9, 4e-9, -5e-9])
def test_time_constant_is_tight(time_constant):
    result = kick.kick_decay(*synthetic_pair(time_constant), KICK_TIME)
    assert result.time_constant == pytest.approx(time_constant, rel=0.03)


def with_tone(amplitude, frequency=4.1e9):
    time, values, twin_time, twin_values = synthetic_pair()
    values = values + amplitude * np.sin(2 * np.pi * frequency * time + 1.0)
    twin_values = twin_values + amplitude * np.sin(2 * np.pi * frequency * twin_time + 1.0)
    return time, values, twin_time, twin_values, KICK_TIME


def test_floor_reads_a_tone_in_the_twin():
    # 0.17 mV against the kick's first peak of 3.1 mV
    result = kick.kick_decay(*with_tone(0.169e-3))
    assert result.floor_db() == pytest.approx(-25.0, abs=0.5)
    assert result.time_constant == pytest.approx(2e-9, rel=0.03)


def test_tone_within_20db_raises():
    with pytest.raises(rf.MeasureError, match="twin's floor"):
        kick.kick_decay(*with_tone(0.53e-3))


def test_sparse_kicked_run_raises():
    time, values, twin_time, twin_values = synthetic_pair(0.3e-9)

    # a point every 3 ns after the kick
    sparse = np.concatenate((time[time < KICK_TIME], np.arange(1.03e-9, 12e-9, 3e-9)))
    values = np.interp(sparse, time, values)
    with pytest.raises(rf.MeasureError, match="simulated points"):
        kick.kick_decay(sparse, values, twin_time, twin_values, KICK_TIME)


def garbled(case):
    time, values, twin_time, twin_values = synthetic_pair()
    kick_time = KICK_TIME
    if case == "lengths":
        values = values[:-1]
    elif case == "backwards":
        twin_time = twin_time.copy()
        twin_time[300], twin_time[301] = twin_time[301], twin_time[300]
    elif case == "nan":
        values = values.copy()
        values[2000] = np.nan
    elif case == "twin_infinite":
        twin_values = twin_values.copy()
        twin_values[10] = np.inf
    elif case == "ends_before_kick":
        inside = time < 0.9e-9
        time, values = time[inside], values[inside]
    elif case == "ends_soon_after_kick":
        inside = twin_time < 1.2e-9
        twin_time, twin_values = twin_time[inside], twin_values[inside]
    elif case == "kick_before_start":
        kick_time = -1e-9
    elif case == "kick_after_end":
        kick_time = 20e-9
    elif case == "kick_nan":
        kick_time = math.nan
    return time, values, twin_time, twin_values, kick_time


@pytest.mark.parametrize("case, message", [
    ("lengths", "differ in length"),
    ("backwards", "not increasing"),
    ("nan", "non-finite"),
    ("twin_infinite", "non-finite"),
    ("ends_before_kick", "outside the kicked run"),
    ("ends_soon_after_kick", "too soon after the kick"),
    ("kick_before_start", "outside the kicked run"),
    ("kick_after_end", "outside the kicked run"),
    ("kick_nan", "not finite"),
])
def test_garbled_input_raises(case, message):
    with pytest.raises(rf.MeasureError, match=message):
        kick.kick_decay(*garbled(case))


# ---------------------------------------------------------------------------
# Worst of several results
# ---------------------------------------------------------------------------

def test_worst_is_the_slowest_decay():
    assert kick.worst_decay({"tt": 2e-9, "ss": 3e-9}) == ("ss", 3e-9)
    assert kick.worst_decay({"ss": 3e-9, "tt": 2e-9}) == ("ss", 3e-9)


def test_worst_is_a_growing_one():
    results = {"tt": 2e-9, "ss": 4.5e-9, "ff": -20e-9}
    assert kick.worst_decay(results) == ("ff", -20e-9)
    assert kick.worst_decay(dict(reversed(results.items()))) == ("ff", -20e-9)

    # among growing ones the fastest growth
    growing = {"ss": -20e-9, "ff": -5e-9, "tt": math.inf}
    assert kick.worst_decay(growing) == ("ff", -5e-9)
    assert kick.worst_decay(dict(reversed(growing.items()))) == ("ff", -5e-9)


def test_worst_reads_kick_results():
    slow = kick.kick_decay(*synthetic_pair(4e-9), KICK_TIME)
    fast = kick.kick_decay(*synthetic_pair(2e-9), KICK_TIME)
    name, time_constant = kick.worst_decay({"fast": fast, "slow": slow})
    assert name == "slow"
    assert time_constant == slow.time_constant


def test_worst_of_nothing_raises():
    with pytest.raises(rf.MeasureError):
        kick.worst_decay({})
    with pytest.raises(rf.MeasureError):
        kick.worst_decay({"tt": math.nan})
