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


# ---------------------------------------------------------------------------
# Drawn coils
# ---------------------------------------------------------------------------

BLOCK_ROW = """
[[spec]]
name   = "cascode_peak"
figure = "block_cascode.peak_ghz"
min    = 4.7
max    = 5.7
unit   = "GHz"
"""

LUMPED = [
    "gain,tt,14.2,dB,schematic",
    "gain,ss_hot_low_rc_bcs,12.5,dB,schematic",
    "m2_margin,ss_hot_low_rc_bcs,120,mV,schematic",
    "cascode_peak,tt,4.9,GHz,schematic",
    "cascode_peak,ss_hot_low_rc_bcs,4.8,GHz,schematic",
]


def test_drawn_coils_get_the_whole_lna_rows(tmp_path):
    config = tmp_path / "blocks.toml"
    config.write_text(CONFIG.read_text() + BLOCK_ROW)
    lumped = write_values(tmp_path / "lumped.csv", LUMPED)
    drawn = write_values(tmp_path / "drawn.csv", [
        "gain,tt,10.9,dB,schematic",
        "gain,ss_hot_low_rc_bcs,12.1,dB,schematic",
        "m2_margin,ss_hot_low_rc_bcs,95,mV,schematic",
    ])
    out = tmp_path / "crossings.rst"
    assert crossings.main([str(config), str(lumped), "--drawn", str(drawn), str(out)]) == 0
    text = out.read_text()
    lumped_part, drawn_part = text.split("3 Drawn coils")
    assert "missed**" not in lumped_part
    assert "**10.9 missed**" in drawn_part
    assert "- gain at tt: 10.9" in drawn_part
    assert "cascode_peak" in lumped_part and "cascode_peak" not in drawn_part
    assert drawn_part.count("   * - ss_hot_low_rc_bcs\n") == 2


def test_lost_drawn_value_fails(tmp_path):
    lumped = write_values(tmp_path / "lumped.csv", LUMPED[:3])
    drawn = write_values(tmp_path / "drawn.csv", [
        "gain,tt,12,dB,schematic",
        "gain,ss_hot_low_rc_bcs,12,dB,schematic",
    ])
    out = tmp_path / "crossings.rst"
    assert crossings.main([str(CONFIG), str(lumped), "--drawn", str(drawn), str(out)]) == 1
    assert not out.exists()


def test_drawn_needs_its_files(tmp_path):
    lumped = write_values(tmp_path / "lumped.csv", LUMPED[:3])
    out = tmp_path / "crossings.rst"
    assert crossings.main([str(CONFIG), str(lumped), "--drawn", str(out)]) == 1
    assert crossings.main([str(CONFIG), "--drawn", str(lumped), str(out)]) == 1
    assert not out.exists()
