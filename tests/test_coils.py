# ---------------------------------------------------------------------------
# test_coils.py   coil geometry, own netlist and capacitance checks
# ---------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import textwrap

import pytest

from conftest import ROOT

KIT = ROOT / "layout" / "kit"


def load(name):
    # by path, because layout/kit/__init__.py needs KLayout's pya
    spec = importlib.util.spec_from_file_location(name, KIT / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


coils       = load("coils")
netlist     = load("coil_netlist")
capacitance = load("coil_check")

DECK_OUTPUT = """\
* Extracted by KLayout with SG13G2 LVS runset on : 23/12/2026 18:54

.SUBCKT coil_l1 LA|VDD LB|LD1
1$1 LA|VDD LB|LD1 \\$1 inductor w=4u s=2.097u d=150.13u nr_r=6
.ENDS coil_l1
"""

MAGIC_OUTPUT = """\
* SPICE3 file created from coil_l1.ext - technology: ihp-sg13g2

.subckt coil_l1 VDD
C0 VDD sub 50.6671f
C1 VDD sub 0.33p $ **FLOATING
.ends
"""


# ---------------------------------------------------------------------------
# Geometry from cells/coils.spice
# ---------------------------------------------------------------------------

def test_geometry_reads_each_coil(tmp_path):
    path = tmp_path / "coils.spice"
    path.write_text(".param l1_w = 4u  l1_s = 2.1u  l1_d = 150u  l1_nr = 6\n"
                    ".param l2_w = 5e-6  l2_s = 3u  l2_d = 0.12m  l2_nr = 4\n")
    assert coils.geometry("l1", path) == {"w": 4.0, "s": 2.1, "d": 150.0, "turns": 6}
    assert coils.geometry("l2", path) == {"w": 5.0, "s": 3.0, "d": 120.0, "turns": 4}


@pytest.mark.parametrize("text", [
    ".param l1_w = 4u  l1_s = 2.1u  l1_d = 150u\n",
    ".param l1_w = 4u  l1_s = 2.1u  l1_d = {2 * 75u}  l1_nr = 6\n",
    ".param l1_w = 4u  l1_s = 2.1u  l1_d = 150u  l1_nr = 5.5\n",
])
def test_geometry_refuses_missing_or_unplain_values(tmp_path, text):
    path = tmp_path / "coils.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        coils.geometry("l1", path)


def test_geometry_of_the_project_file():
    for coil in ("ls", "l1", "l2"):
        found = coils.geometry(coil)
        assert found["turns"] >= 1 and found["w"] >= 2 and found["s"] >= 2.1


# ---------------------------------------------------------------------------
# The kit's deck output and the drawn turns
# ---------------------------------------------------------------------------

def test_deck_output_gives_ports_and_sizes():
    ports, device = netlist.read_deck(DECK_OUTPUT, "coil_l1")
    assert ports == ["VDD", "LD1"]
    assert device == {"nets": ["VDD", "LD1"], "w": 4.0, "s": 2.097, "d": 150.13, "turns": 6}
    text = netlist.netlist("coil_l1", ports, device, 6, "coil_l1.gds")
    assert ".subckt coil_l1 VDD LD1\nX1 VDD LD1 inductor2 w=4u s=2.097u d=150.13u nr_r=6\n.ends coil_l1" in text


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("inductor w=4u", "inductor3 w=4u"),
    lambda text: text.replace("s=2.097u", "s=2.097"),
    lambda text: text.replace("LB|LD1 \\$1", "LB \\$1"),
    lambda text: text.replace(".ENDS coil_l1\n", ""),
    lambda text: text.replace(".ENDS", "R1 LA|VDD LB|LD1 1\n.ENDS"),
    lambda text: text.replace("coil_l1", "coil_l2"),
    lambda text: text.replace("\n1$1", "\n+ 1$1"),
])
def test_deck_output_damaged_fails(damage):
    with pytest.raises(netlist.ExtractionError):
        netlist.read_deck(damage(DECK_OUTPUT), "coil_l1")


def test_outer_diameter_agrees_with_the_deck():
    device = {"w": 4.0, "s": 2.097, "d": 150.13, "turns": 6}
    netlist.check(device, 6, 219.10)


@pytest.mark.parametrize("turns, outer, deck_turns", [(5, 206.88, 6), (5, 219.10, 5), (6, 219.30, 6), (6, 219.10, 5)])
def test_turns_or_outer_diameter_that_disagree_fail(turns, outer, deck_turns):
    device = {"w": 4.0, "s": 2.097, "d": 150.13, "turns": deck_turns}
    with pytest.raises(netlist.ExtractionError):
        netlist.check(device, turns, outer)


def test_turns_counted_on_drawn_rings(tmp_path):
    # Three square rings 4 um wide with 2 um between them, the inner one
    # 100 um across, and a lead below: 3 turns, 100 + 24 + 8 = 132 um across.
    script = textwrap.dedent(f"""
        import importlib.util
        import klayout.db as db
        spec = importlib.util.spec_from_file_location("coil_netlist", "{KIT / 'coil_netlist.py'}")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("rings")
        metal = layout.layer(134, 0)
        for turn in range(3):
            inner = 50000 + turn * 6000
            ring = db.Region(db.Box(-inner - 4000, -inner - 4000, inner + 4000, inner + 4000)) - db.Region(db.Box(-inner, -inner, inner, inner))
            top.shapes(metal).insert(ring)
        top.shapes(metal).insert(db.Box(-2000, -90000, 2000, -50000))
        layout.write("{tmp_path / 'rings.gds'}")
        print(*module.read_metal("{tmp_path / 'rings.gds'}", "rings"))
    """)
    done = subprocess.run([os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), "-c", script], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    turns, outer = done.stdout.split()
    assert int(turns) == 3 and float(outer) == pytest.approx(132.0)


# ---------------------------------------------------------------------------
# Capacitance against Magic's
# ---------------------------------------------------------------------------

def test_magic_capacitance_is_summed():
    assert capacitance.magic_farads(MAGIC_OUTPUT) == pytest.approx(380.6671e-15)


@pytest.mark.parametrize("line", ["R0 VDD sub 12", "C0 VDD sub", "C0 VDD sub 5x", "XM1 VDD sub sub sg13_lv_nmos"])
def test_magic_netlist_with_other_lines_fails(line):
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.magic_farads(MAGIC_OUTPUT.replace(".ends", f"{line}\n.ends"))


def test_model_capacitance_read_from_ngspice():
    assert capacitance.model_farads("Circuit: coil\nc_shunt = 1.039e-13\n") == pytest.approx(103.9e-15)
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.model_farads("Error on line 117\nc_shunt = 1.039e-13\n")
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.model_farads("Circuit: coil\n")


def test_under_half_of_magic_fails():
    capacitance.judge(26e-15, 50e-15)
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.judge(24e-15, 50e-15)
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.judge(24e-15, 0.0)
