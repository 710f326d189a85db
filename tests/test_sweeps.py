# ---------------------------------------------------------------------------
# test_sweeps.py   compression point and datasheet tables
# ---------------------------------------------------------------------------

import csv

import pytest

from elvon import datasheet, sweeps
from elvon.raw import RawError


# ---------------------------------------------------------------------------
# Sources and compression
# ---------------------------------------------------------------------------

def test_source_amplitude():
    # -35 dBm available from 50 ohm is 11.247 mV peak open-circuit
    assert sweeps.amplitude(-35.0) == pytest.approx(11.247e-3, rel=1e-4)
    assert sweeps.amplitude(-29.0) / sweeps.amplitude(-35.0) == pytest.approx(10 ** (6 / 20), rel=1e-9)


def test_compression_point_interpolated():
    powers = [-40.0, -20.0, -15.0, -10.0, -5.0]
    gains = [20.0, 19.9, 19.5, 18.6, 17.0]
    # 19.0 dB lies 0.5 dB into the 0.9 dB fall from -15 to -10 dBm
    assert sweeps.compression_point(powers, gains) == pytest.approx(-15.0 + 5.0 * 0.5 / 0.9)


@pytest.mark.parametrize("gains", [[20.0, 20.4, 20.6, 18.7], [20.0, 19.5, 19.2, 18.7]])
def test_compression_against_the_small_signal_gain(gains):
    # an expanding stage first rises, and the point is still 1 dB under the first value
    powers = [-40.0, -20.0, -10.0, 0.0]
    point = sweeps.compression_point(powers, gains)
    assert -10.0 < point < 0.0
    assert gains[2] + (gains[3] - gains[2]) * (point + 10.0) / 10.0 == pytest.approx(19.0)


def test_compression_not_reached():
    assert sweeps.compression_point([-40.0, -20.0, 0.0], [20.0, 19.8, 19.2]) is None


def test_missing_sweep_record_fails(tmp_path):
    with pytest.raises(RawError):
        sweeps.iip3_of(tmp_path / "iip3_4000.raw", 3.95e9, 4.05e9)


# ---------------------------------------------------------------------------
# Datasheet tables
# ---------------------------------------------------------------------------

ROWS = [
    {"name": "gain", "figure": "ac.gain_min_db", "about": "least gain", "unit": "dB", "min": 11,
     "max": None, "corners": ["tt", "ss_hot_low"], "samples": None, "stretch": False, "own": False},
]

RATIO = {"name": "m1_current", "figure": "ac.m1_current_ratio", "about": "M1 current ratio", "unit": "",
         "min": 0.92, "max": 1.08, "corners": ["tt", "ss_hot_low"], "samples": None, "stretch": False,
         "own": True}


def write_run(folder, values, command="signoff sim signoff/elvon.toml ac", row="gain"):
    (folder / "spec").mkdir(parents=True)
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for where, value in values.items():
            writer.writerow([row, where, value, "dB", "configured"])
    (folder / "command").write_text(command + "\n")


def configuration(rows, runs, coils):
    return {"coils": coils, "rows": {row["name"]: row for row in rows},
            "results": datasheet.collect(rows, runs, runs / "model")}


def two_configurations(tmp_path, lumped, drawn, rows=ROWS):
    row = rows[0]["name"]
    write_run(tmp_path / "elvon" / "ac", lumped, row=row)
    write_run(tmp_path / "elvon_coils" / "ac", drawn, "signoff sim signoff/elvon_coils.toml ac", row=row)
    return [configuration(rows, tmp_path / "elvon", "lumped coils"),
            configuration(rows, tmp_path / "elvon_coils", "drawn coils")]


@pytest.mark.parametrize("values", [{"tt": 18.0, "ss_hot_low": 10.5}, {"tt": 10.5, "ss_hot_low": 18.0}])
def test_least_and_greatest_either_way(tmp_path, values):
    write_run(tmp_path / "ac", values)
    table = datasheet.characteristics([configuration(ROWS, tmp_path, "lumped coils")])
    assert "     - 10.50\n" in table and "     - 18.00\n" in table
    assert "     - lumped coils (only)\n" in table
    where = [w for w, v in values.items() if v == 10.5][0]
    assert f"- gain at {where} with the lumped coils: 10.50" in table


@pytest.mark.parametrize("lumped, drawn, shown, coils", [
    ({"tt": 18.0, "ss_hot_low": 16.0}, {"tt": 17.5, "ss_hot_low": 15.0}, "15.00", "drawn coils (worse)"),
    ({"tt": 18.0, "ss_hot_low": 14.0}, {"tt": 17.5, "ss_hot_low": 15.0}, "14.00", "lumped coils (worse)"),
    ({"tt": 18.0, "ss_hot_low": 15.0}, {"tt": 17.5, "ss_hot_low": 15.001}, "15.00", "both (equal)"),
])
def test_worse_configuration_named(tmp_path, lumped, drawn, shown, coils):
    table = datasheet.characteristics(two_configurations(tmp_path, lumped, drawn))
    assert f"     - {shown}\n" in table
    assert f"     - {coils}\n" in table
    assert table.count("   * - gain") == 1
    assert "signoff/elvon.toml ac" in table and "signoff/elvon_coils.toml ac" in table


def test_worse_of_two_limits_is_the_nearer(tmp_path):
    # 0.93 lies 0.01 over its floor, 1.06 lies 0.02 under its ceiling
    gathered = two_configurations(tmp_path, {"tt": 1.0, "ss_hot_low": 1.06},
                                  {"tt": 1.0, "ss_hot_low": 0.93}, rows=[RATIO])
    entry, = datasheet.combine(gathered)
    assert entry["coils"] == "drawn coils (worse)"
    assert entry["kind"] == " (own)"


def test_misses_name_their_configuration(tmp_path):
    gathered = two_configurations(tmp_path, {"tt": 18.0, "ss_hot_low": 12.0},
                                  {"tt": 18.0, "ss_hot_low": 10.0})
    table = datasheet.characteristics(gathered)
    assert "- gain at ss_hot_low with the drawn coils: 10.00" in table
    assert "lumped coils:" not in table


def test_stretch_in_one_configuration_only(tmp_path):
    stretched = [dict(ROWS[0], stretch=True)]
    write_run(tmp_path / "elvon" / "ac", {"tt": 18.0, "ss_hot_low": 16.0})
    write_run(tmp_path / "elvon_coils" / "ac", {"tt": 18.0, "ss_hot_low": 16.0})
    gathered = [configuration(stretched, tmp_path / "elvon", "lumped coils"),
                configuration([dict(ROWS[0], own=True)], tmp_path / "elvon_coils", "drawn coils")]
    entry, = datasheet.combine(gathered)
    assert entry["kind"] == " (stretch with the lumped coils)"


def test_row_without_a_corner_fails(tmp_path):
    write_run(tmp_path / "ac", {"tt": 18.0})
    with pytest.raises(datasheet.DatasheetError, match="ss_hot_low"):
        datasheet.collect(ROWS, tmp_path, tmp_path / "model")


def test_run_without_its_command_fails(tmp_path):
    write_run(tmp_path / "ac", {"tt": 18.0, "ss_hot_low": 17.0})
    (tmp_path / "ac" / "command").unlink()
    with pytest.raises(datasheet.DatasheetError, match="command"):
        datasheet.collect(ROWS, tmp_path, tmp_path / "model")


def test_each_configuration_reads_its_own_runs(tmp_path):
    for name in ("elvon", "elvon_coils"):
        (tmp_path / f"{name}.toml").write_text(
            '[[spec]]\nname = "gain"\nfigure = "ac.gain_min_db"\nmin = 11\ncorners = ["tt"]\n')
    write_run(tmp_path / "runs" / "elvon" / "ac", {"tt": 18.0})
    write_run(tmp_path / "runs" / "elvon_coils" / "ac", {})
    configs = [tmp_path / "elvon.toml", tmp_path / "elvon_coils.toml"]
    with pytest.raises(datasheet.DatasheetError, match="elvon_coils.toml: row gain has no value at tt"):
        datasheet.gather(configs, tmp_path / "runs", tmp_path / "model")


def test_schematic_runs_named_as_such(tmp_path):
    write_run(tmp_path / "ac", {"tt": 18.0, "ss_hot_low": 17.0},
              "signoff sim signoff/elvon.toml ac --samples 0 --schematic")
    result = datasheet.collect(ROWS, tmp_path, tmp_path / "model")
    assert result["gain"]["source"] == "schematic"


def test_record_marks_the_misses():
    rows = [(3.1e9, -9.5, 18.0, -12.0), (5.0e9, -10.4, 17.0, None)]
    model = [(p, p + 20.0, 3 * p + 40.0) for p in sweeps.SWEEP_DBM]
    transistors = [(p, p + 19.9, 3 * p + 40.5) for p in sweeps.TRANSISTOR_DBM]
    gains = [20.0 - 0.1 * k for k in range(len(sweeps.TRANSISTOR_P1DB_DBM))]
    compression = {"model": (gains, -9.0), "transistors": (gains, None)}
    text = sweeps.record({"tt": rows}, "signoff sim", model, transistors, compression)
    assert "     - -10.40 (under -10)" in text
    assert "     - above 0 (not reached)" in text
    assert "Least IIP3 -10.40 dBm at 5.0 GHz" in text
    assert "model -9.0 dBm, transistors not reached" in text
