# ---------------------------------------------------------------------------
# test_inductor.py   quality factor of the inductor model
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import run_ngspice
from elvon import rf
from elvon.raw import read_raw


@pytest.mark.parametrize("node, low, high", [("v(a)", 9.9, 10.4), ("v(b)", 7.9, 8.35)])
@pytest.mark.parametrize("frequency", [3.1e9, 4.0e9, 5.0e9])
def test_inductor_quality_factor(tmp_path, frequency, node, low, high):
    run_ngspice("inductor_q.cir", tmp_path)
    data = read_raw(tmp_path / "zq.raw", ["frequency", node])

    # 1 A drives the inductor, so the node reads its impedance
    impedance = rf.interpolate_at(data["frequency"], data[node], frequency)
    quality = np.imag(impedance) / np.real(impedance)
    assert low <= quality <= high
