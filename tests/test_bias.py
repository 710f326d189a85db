# ---------------------------------------------------------------------------
# test_bias.py   dead bias and the startup sequence
# ---------------------------------------------------------------------------

import math

import pytest

from conftest import run_deck_once, run_ngspice, run_post

# load of startup.cir
LOAD_MA     = 1.2 / 240 * 1e3
LEAK_UA     = 1.2 / 1.2e6 * 1e6
TAU_US      = 1.0
EDGE_US     = 0.01


@pytest.fixture(scope="module")
def startup_run(tmp_path_factory):
    return run_deck_once(tmp_path_factory, "startup.cir")


def test_dead_bias_voids_the_run(network_copy):
    run_ngspice("op_dead.cir", network_copy)
    result = run_post("ac", network_copy)
    assert result.returncode != 0
    assert result.figures["op_idd_ma"] == pytest.approx(1e-3, rel=1e-3)
    assert "gain_min_db" in result.figures
    assert "dead" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_live_bias_passes(network_run):
    result = run_post("ac", network_run)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


def test_startup_figures(startup_run):
    result = run_post("startup", startup_run, vdd="1.2")
    assert result.returncode == 0, result.stderr
    figures = result.figures
    final_ma = LOAD_MA + LEAK_UA * 1e-3

    # the enable follows the PD edge with a 1 us lag, half the edge on average
    settle_us = TAU_US * math.log(LOAD_MA / (0.02 * final_ma)) + EDGE_US / 2

    assert figures["ramp_idd_ma"] == pytest.approx(final_ma, rel=1e-3)
    assert figures["pd_idd_ua"] == pytest.approx(LEAK_UA, rel=1e-2)
    assert figures["release_idd_ma"] == pytest.approx(final_ma, rel=1e-3)
    assert figures["release_settle_us"] == pytest.approx(settle_us, abs=0.02)
    assert figures["power_mw"] == pytest.approx(1.2 * final_ma, rel=1e-3)


def test_startup_supply_mismatch_fails(startup_run):
    result = run_post("startup", startup_run, vdd="1.08")
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
