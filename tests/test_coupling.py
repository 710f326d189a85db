# ---------------------------------------------------------------------------
# test_coupling.py   filament sums and drawn coil inductance
# ---------------------------------------------------------------------------

import copy
import importlib.util
import json
import os
import re
import subprocess
import textwrap

import numpy as np
import pytest
from scipy.special import ellipe, ellipk

from conftest import ROOT

KIT = ROOT / "layout" / "kit"
GDS = ROOT / "build" / "gds"
MU0 = 4e-7 * np.pi


def load(name):
    # by path, because layout/kit/__init__.py needs KLayout's pya
    spec = importlib.util.spec_from_file_location(name, KIT / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


coupling = load("coupling")
coils    = load("coils")

# Polygons of 360 sides on the circles lower M by about 3e-5 of itself.
LOOP_TOLERANCE = 1e-4

# The Neumann sum agrees with the current-sheet value of cells/coils.spice
# to about 7 percent.
OWN_TOLERANCE = 0.10


def klayout(script):
    """Run script in KLayout's Python and return what it prints as JSON."""
    done = subprocess.run([os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), "-c", textwrap.dedent(script)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def drawn_coils():
    missing = [name for name in coupling.TERMINALS if not (GDS / f"{name}.gds").exists()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not found in {GDS}, run make layout first")
    return klayout(f"""
        import importlib.util, json
        spec = importlib.util.spec_from_file_location("coupling", "{KIT / 'coupling.py'}")
        coupling = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(coupling)
        found = {{}}
        for name in coupling.TERMINALS:
            found[name] = coupling.read_placements("{GDS}/" + name + ".gds", name, {{name}})[0]
        print(json.dumps(found))
    """)


@pytest.fixture(scope="module")
def placements():
    return drawn_coils()


def model_inductance(coil):
    text = (ROOT / "cells" / "coils.spice").read_text()
    found = re.search(rf"\b{coil}_l\s*=\s*{coils.NUMBER.pattern}(?=\s)", text, re.I)
    assert found, f"cells/coils.spice has no {coil}_l"
    return float(found[1]) * coils.SCALES.get((found[2] or "").lower(), 1)


# ---------------------------------------------------------------------------
# Filaments against closed forms
# ---------------------------------------------------------------------------

def loop(radius, height, sides=360):
    angle = np.arange(sides) * 2 * np.pi / sides
    return np.column_stack([radius * np.cos(angle), radius * np.sin(angle), np.full(sides, height)])


def maxwell(first, second, spacing):
    m = 4 * first * second / ((first + second) ** 2 + spacing ** 2)
    k = np.sqrt(m)
    return MU0 * np.sqrt(first * second) * ((2 / k - k) * ellipk(m) - 2 / k * ellipe(m))


@pytest.mark.parametrize("spacing", [1e-6, 10e-6, 50e-6, 200e-6])
def test_coaxial_loops_against_maxwell(spacing):
    found = coupling.path_mutual(loop(100e-6, 0.0), loop(80e-6, spacing), closed=True)
    assert found == pytest.approx(maxwell(100e-6, 80e-6, spacing), rel=LOOP_TOLERANCE)


@pytest.mark.parametrize("length, distance", [(100e-6, 1e-6), (50e-6, 6e-6), (10e-6, 10e-6), (2e-6, 30e-6)])
def test_parallel_filaments_against_grover(length, distance):
    ratio = length / distance
    expected = MU0 * length / (2 * np.pi) * (np.log(ratio + np.sqrt(1 + ratio ** 2)) - np.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    along = coupling.filament_mutual([0, 0, 0], [length, 0, 0], [0, distance, 0], [length, distance, 0])[0]
    against = coupling.filament_mutual([0, 0, 0], [length, 0, 0], [length, distance, 0], [0, distance, 0])[0]
    assert along == pytest.approx(expected, rel=1e-9)
    assert against == pytest.approx(-expected, rel=1e-9)


def test_filaments_meeting_end_to_end():
    # Grover's collinear filaments a and b end to end: (mu0/4pi) ((a+b) ln(a+b) - a ln a - b ln b)
    found = coupling.filament_mutual([0, 0, 0], [1e-5, 0, 0], [1e-5, 0, 0], [3e-5, 0, 0])[0]
    assert found == pytest.approx(1e-7 * (3e-5 * np.log(3e-5) - 1e-5 * np.log(1e-5) - 2e-5 * np.log(2e-5)), rel=1e-6)


def test_long_wire_tends_to_grover():
    length, width, thickness = 1e-3, 4e-6, 3e-6
    expected = MU0 * length / (2 * np.pi) * (np.log(2 * length / (width + thickness)) + 0.5)
    found = coupling.path_inductance([[0, 0, 0], [length / 2, 0, 0], [length, 0, 0]], width, thickness)
    assert found == pytest.approx(expected, rel=0.01)


# ---------------------------------------------------------------------------
# Drawn coils
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("coil", ["ls", "l1", "l2"])
def test_own_inductance_of_drawn_coil(placements, coil):
    name = f"coil_{coil}"
    path, _ = coupling.coil_path(placements[name], coupling.TERMINALS[name])
    assert coupling.path_inductance(*path) == pytest.approx(model_inductance(coil), rel=OWN_TOLERANCE)


def test_missing_label_fails(placements):
    placement = copy.deepcopy(placements["coil_l1"])
    del placement["texts"]["VDD"]
    with pytest.raises(coupling.CouplingError, match="pin texts VDD"):
        coupling.coil_path(placement, coupling.TERMINALS["coil_l1"])


def test_rings_missing_on_one_side_fail(placements):
    placement = copy.deepcopy(placements["coil_l2"])
    placement["metal"] = [contour for contour in placement["metal"] if min(x for x, _ in contour) <= 0]
    with pytest.raises(coupling.CouplingError, match="rings"):
        coupling.coil_path(placement, coupling.TERMINALS["coil_l2"])


def test_placement_that_disagrees_with_the_metal_fails(placements):
    placement = copy.deepcopy(placements["coil_ls"])
    placement["mirror"] = True
    with pytest.raises(coupling.CouplingError, match="other way"):
        coupling.coil_path(placement, coupling.TERMINALS["coil_ls"])


# ---------------------------------------------------------------------------
# Sign of M between placed coils
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def side_by_side(tmp_path_factory):
    drawn_coils()
    folder = tmp_path_factory.mktemp("coupling")
    return klayout(f"""
        import importlib.util, json
        import klayout.db as db
        spec = importlib.util.spec_from_file_location("coupling", "{KIT / 'coupling.py'}")
        coupling = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(coupling)

        def build(path, mirror):
            layout = db.Layout()
            layout.dbu = 0.001
            top = layout.create_cell("pair")
            for name, x, trans in (("coil_l2", 0, db.Trans.R0), ("coil_l1", 300000, db.Trans.M90 if mirror else db.Trans.R0)):
                source = db.Layout()
                source.read("{GDS}/" + name + ".gds")
                cell = layout.create_cell(name)
                cell.copy_tree(source.cell(name))
                top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans(x, 0) * db.Trans(trans))))
            layout.write(path)
            return coupling.read_placements(path, "pair", set(coupling.TERMINALS))

        found = {{"plain": build("{folder}/plain.gds", False), "mirrored": build("{folder}/mirrored.gds", True)}}
        try:
            coupling.couplings("{folder}/plain.gds", "pair")
            found["without_ls"] = "passed"
        except coupling.CouplingError as error:
            found["without_ls"] = str(error)
        print(json.dumps(found))
    """)


def mutual(placements, terminals=coupling.TERMINALS):
    paths = {placement["cell"]: coupling.coil_path(placement, terminals[placement["cell"]])[0] for placement in placements}
    return coupling.path_mutual(paths["coil_l1"].points, paths["coil_l2"].points)


def test_mirrored_neighbour_gives_opposite_sign(side_by_side):
    plain, mirrored = mutual(side_by_side["plain"]), mutual(side_by_side["mirrored"])

    # both wound clockwise and side by side, so their fields oppose
    assert plain < 0 < mirrored
    assert mirrored == pytest.approx(-plain, rel=0.05)


def test_swapped_terminals_flip_the_sign(side_by_side):
    swapped = dict(coupling.TERMINALS, coil_l1=("LD1", "VDD"))
    plain = mutual(side_by_side["plain"])
    assert mutual(side_by_side["plain"], swapped) == pytest.approx(-plain, rel=0.01)


def test_missing_coil_cell_fails(side_by_side):
    assert "coil_ls 0 times" in side_by_side["without_ls"]
