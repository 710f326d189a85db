# ---------------------------------------------------------------------------
# test_crossings.py   crossing table from signoff values
# ---------------------------------------------------------------------------

import pytest

from conftest import CASES
from elvon import crossings

CONFIG = CASES / "crossings.toml"
HEADER = "row,where,value,unit,netlist\n"


def write_values(path, lines):
    path.write_text(HEADER + "".join(f"{line}\n" for line in lines))
    return path


def test_table_marks_each_miss(tmp_path):
    values = write_values(tmp_path / "values.csv", [
        "gain,tt,14.2,dB,schematic",
        "gain,ss_hot_low_rc_bcs,10.5,dB,schematic",
        "m2_margin,ss_hot_low_rc_bcs,120,mV,schematic",
    ])
    out = tmp_path / "crossings.rst"
    assert crossings.main([str(CONFIG), str(values), str(out)]) == 0
    text = out.read_text()
    assert "**10.5 missed**" in text
    assert "14.2" in text and "**14.2" not in text
    assert text.count("   * - tt\n") == 2
    assert text.count("   * - ss_hot_low_rc_bcs\n") == 3
    assert "gain at ss_hot_low_rc_bcs: 10.5" in text
    assert "0.9 L, 1 C, Q 8" in text


@pytest.mark.parametrize("low, high", [(79.9, 200), (200, 79.9)])
def test_limit_is_judged_in_both_orders(tmp_path, low, high):
    config = tmp_path / "two.toml"
    config.write_text(CONFIG.read_text().replace('corners = ["ss_hot_low_rc_bcs"]\n', ""))
    values = write_values(tmp_path / "values.csv", [
        "gain,tt,12,dB,schematic",
        "gain,ss_hot_low_rc_bcs,12,dB,schematic",
        f"m2_margin,tt,{low},mV,schematic",
        f"m2_margin,ss_hot_low_rc_bcs,{high},mV,schematic",
    ])
    out = tmp_path / "crossings.rst"
    assert crossings.main([str(config), str(values), str(out)]) == 0
    assert out.read_text().count("missed**") == 1


def test_missing_value_fails(tmp_path):
    values = write_values(tmp_path / "values.csv", ["gain,tt,14.2,dB,schematic"])
    out = tmp_path / "crossings.rst"
    assert crossings.main([str(CONFIG), str(values), str(out)]) == 1
    assert not out.exists()


def test_garbled_value_fails(tmp_path):
    values = write_values(tmp_path / "values.csv", [
        "gain,tt,fourteen,dB,schematic",
        "gain,ss_hot_low_rc_bcs,12,dB,schematic",
        "m2_margin,ss_hot_low_rc_bcs,120,mV,schematic",
    ])
    assert crossings.main([str(CONFIG), str(values), str(tmp_path / "out.rst")]) == 1


def test_missing_values_file_fails(tmp_path):
    assert crossings.main([str(CONFIG), str(tmp_path / "none.csv"), str(tmp_path / "out.rst")]) == 1
