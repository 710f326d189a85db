# ---------------------------------------------------------------------------
# test_network.py   gain and noise figure against closed forms
# ---------------------------------------------------------------------------

import subprocess

import numpy as np
import pytest

from conftest import run_ngspice, run_post
from elvon import rf
from elvon.raw import read_raw

# ---------------------------------------------------------------------------
# RL network of rl_network.cir
# ---------------------------------------------------------------------------

SOURCE  = 50.0
SERIES  = 20.0
SHUNT   = 100.0
LOAD    = 50.0
L1      = 2e-9

# staggered pair of rl_network.cir: tank inductance and capacitance
STAGES  = {"stage1_peak_ghz": (2e-9, 1.163e-12), "stage2_peak_ghz": (1e-9, 1.147e-12)}


def network_response(frequency):
    """Gain 2 Vout/Vs and S11 of the RL network, from circuit analysis."""
    frequency = np.asarray(frequency, dtype=float)
    branch = 1j * 2 * np.pi * frequency * L1 + LOAD
    lower = SHUNT * branch / (SHUNT + branch)
    input_impedance = SERIES + lower
    port = input_impedance / (input_impedance + SOURCE)
    node = port * lower / (SERIES + lower)
    output = node * LOAD / branch
    return 2 * output, 2 * port - 1


def network_noise_figure_db():
    """Available loss of the network, which is its noise figure at 290 K."""
    open_circuit = SHUNT / (SOURCE + SERIES + SHUNT)
    output_resistance = SHUNT * (SOURCE + SERIES) / (SHUNT + SOURCE + SERIES)
    available_gain = SOURCE * open_circuit**2 / output_resistance
    return -10 * np.log10(available_gain)


def band_db(values, kind):
    frequency = np.linspace(3.1e9, 5.0e9, 1901)
    decibels = 20 * np.log10(np.abs(values(frequency)))
    return decibels.min() if kind == "min" else decibels.max()


# ---------------------------------------------------------------------------
# Matched attenuator
# ---------------------------------------------------------------------------

def test_attenuator_noise_figure_equals_loss(tmp_path):
    run_ngspice("attenuator.cir", tmp_path)
    loss_db = 20 * np.log10(2.0)

    ac = read_raw(tmp_path / "ac.raw", ["frequency", "v(port)", "v(rfout)"])
    gain = rf.db20(rf.voltage_gain(ac["v(rfout)"]))
    low, _ = rf.band_extremum(ac["frequency"], gain, 3.1e9, 5.0e9, "min")
    high, _ = rf.band_extremum(ac["frequency"], gain, 3.1e9, 5.0e9, "max")
    assert low == pytest.approx(-loss_db, abs=0.05)
    assert high == pytest.approx(-loss_db, abs=0.05)
    assert np.max(np.abs(rf.input_reflection(ac["v(port)"]))) < 1e-6

    noise = read_raw(tmp_path / "noise.raw", ["frequency", "inoise_spectrum"])
    figure = rf.noise_figure_db(noise["inoise_spectrum"])
    worst, _ = rf.band_extremum(noise["frequency"], figure, 3.1e9, 5.0e9, "max")
    best, _ = rf.band_extremum(noise["frequency"], figure, 3.1e9, 5.0e9, "min")
    assert worst == pytest.approx(loss_db, abs=0.05)
    assert best == pytest.approx(loss_db, abs=0.05)


# ---------------------------------------------------------------------------
# RL network through the post command
# ---------------------------------------------------------------------------

def test_ac_figures_match_closed_form(network_run):
    result = run_post("ac", network_run)
    assert result.returncode == 0, result.stderr
    figures = result.figures

    def gain(frequency):
        return network_response(frequency)[0]

    def reflection(frequency):
        return network_response(frequency)[1]

    gain_min = band_db(gain, "min")
    gain_max = band_db(gain, "max")
    assert figures["gain_min_db"] == pytest.approx(gain_min, abs=0.05)
    assert figures["gain_max_db"] == pytest.approx(gain_max, abs=0.05)
    assert figures["ripple_db"] == pytest.approx(gain_max - gain_min, abs=0.05)
    assert figures["gain_4g_db"] == pytest.approx(float(rf.db20(gain(4e9))), abs=0.05)
    assert figures["s11_max_db"] == pytest.approx(band_db(reflection, "max"), abs=0.05)
    assert figures["peak_gain_db"] == pytest.approx(float(rf.db20(gain(2e9))), abs=0.05)
    assert figures["op_idd_ma"] == pytest.approx(5.0, rel=1e-4)


@pytest.mark.parametrize("corner, ratio", [("tt", 4.0 / 4.003), ("ss_cold_low", 4.0 / 2.338)])
def test_m1_current_against_its_design_value(network_run, corner, ratio):
    result = run_post("ac", network_run, corner=corner)
    assert result.returncode == 0, result.stderr
    assert result.figures["m1_current_ma"] == pytest.approx(4.0, rel=1e-6)
    assert result.figures["m1_current_ratio"] == pytest.approx(ratio, rel=1e-5)


def test_m1_current_has_no_ratio_off_the_corners(network_run):
    result = run_post("ac", network_run, corner="ff_hot_low")
    assert result.returncode == 0, result.stderr
    assert "m1_current_ratio" not in result.figures


def test_stage_peaks_match_resonance(network_run):
    # 20 MHz grid, so a peak is found within 10 MHz of the resonance
    result = run_post("ac", network_run)
    assert result.returncode == 0, result.stderr
    for name, (inductance, capacitance) in STAGES.items():
        resonance = 1 / (2 * np.pi * np.sqrt(inductance * capacitance)) / 1e9
        assert result.figures[name] == pytest.approx(resonance, abs=0.011)
    assert result.figures["stage1_peak_ghz"] < result.figures["stage2_peak_ghz"]


def test_noise_figures_match_closed_form(network_run):
    result = run_post("noise", network_run, temperature="85")
    assert result.returncode == 0, result.stderr
    expected = network_noise_figure_db()
    assert result.figures["nf_max_db"] == pytest.approx(expected, abs=0.05)
    assert result.figures["nf_min_db"] == pytest.approx(expected, abs=0.05)
    assert result.figures["resistor_noise_ratio"] == pytest.approx(1.0, abs=0.01)


def test_resistor_noise_ratio_follows_temperature(network_run):
    # the resistor runs at 85 C, so a 27 C reference reads the ratio of kelvins
    result = run_post("noise", network_run, temperature="27")
    assert result.returncode == 0, result.stderr
    expected = (85 + 273.15) / (27 + 273.15)
    assert result.figures["resistor_noise_ratio"] == pytest.approx(expected, rel=0.01)


def test_function_gain_matches_closed_form(network_run):
    result = run_post("function", network_run)
    assert result.returncode == 0, result.stderr
    expected = float(rf.db20(network_response(4e9)[0]))
    assert result.figures["gain_db"] == pytest.approx(expected, abs=0.05)
    assert result.figures["op_idd_ma"] == pytest.approx(5.0, rel=1e-4)


def test_noise_needs_temperature(network_copy):
    result = run_post("noise", network_copy, temperature="")
    assert result.returncode != 0
    assert "resistor_noise_ratio" not in result.figures
    assert "SIGNOFF_TEMP" in result.stderr


def test_source_off_290_kelvin_fails(network_copy):
    # the twin of a source resistor that ngspice ran at 317 K voids the noise figure
    twin = network_copy / "snoise.raw"
    hot = network_copy / "hot"
    hot.mkdir()
    deck = (
        "* source twin at 317 K\n"
        "its 0 ts dc 0 ac 1\n"
        "rts ts 0 50 temp=16.85\n"
        ".control\nset num_threads=1\nset filetype=binary\n"
        "noise v(ts) its lin 3 1e6 3e6\nsetplot previous\n"
        f"write {twin}\n.endc\n.end\n"
    )
    (hot / "twin.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "twin.cir"], cwd=hot, check=True,
                   capture_output=True)
    result = run_post("noise", network_copy, temperature="85")
    assert result.returncode != 0
    assert "290" in result.stderr
