# ---------------------------------------------------------------------------
# test_inductor.py   quality factor of the lumped coil
# ---------------------------------------------------------------------------

import math
import subprocess

import numpy as np
import pytest

from conftest import CASES, run_ngspice
from elvon import rf
from elvon.raw import read_raw

INDUCTANCE = 5e-9
SERIES_OHM = 3.0


def expected_quality(frequency, q):
    # Rpar from 1/Q = R/(wL) + wL/Rpar at 4 GHz, then the branch exactly
    at_4g = 2 * math.pi * 4e9 * INDUCTANCE
    parallel = at_4g / (1 / q - SERIES_OHM / at_4g)
    reactance = 2j * math.pi * frequency * INDUCTANCE
    impedance = SERIES_OHM + reactance * parallel / (reactance + parallel)
    return impedance.imag / impedance.real


@pytest.mark.parametrize("node, q", [("v(a)", 10), ("v(b)", 8)])
@pytest.mark.parametrize("frequency", [3.1e9, 4.0e9, 5.0e9])
def test_lumped_coil_quality_factor(tmp_path, frequency, node, q):
    run_ngspice("inductor_q.cir", tmp_path)
    data = read_raw(tmp_path / "zq.raw", ["frequency", node])

    # 1 A drives the coil, so the node reads its impedance
    impedance = rf.interpolate_at(data["frequency"], data[node], frequency)
    quality = np.imag(impedance) / np.real(impedance)
    assert quality == pytest.approx(expected_quality(frequency, q), rel=1e-3)
    if frequency == 4.0e9:
        assert quality == pytest.approx(q, rel=0.01)


def test_dc_loss_above_q_stops_the_run(tmp_path):
    # 30 ohm against 126 ohm of reactance at 4 GHz is a Q of 4.2 on its own
    deck = tmp_path / "lossy.cir"
    deck.write_text(f"lossy coil\n.include {CASES.parent.parent / 'cells' / 'inductor_q10.spice'}\n"
                    "iin 0 a dc 0 ac 1\nxl a 0 inductor_q10 l=5n rdc=30\n"
                    ".control\nop\nprint v(a)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert "inductor_q10_dc_loss_above_q" in log
    assert "v(a) =" not in log
