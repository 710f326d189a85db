# ---------------------------------------------------------------------------
# test_figures.py   figure names printed by every bench
# ---------------------------------------------------------------------------

import math

import pytest

from conftest import run_ngspice, run_post

FIGURES = {
    "ac": ["gain_min_db", "gain_max_db", "ripple_db", "gain_4g_db",
           "s11_max_db", "peak_gain_db", "stage1_peak_ghz", "stage2_peak_ghz",
           "op_idd_ma", "m1_current_ma", "m1_current_ratio"],
    "noise": ["source_noise_k", "nf_max_db", "nf_min_db", "resistor_noise_ratio",
              "op_idd_ma"],
    "function": ["gain_db", "op_idd_ma"],
    "stability": ["k_min", "delta_max", "op_idd_ma"],
    "startup": ["ramp_idd_ma", "pd_idd_ua", "release_idd_ma",
                "release_settle_us", "power_mw"],
    "linearity": ["pin_low_dbm", "im3_d1_low_dbc", "im3_d3_low_dbc", "im3_rfout_low_dbc",
                  "iip3_low_dbm", "pin_high_dbm", "im3_d1_high_dbc", "im3_d3_high_dbc",
                  "im3_rfout_high_dbc", "iip3_high_dbm", "tone_gain_db", "iip3_dbm",
                  "im3_slope", "op_idd_ma"],
}

DECKS = {
    "ac": "rl_network.cir",
    "noise": "rl_network.cir",
    "function": "rl_network.cir",
    "stability": "amplifier_sp.cir",
    "startup": "startup.cir",
    "linearity": "two_tone.cir",
}


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_each_figure_printed_once(tmp_path, bench):
    run_ngspice(DECKS[bench], tmp_path)
    result = run_post(bench, tmp_path, temperature="85", vdd="1.2")
    assert result.returncode == 0, result.stderr
    assert sorted(result.names) == sorted(FIGURES[bench])
    assert all(math.isfinite(value) for value in result.figures.values())
