# ---------------------------------------------------------------------------
# test_raw.py   damaged, missing and incomplete raw files
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import run_post
from elvon.raw import RawError, read_raw


def cut_in_half(path):
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])


def test_reader_returns_lowercase_vectors(network_run):
    data = read_raw(network_run / "op.raw", ["I(VDD)"])
    assert "i(vdd)" in data and "vdd#branch" in data
    assert data["i(vdd)"].shape == (1,)
    ac = read_raw(network_run / "ac.raw", ["frequency", "v(rfout)"])
    assert ac["frequency"].dtype == float
    assert np.iscomplexobj(ac["v(rfout)"])


def test_truncated_raw_file_raises(network_copy):
    cut_in_half(network_copy / "ac.raw")
    with pytest.raises(RawError, match="ac.raw"):
        read_raw(network_copy / "ac.raw")


def test_missing_raw_file_raises(tmp_path):
    with pytest.raises(RawError, match="not found"):
        read_raw(tmp_path / "ac.raw")


def test_missing_vector_raises(network_run):
    with pytest.raises(RawError, match=r"v\(nowhere\)"):
        read_raw(network_run / "ac.raw", ["frequency", "v(nowhere)"])


def test_truncated_raw_file_fails_the_run(network_copy):
    cut_in_half(network_copy / "ac.raw")
    result = run_post("ac", network_copy)
    assert result.returncode != 0
    assert set(result.figures) == {"op_idd_ma", "m1_current_ma", "m1_current_ratio"}
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "ac.raw" in lines[0]


def test_missing_raw_file_fails_the_run(network_copy):
    (network_copy / "noise.raw").unlink()
    result = run_post("noise", network_copy, temperature="85")
    assert result.returncode != 0
    assert "nf_max_db" not in result.figures
    assert "nf_min_db" not in result.figures
    assert "noise.raw" in result.stderr


def test_missing_operating_point_fails_the_run(network_copy):
    (network_copy / "op.raw").unlink()
    result = run_post("function", network_copy)
    assert result.returncode != 0
    assert "op_idd_ma" not in result.figures
    assert "op.raw" in result.stderr


def test_missing_run_folder_fails(tmp_path):
    result = run_post("ac", tmp_path / "absent")
    assert result.returncode != 0
    assert result.figures == {}


def test_unknown_bench_fails(network_run):
    result = run_post("nokit", network_run)
    assert result.returncode == 2
    assert result.figures == {}
