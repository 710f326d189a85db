# ---------------------------------------------------------------------------
# test_inductor.py   quality factor of the inductor model
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import run_ngspice
from elvon import rf
from elvon.raw import read_raw


@pytest.mark.parametrize("frequency", [3.1e9, 4.0e9, 5.0e9])
def test_inductor_quality_factor(tmp_path, frequency):
    run_ngspice("inductor_q.cir", tmp_path)
    data = read_raw(tmp_path / "zq.raw", ["frequency", "v(a)"])

    # 1 A drives the inductor, so v(a) reads its impedance
    impedance = rf.interpolate_at(data["frequency"], data["v(a)"], frequency)
    quality = np.imag(impedance) / np.real(impedance)
    assert 9.9 <= quality <= 10.4
