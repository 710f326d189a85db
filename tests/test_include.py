# ---------------------------------------------------------------------------
# test_include.py   wires and coupling lines of the whole IP
# ---------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout" / "kit"))
sys.path.insert(0, str(ROOT / "layout"))

import lna_include  # noqa: E402

INCLUDE = ROOT / "build" / "layout" / "elvon_lna_coils.spice"

# two coils inside subcircuit instances, coupled from the top level
TRANSFORMER = """k line
.subckt coil a b
Lmain a b 10n
.ends coil
.subckt pair p s
XP p 0 coil
XS s 0 coil
.ends pair
V1 in 0 dc 0 ac 1
R1 in p 1
XDUT p s pair
RS s 0 1meg
{coupling}
.control
ac lin 1 1g 1g
print vm(s)
.endc
.end
"""


def run(tmp_path, coupling):
    deck = tmp_path / "k.sp"
    deck.write_text(TRANSFORMER.format(coupling=coupling))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


# ---------------------------------------------------------------------------
# ngspice and the K lines
# ---------------------------------------------------------------------------

def test_flattened_name_couples(tmp_path):
    code, log = run(tmp_path, "K1 L.xdut.xp.lmain L.xdut.xs.lmain 0.03")
    assert code == 0, log
    found = re.search(r"vm\(s\)\s*=\s*(\S+)", log)
    assert found, log
    # an open secondary carries k times the primary's voltage
    assert float(found[1]) == pytest.approx(0.03, rel=0.01)


def test_missing_inductor_stops(tmp_path):
    code, log = run(tmp_path, "K1 L.xdut.xp.lmain L.xdut.xq.lmain 0.03")
    assert code != 0 or "error" in log.lower(), log
    assert "vm(s) =" not in log.lower(), log


# ---------------------------------------------------------------------------
# A route's resistance
# ---------------------------------------------------------------------------

def test_run_and_cuts():
    route = {"shapes": [{"layer": "TopMetal2", "kind": "run", "box": [0, 0, 100, 10]},
                        {"layer": "TopMetal1", "kind": "pad", "box": [0, 0, 10, 10]},
                        {"layer": "Metal2", "kind": "run", "box": [0, 0, 1.5, 1.82], "across": 1.82}],
             "vias": [{"layer": "TopVia2", "cuts": 10}]}
    expected = 0.011 * 10 + 0.088 * 1.5 / 1.82 + 1.1 / 10
    assert lna_include.resistance(route) == pytest.approx(expected)


# ---------------------------------------------------------------------------
# The include that make layout writes
# ---------------------------------------------------------------------------

def test_include_couples_every_pair():
    if not INCLUDE.exists():
        pytest.fail(f"{INCLUDE.relative_to(ROOT)} is missing: run make layout first")
    text = INCLUDE.read_text()
    for cell in ("coil_ls", "coil_l1", "coil_l2"):
        assert f".subckt {cell}" in text
    factors = dict(re.findall(r"^(K\w+)\s+L\.xdut\.\w+\.xl\.lmain\s+L\.xdut\.\w+\.xl\.lmain\s+(\S+)", text, re.M))
    assert sorted(factors) == ["Kxl1_xl2", "Kxls_xl1", "Kxls_xl2"]
    for value in factors.values():
        assert 0 < abs(float(value)) < 0.1


# ---------------------------------------------------------------------------
# Trunks of the package
# ---------------------------------------------------------------------------

def trunk_run(box, direction, layer="TopMetal2"):
    return {"layer": layer, "kind": "run", "what": f"run {direction}", "dir": direction, "box": box}


def trunk_pair(second):
    outer = {"a": {"trunk": "vdd", "vias": [], "shapes": [trunk_run([0, 0, 100, 10], "+x")]},
             "b": {"trunk": "vss", "vias": [], "shapes": [trunk_run([0, 100, 100, 110], "+x")]}}
    inner = {"c": {"trunk": "vdd", "vias": [], "shapes": [second]},
             "d": {"trunk": "vss", "vias": [], "shapes": [trunk_run([0, 200, 100, 210], "+x")]}}
    return lna_include.trunk_figures(outer, inner)


def test_returning_run_lowers_the_trunk():
    # the same two runs 30 um apart, the second carrying the current on or back
    onward = trunk_pair(trunk_run([0, 30, 100, 40], "+x"))["vdd"]
    back = trunk_pair(trunk_run([0, 30, 100, 40], "-x"))["vdd"]
    alone = lna_include.coupling.bar_inductance(100e-6, 10e-6, 3e-6)
    mutual = (onward[1] - 2 * alone) / 2
    assert mutual > 0
    assert back[1] == pytest.approx(2 * alone - 2 * mutual, rel=1e-6)
    assert onward[0] == pytest.approx(back[0]) == pytest.approx(2 * 0.011 * 10)


def test_overlapping_trunk_runs_fail():
    with pytest.raises(lna_include.IncludeError, match="overlap"):
        trunk_pair(trunk_run([50, 5, 150, 15], "+x"))


def test_trunk_without_its_core_part_fails():
    outer = {"a": {"trunk": "vdd", "vias": [], "shapes": [trunk_run([0, 0, 100, 10], "+x")]},
             "b": {"trunk": "vss", "vias": [], "shapes": [trunk_run([0, 100, 100, 110], "+x")]}}
    with pytest.raises(lna_include.IncludeError, match="trunk vdd"):
        lna_include.trunk_figures(outer, {})


def test_include_holds_the_trunks():
    if not INCLUDE.exists():
        pytest.fail(f"{INCLUDE.relative_to(ROOT)} is missing: run make layout first")
    text = INCLUDE.read_text()
    for name in ("trunk_vdd_l", "trunk_vdd_r", "trunk_vss_l", "trunk_vss_r"):
        found = re.search(rf"^\.param {name} = (\S+)", text, re.M)
        assert found, name
        assert float(found[1]) > 0
    assert ".subckt rfout_wire RFOUT LOAD" in text
