# ---------------------------------------------------------------------------
# test_package.py   bond grid, least K and the board's reference
# ---------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from conftest import run_ngspice, run_post
from elvon import post
from elvon.raw import read_raw
from test_network import band_db
from test_stability import stage_network

# ---------------------------------------------------------------------------
# Stage of package_grid.cir, its feedback set by the bonds
# ---------------------------------------------------------------------------

def feedback_c(vdd_nh, vss_nh, reverse):
    if reverse:
        vdd_nh, vss_nh = 1.0 - vdd_nh, 0.3 - vss_nh
    return 20e-15 * (1 + 0.8 * vdd_nh + vss_nh / 0.3)


def stage_k(frequency, capacitance):
    return stage_network(frequency, capacitance).stability.min()


@pytest.fixture(scope="module", params=["package_grid.cir", "package_grid_reverse.cir"])
def grid_run(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param.split(".")[0])
    run_ngspice(request.param, folder)
    return folder, request.param.endswith("reverse.cir")


def test_least_k_and_its_bonds(grid_run):
    folder, reverse = grid_run
    result = run_post("package_stability", folder)
    assert result.returncode == 0, result.stderr

    frequency = np.linspace(100e6, 20e9, 100)
    expected = {(post.bond_nh(vdd), post.bond_nh(vss)):
                stage_k(frequency, feedback_c(post.bond_nh(vdd), post.bond_nh(vss), reverse))
                for vdd in post.BOND_VDD for vss in post.BOND_VSS}
    least = min(expected, key=expected.get)
    assert least == ((0.0, 0.0) if reverse else (1.0, 0.3))
    assert result.figures["k_min"] == pytest.approx(expected[least], rel=1e-3)
    assert (result.figures["k_min_bond_vdd_nh"], result.figures["k_min_bond_vss_nh"]) == least
    assert result.figures["k_vdd0p25_vss0p15"] == pytest.approx(expected[0.25, 0.15], rel=1e-3)


def test_stray_grid_point_fails(grid_run, tmp_path):
    folder, _ = grid_run
    copy = tmp_path / "run"
    shutil.copytree(folder, copy)
    shutil.copy(copy / "sp_vdd_0_vss_0.raw", copy / "sp_vdd_2n_vss_0.raw")
    result = run_post("package_stability", copy)
    assert result.returncode != 0
    assert "k_min" not in result.figures
    assert "outside the bond grid" in result.stderr


def test_missing_grid_point_fails(grid_run, tmp_path):
    folder, _ = grid_run
    copy = tmp_path / "run"
    shutil.copytree(folder, copy)
    (copy / "sp_vdd_0.5n_vss_0.15n.raw").unlink()
    result = run_post("package_stability", copy)
    assert result.returncode != 0
    assert "k_min" not in result.figures


def test_kick_at_another_point_than_the_least_k_fails(grid_run, tmp_path):
    folder, reverse = grid_run
    copy = tmp_path / "run"
    shutil.copytree(folder, copy)
    wrong = "kick_least_vdd_1n_vss_0.3n.raw" if reverse else "kick_least_vdd_0_vss_0.raw"
    (copy / wrong).write_bytes((copy / "op.raw").read_bytes())
    result = run_post("package_kick", copy)
    assert result.returncode != 0
    assert "kick_tau_ns" not in result.figures
    assert "least K is at" in result.stderr


@pytest.mark.parametrize("text, nanohenry", [("0", 0.0), ("0.15n", 0.15), ("1n", 1.0)])
def test_bond_values(text, nanohenry):
    assert post.bond_nh(text) == nanohenry


def test_bond_value_without_unit_fails():
    with pytest.raises(Exception, match="not in nH"):
        post.bond_nh("0.3")


# ---------------------------------------------------------------------------
# Source on the board, network on the die
# ---------------------------------------------------------------------------

SOURCE = 50.0
SERIES = 20.0
SHUNT = 100.0
LOAD = 50.0
L1 = 2e-9
BOND_L = 0.3e-9
BOND_R = 0.1


def board_response(frequency):
    """Gain 2 Vout/Vs on the die and S11 at the board's port."""
    omega = 2 * np.pi * frequency
    branch = 1j * omega * L1 + LOAD
    lower = SHUNT * branch / (SHUNT + branch)
    network = SERIES + lower
    total = network + BOND_R + 1j * omega * BOND_L
    current = 1 / (SOURCE + total)
    output = current * lower * LOAD / branch
    return 2 * output, 2 * current * total - 1


def test_match_is_read_at_the_board(tmp_path):
    run_ngspice("package_network.cir", tmp_path)
    result = run_post("package_ac", tmp_path)
    assert result.returncode == 0, result.stderr

    gain_min = band_db(lambda f: board_response(f)[0], "min")
    gain_max = band_db(lambda f: board_response(f)[0], "max")
    assert result.figures["gain_min_db"] == pytest.approx(gain_min, abs=0.02)
    assert result.figures["ripple_db"] == pytest.approx(gain_max - gain_min, abs=0.02)
    assert result.figures["s11_max_db"] == pytest.approx(band_db(lambda f: board_response(f)[1], "max"), abs=0.02)
    assert np.isfinite(result.figures["nf_max_db"])

    # the same run read against the die's ground puts the bond outside the port
    die = read_raw(tmp_path / "ac.raw", ["frequency", "v(port)"])
    inside = (die["frequency"] >= 3.1e9) & (die["frequency"] <= 5.0e9)
    at_die = 20 * np.log10(np.abs(2 * die["v(port)"][inside] - 1)).max()
    assert abs(at_die - result.figures["s11_max_db"]) > 0.5


def test_board_node_missing_fails(tmp_path):
    run_ngspice("rl_network.cir", tmp_path)
    result = run_post("package_ac", tmp_path)
    assert result.returncode != 0
    assert "s11_max_db" not in result.figures
    assert "v(board)" in result.stderr
