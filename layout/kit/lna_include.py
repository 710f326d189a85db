# ---------------------------------------------------------------------------
# lna_include.py   coils, wires and coupling of the whole IP
# ---------------------------------------------------------------------------

# $PYTHON_EXE layout/kit/lna_include.py build/gds/elvon_lna.gds build/layout
# $PYTHON_EXE layout/kit/lna_include.py --own build/gds/elvon_lna.gds build/layout
# $PYTHON_EXE layout/kit/lna_include.py --check-lumped build/layout

import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

# coupling and coils read GDS and text only, so they are taken from their
# folder, without the KLayout PCell helpers of the kit package
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import coupling
import coils

ROOT    = pathlib.Path(__file__).resolve().parents[2]
LUMPED  = ROOT / "cells" / "coils_lumped.spice"
TOP     = "elvon_lna"

# ---------------------------------------------------------------------------
# Stack (SG13G2 ITF of the kit and the coil model's figures)
# ---------------------------------------------------------------------------

# sheet resistance in ohm, bottom height and thickness in um; the heights
# under TopMetal1 are rounded, for they serve a few via pads only
METALS = {
    "Metal2":    (0.088, 1.0,   0.49),
    "Metal3":    (0.088, 2.0,   0.49),
    "Metal4":    (0.088, 3.5,   0.49),
    "Metal5":    (0.088, 4.6,   0.49),
    "TopMetal1": (0.018, 6.43,  2.0),
    "TopMetal2": (0.011, 11.23, 3.0),
}
CUT_OHMS  = {"Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}
GDS_LAYER = {"Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
EPS_OX    = 3.630e-11
TC_METAL  = 3.8e-3          # per K from 27 C, as the coil model's metal

# Each coil's subcircuit in the configurations, its ends in the inductor2
# model's order, and the instance of the model inside it.
COILS = {
    "xls": {"cell": "coil_ls", "ends": ("RFIN", "VSS"), "prefix": "ls"},
    "xl1": {"cell": "coil_l1", "ends": ("VDD", "LD1"),  "prefix": "l1"},
    "xl2": {"cell": "coil_l2", "ends": ("VDD", "LD2"),  "prefix": "l2"},
}

# Wires of the whole IP that end on no coil. The RFOUT wire runs from the
# core's pin to the IP's edge, where the mixer input is joined, so the
# benches place it between the IP and the mixer load as XOUTW, and its far
# end is the subcircuit's LOAD.
WIRES = {
    "xoutw": {"cell": "rfout_wire", "ends": ("RFOUT", "LOAD")},
}

# The supply's trunks, from each of the IP's pins to its farthest stage,
# for the benches' package (benches/package.spice). Their R and L are
# written as parameters, since capacitance-only extraction makes every net
# inside the core one ideal node.
TRUNKS = ("vdd", "vss")
CORE = "elvon_core"
# A wire's tens of pH against its few fF resonate near 100 GHz, which no
# transient bench resolves, and the runs ring or stop there. Each wire's
# inductance is shunted by its reactance at DAMP_HZ, which moves it by
# 1 percent and adds some 0.5 ohm in the band.
DAMP_HZ = 50e9

GROUNDS = {"VDD", "VSS"}
INTERNAL = {"LD1", "LD2"}      # nets of elvon_lna that are no port of it


class IncludeError(Exception):
    pass


# ---------------------------------------------------------------------------
# Routes as drawn
# ---------------------------------------------------------------------------

def drawn_boxes(gds, cell=TOP):
    """A cell's own boxes by layer name, in um."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise IncludeError(f"{gds} has no cell {cell}")
    boxes = {}
    for name, number in GDS_LAYER.items():
        index = layout.find_layer(number, 0)
        found = set()
        if index is not None:
            for shape in top.shapes(index).each():
                box = shape.dbox
                found.add(tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top)))
        boxes[name] = found
    return boxes


def drawn_metal(gds, cell):
    """Every drawn shape of a cell and its children, merged by layer name."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    found = {}
    for name, number in GDS_LAYER.items():
        index = layout.find_layer(number, 0)
        region = db.Region() if index is None else db.Region(layout.cell(cell).begin_shapes_rec(index))
        found[name] = region.merged()
    return found


def covered(metal, shape):
    import klayout.db as db

    left, bottom, right, top = (round(value * 1000) for value in shape["box"])
    return (db.Region(db.Box(left, bottom, right, top)) - metal[shape["layer"]]).is_empty()


def read_routes(gds, boxes, cell=TOP, record=None):
    """Routes of a cell. A wire's shapes must be drawn exactly as listed in
    the cell itself; a trunk's runs lie inside wider metal, of the cell or
    of its blocks, and need only be covered by it.
    """
    record = pathlib.Path(record or pathlib.Path(gds).with_suffix(".routes.json"))
    if not record.exists():
        raise IncludeError(f"{record} is missing: build the layout of {cell} first")
    routes = json.loads(record.read_text())
    metal = None
    for name, route in routes.items():
        for shape in route["shapes"]:
            box = tuple(round(value, 3) for value in shape["box"])
            if route.get("trunk"):
                metal = metal or drawn_metal(gds, cell)
                if not covered(metal, shape):
                    raise IncludeError(f"route {name}: {shape['what']} {shape['layer']} {box} is not inside drawn metal of {cell}")
            elif box not in boxes.get(shape["layer"], ()):
                raise IncludeError(f"route {name}: {shape['what']} {shape['layer']} {box} is not drawn in {cell}")
    return routes


def core_placement(gds):
    """The one placement of the core in the whole IP, as a klayout DCplxTrans."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    placements = [instance.dcplx_trans for instance in layout.cell(TOP).each_inst() if instance.cell.name == CORE]
    if len(placements) != 1:
        raise IncludeError(f"{TOP} places {CORE} {len(placements)} times, not once")
    return placements[0]


def core_trunks(gds):
    """The trunks drawn inside the core, from its pins to its farthest stages, in the IP's um.

    Only a shift is accepted, because a turned core would turn each run's
    current direction too.
    """
    trans = core_placement(gds)
    if trans.angle != 0 or trans.is_mirror() or abs(trans.mag - 1) > 1e-9:
        raise IncludeError(f"{CORE} is turned or mirrored in {TOP}; its trunk directions would not follow")
    record = pathlib.Path(gds).with_name(f"{CORE}.routes.json")
    routes = read_routes(gds, drawn_boxes(gds, CORE), CORE, record)
    for route in routes.values():
        for shape in route["shapes"]:
            left, bottom, right, top = shape["box"]
            shape["box"] = [left + trans.disp.x, bottom + trans.disp.y, right + trans.disp.x, top + trans.disp.y]
    return routes


def trunk_figures(routes, inner):
    """R (ohm at 27 C) and L (H) of each trunk, the IP's part and the core's as one path."""
    found = {}
    for trunk in TRUNKS:
        parts = [route for route in list(routes.values()) + list(inner.values()) if route.get("trunk") == trunk]
        if len(parts) != 2:
            raise IncludeError(f"trunk {trunk}: {len(parts)} routes drawn, not one in {TOP} and one in {CORE}")
        whole = {"shapes": [shape for part in parts for shape in part["shapes"]],
                 "vias": [array for part in parts for array in part["vias"]]}

        # Two runs of one metal that overlap would be counted twice, and
        # their filaments coincide, where the mutual integral has no end.
        runs = whole["shapes"]
        for i, one in enumerate(runs):
            for other in runs[i + 1:]:
                a, b = one["box"], other["box"]
                if one["layer"] == other["layer"] and min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1]):
                    raise IncludeError(f"trunk {trunk}: runs {one['what']} and {other['what']} overlap on {one['layer']}")
        found[trunk] = (resistance(whole), inductance(whole))
    return found


# ---------------------------------------------------------------------------
# R, L and C of one route
# ---------------------------------------------------------------------------

def run_geometry(shape):
    """(length, width) in um of a run along its current."""
    left, bottom, right, top = shape["box"]
    across = shape.get("across")
    sides = sorted((right - left, top - bottom))
    if shape.get("dir"):
        spans = {"x": right - left, "y": top - bottom}
        along = shape["dir"][1]
        return spans[along], spans["y" if along == "x" else "x"]
    if across:
        return (sides[1] if abs(sides[0] - across) < 1e-6 else sides[0]), across
    return sides[1], sides[0]


def resistance(route):
    ohms = 0.0
    for shape in route["shapes"]:
        if shape["kind"] == "run":
            length, width = run_geometry(shape)
            ohms += METALS[shape["layer"]][0] * length / width
    for array in route["vias"]:
        ohms += CUT_OHMS[array["layer"]] / array["cuts"]
    return ohms


def filament(shape):
    """Centre line of a run, in metres, at the middle of its metal.

    A run with a "dir" (+x, -x, +y or -y) carries its current that way,
    which sets the sign of its mutual terms; one without runs towards +x
    or +y.
    """
    left, bottom, right, top = shape["box"]
    _, height, thickness = METALS[shape["layer"]]
    z = (height + thickness / 2) * 1e-6
    direction = shape.get("dir")
    if direction:
        along = direction[1]
    else:
        along = "x" if right - left >= top - bottom else "y"
    if along == "x":
        y = (bottom + top) / 2
        points = [(left * 1e-6, y * 1e-6, z), (right * 1e-6, y * 1e-6, z)]
    else:
        x = (left + right) / 2
        points = [(x * 1e-6, bottom * 1e-6, z), (x * 1e-6, top * 1e-6, z)]
    return points[::-1] if direction and direction[0] == "-" else points


def inductance(route):
    """Partial self-inductance of the runs and their mutual terms."""
    runs = [shape for shape in route["shapes"] if shape["kind"] == "run"]
    henry = 0.0
    for shape in runs:
        length, width = run_geometry(shape)
        henry += coupling.bar_inductance(length * 1e-6, width * 1e-6, METALS[shape["layer"]][2] * 1e-6)
    for i, first in enumerate(runs):
        for second in runs[i + 1:]:
            henry += 2 * coupling.path_mutual(filament(first), filament(second))
    return henry


def capacitance(shapes):
    """Capacitance to the substrate of a set of shapes on their own, in F.

    Area and edge fringe of a line over a plane (Sakurai and Tamaru), as
    the coil model has. A shape that lies over a lower one of the same
    route is shielded by it where they overlap, and so is counted only
    beyond it.
    """
    import klayout.db as db

    farad = 0.0
    below = db.Region()
    for name in sorted(METALS, key=lambda name: METALS[name][1]):
        region = db.Region()
        for shape in shapes:
            if shape["layer"] == name:
                left, bottom, right, top = (round(value * 1000) for value in shape["box"])
                region.insert(db.Box(left, bottom, right, top))
        region.merge()
        exposed = region - below
        _, height, thickness = METALS[name]
        area = exposed.area() * 1e-18
        perimeter = exposed.perimeter() * 1e-9
        farad += EPS_OX * 1.15 * area / (height * 1e-6)
        farad += EPS_OX * 1.40 * (thickness / height) ** 0.222 * perimeter
        below = (below + region).merged()
    return farad


def overlap(first, second):
    """Capacitance where the shapes of two routes cross on different metals, in F."""
    farad = 0.0
    for one in first["shapes"]:
        for other in second["shapes"]:
            if one["layer"] == other["layer"]:
                continue
            low, high = sorted((one, other), key=lambda shape: METALS[shape["layer"]][1])
            gap = METALS[high["layer"]][1] - METALS[low["layer"]][1] - METALS[low["layer"]][2]
            width = min(one["box"][2], other["box"][2]) - max(one["box"][0], other["box"][0])
            height = min(one["box"][3], other["box"][3]) - max(one["box"][1], other["box"][1])
            if width > 0 and height > 0:
                farad += EPS_OX * width * height * 1e-12 / (gap * 1e-6)
    return farad


def side_by_side(first, second, reach=10.0):
    """Sidewall capacitance of parallel runs on one metal within reach um, in F."""
    farad = 0.0
    for one in first["shapes"]:
        for other in second["shapes"]:
            if one["layer"] != other["layer"]:
                continue
            a, b = one["box"], other["box"]
            thickness = METALS[one["layer"]][2]
            for low, high, start, end in ((0, 2, 1, 3), (1, 3, 0, 2)):
                space = max(b[low] - a[high], a[low] - b[high])
                facing = min(a[end], b[end]) - max(a[start], b[start])
                if 0 < space <= reach and facing > 0:
                    farad += EPS_OX * thickness * facing / space * 1e-6
    return farad


# ---------------------------------------------------------------------------
# The coil model's main inductor at the drawn geometry
# ---------------------------------------------------------------------------

def main_inductors():
    """Lmain of each coil's inductor2 at the geometry of cells/coils.spice, from ngspice."""
    lines = ["lmain", f".include {ROOT / 'cells' / 'coils.spice'}", f".include {ROOT / 'cells' / 'inductor2.spice'}"]
    for instance, coil in COILS.items():
        p = coil["prefix"]
        lines.append(f"X{p} a{p} 0 inductor2 w={{{p}_w}} s={{{p}_s}} d={{{p}_d}} nr_r={{{p}_nr}}")
    lines += [".control", "op"]
    lines += [f"print @l.x{coil['prefix']}.lmain[inductance]" for coil in COILS.values()]
    lines += [".endc", ".end", ""]
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "lmain.sp"
        deck.write_text("\n".join(lines))
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    found = {}
    for coil in COILS.values():
        match = re.search(rf"@l\.x{coil['prefix']}\.lmain\[inductance\]\s*=\s*(\S+)", done.stdout)
        if not match:
            raise IncludeError(f"ngspice gave no Lmain for {coil['cell']}:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
        found[coil["prefix"]] = float(match[1])
    return found


# ---------------------------------------------------------------------------
# Include
# ---------------------------------------------------------------------------

def node(route, side):
    """Node of a route's core end (0) or coil end (1)."""
    if side == 0:
        return route["net"]
    return WIRES[route["coil"]]["ends"][1] if route["coil"] in WIRES else f"{route['name']}_end"


def figures(routes):
    """R, L and C of every route, and the capacitance between routes."""
    for route in routes.values():
        route["r"] = resistance(route)
        route["l"] = inductance(route)
        route["c"] = capacitance(route["shapes"])

    between = []
    names = list(routes)
    for i, one in enumerate(names):
        for other in names[i + 1:]:
            farad = overlap(routes[one], routes[other]) + side_by_side(routes[one], routes[other])
            if farad > 1e-17:
                between.append((one, other, farad))
    return between


def subcircuit(instance, coil, routes, between):
    own = {name: route for name, route in routes.items() if route["coil"] == instance}
    lines = [f".subckt {coil['cell']} {' '.join(coil['ends'])}"]
    for name, route in own.items():
        a, b = node(route, 0), node(route, 1)
        lines += [f"* {name}: {route['net']} from the core's pin to the {'coil' if instance in COILS else 'edge'}, "
                  f"{route['r'] * 1e3:.1f} mohm, {route['l'] * 1e12:.1f} pH, {route['c'] * 1e15:.2f} fF",
                  f"R{name}  {a} {name}_mid  {route['r']:.5g}  tc1={TC_METAL}",
                  f"L{name}  {name}_mid {b}  {route['l']:.5g}",
                  f"R{name}_damp  {name}_mid {b}  {2 * math.pi * DAMP_HZ * route['l']:.5g}",
                  f"C{name}a {a} 0  {route['c'] / 2:.5g}",
                  f"C{name}b {b} 0  {route['c'] / 2:.5g}"]

    # Capacitance to a supply goes to that port where the coil has it and to
    # ground otherwise, since both are AC grounds in every bench. Two coils'
    # signal wires meet at the deck's top level (cross_lines).
    for one, other, farad in between:
        if instance not in (routes[one]["coil"], routes[other]["coil"]):
            continue
        mine, theirs = (one, other) if routes[one]["coil"] == instance else (other, one)
        here = routes[theirs]["coil"] == instance
        if here and mine > theirs:
            continue
        if not here and (routes[mine]["net"] in GROUNDS or routes[theirs]["net"] not in GROUNDS):
            continue
        if here:
            far = [node(routes[theirs], 0), node(routes[theirs], 1)]
        else:
            port = routes[theirs]["net"] if routes[theirs]["net"] in coil["ends"] else "0"
            far = [port, port]
        lines += [f"* {mine} to {theirs}, {farad * 1e15:.2f} fF where they cross or run side by side",
                  f"C{mine}_{theirs}a {node(routes[mine], 0)} {far[0]}  {farad / 2:.5g}",
                  f"C{mine}_{theirs}b {node(routes[mine], 1)} {far[1]}  {farad / 2:.5g}"]

    if instance in COILS:
        prefix = coil["prefix"]
        ends = [node(next(route for route in own.values() if route["net"] == end), 1) for end in coil["ends"]]
        lines += [f"XL    {' '.join(ends)}  inductor2 w={{{prefix}_w}} s={{{prefix}_s}} d={{{prefix}_d}} "
                  f"nr_r={{{prefix}_nr}} lscale={{lscale}} cscale={{cscale}}"]
    lines += [f".ends {coil['cell']}", ""]
    return lines


def trunk_lines(trunks):
    """Parameters of the package's trunks."""
    lines = ["* trunks from the IP's pins to the farthest stage, for benches/package.spice"]
    for trunk, (ohms, henry) in trunks.items():
        lines += [f"* {trunk}: {ohms * 1e3:.1f} mohm at 27 C, {henry * 1e12:.1f} pH",
                  f".param trunk_{trunk}_r = {ohms:.5g}",
                  f".param trunk_{trunk}_l = {henry:.5g}"]
    return lines + [""]


def flat(route, side):
    """Flattened name of a route's node seen from the top level, with the benches' XDUT.

    A port of the IP takes the bench's own net name there, so a route on a
    port is reached at the node after its resistance instead.
    """
    if side == 0 and route["net"] in INTERNAL:
        return f"xdut.{route['net'].lower()}"
    if route["coil"] in WIRES:
        # the wire sits at the top level, and its far end is the bench's
        # own net, so both halves go to the node after its resistance
        return f"{route['coil']}.{route['name']}_mid"
    return f"xdut.{route['coil']}.{route['name']}_{'mid' if side == 0 else 'end'}"


def cross_lines(routes, between):
    """Capacitance between two coils' signal wires, at the top level."""
    lines = []
    for one, other, farad in between:
        first, second = routes[one], routes[other]
        if first["coil"] == second["coil"] or GROUNDS & {first["net"], second["net"]}:
            continue
        lines += [f"* {one} to {other}, {farad * 1e15:.2f} fF between two coils' signal wires",
                  f"C{one}_{other}a {flat(first, 0)} {flat(second, 0)}  {farad / 2:.5g}",
                  f"C{one}_{other}b {flat(first, 1)} {flat(second, 1)}  {farad / 2:.5g}"]
    return lines


def coupling_lines(mutual, lmain, inside, scale=1.0):
    """K lines on each coil's main inductor, inside its instance by the path inside."""
    lines = []
    for (one, two), henry in mutual.items():
        first = next(instance for instance, coil in COILS.items() if coil["cell"] == one)
        second = next(instance for instance, coil in COILS.items() if coil["cell"] == two)
        factor = scale * henry / math.sqrt(lmain[COILS[first]["prefix"]] * lmain[COILS[second]["prefix"]])
        lines.append(f"K{first}_{second}  L.xdut.{first}.{inside}lmain  L.xdut.{second}.{inside}lmain  {factor:.6f}"
                     f"  ; M {henry * 1e12:+.2f} pH")
    return lines


def own_netlist(routes, between, gds):
    """The whole IP for signoff: Magic's core, the deck's coils and the wires' R and C.

    signoff's own-netlist route takes kit devices, resistors and capacitors
    only, so the wires' inductance and the coils' coupling stay out of it;
    the coupling comes in by the configuration's include. The RFOUT wire
    lies between the IP and the bench's mixer load, so it comes in the same
    way.
    """
    routes = {name: route for name, route in routes.items() if route["coil"] not in WIRES}
    between = [(one, other, farad) for one, other, farad in between if one in routes and other in routes]
    core = ROOT / "build" / "extracted" / "elvon_core.spice"
    if not core.exists():
        raise IncludeError(f"{core.relative_to(ROOT)} is missing: run signoff extract signoff/elvon_core.toml elvon_core")
    body, ports, inside = [], None, False
    for line in core.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports, inside = words[2:], True
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and line.strip() and not line.startswith("*"):
            body.append(line)
    if ports != ["VDD", "VSS", "RFIN", "RFOUT", "PD", "LD1", "LD2"]:
        raise IncludeError(f"{core.relative_to(ROOT)} has the ports {ports}, not those of elvon_core")

    lines = [f"* {TOP}, written by layout/kit/lna_include.py from {gds.name}; extraction output",
             "* elvon_core as Magic extracts it, the coils as the kit's deck reads them",
             "* and the wires' R and C",
             f".subckt {TOP} VDD VSS RFIN RFOUT PD"]
    lines += body
    for name, route in routes.items():
        a, b = node(route, 0), node(route, 1)
        lines += [f"R{name} {a} {b} {route['r']:.5g} tc1={TC_METAL}",
                  f"C{name}a {a} VSS {route['c'] / 2:.5g}",
                  f"C{name}b {b} VSS {route['c'] / 2:.5g}"]
    for one, other, farad in between:
        lines += [f"C{one}_{other}a {node(routes[one], 0)} {node(routes[other], 0)} {farad / 2:.5g}",
                  f"C{one}_{other}b {node(routes[one], 1)} {node(routes[other], 1)} {farad / 2:.5g}"]
    for instance, coil in COILS.items():
        shape = geometry(coil["prefix"])
        ends = [node(next(route for route in routes.values() if route["coil"] == instance and route["net"] == end), 1)
                for end in coil["ends"]]
        lines.append(f"{instance.upper()} {' '.join(ends)} inductor2 w={shape['w']:g}u s={shape['s']:g}u "
                     f"d={shape['d']:g}u nr_r={shape['turns']}")
    lines += [f".ends {TOP}", ""]
    return lines


def geometry(prefix):
    return coils.geometry(prefix)


def write(target, lines):
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}")


def main(gds, folder, whole=False):
    gds, folder = pathlib.Path(gds), pathlib.Path(folder)
    routes = read_routes(gds, drawn_boxes(gds))
    for name, route in routes.items():
        route["name"] = name
    trunks = trunk_figures({name: route for name, route in routes.items() if route.get("trunk")}, core_trunks(gds))
    routes = {name: route for name, route in routes.items() if not route.get("trunk")}
    parts = {**COILS, **WIRES}
    missing = {(instance, end) for instance, part in parts.items() for end in part["ends"][:2 if instance in COILS else 1]} \
        - {(route["coil"], route["net"]) for route in routes.values()}
    if missing:
        raise IncludeError(f"no route drawn to {sorted(missing)}")
    between = figures(routes)
    own, mutual = coupling.couplings(gds, TOP)
    lmain = main_inductors()

    head = [f"* written by layout/kit/lna_include.py from {gds.name}; extraction output, not committed",
            "* The drawn coils' models with the wires from the core's pins to their leads,",
            "* and the coupling of the coils' main inductors as placed in the whole IP."]
    body = trunk_lines(trunks)
    for instance, part in parts.items():
        body += subcircuit(instance, part, routes, between)

    # The K lines name each coil's main inductor from the deck's top level,
    # the only place ngspice takes them, with the benches' XDUT. The
    # capacitance between two coils' wires is there too, by flattened names.
    for scale, suffix in ((1.0, ""), (2.0, "_x2"), (-2.0, "_neg2")):
        lines = head + [f"* coupling scaled by {scale:g}" if scale != 1.0 else "*", ""] + body
        lines += cross_lines(routes, between)
        lines += coupling_lines(mutual, lmain, "xl.", scale)
        write(folder / f"elvon_lna_coils{suffix}.spice", lines)

    # The own netlist needs Magic's core, which a faulted core cannot give,
    # so it is a step of its own after make layout.
    if whole:
        write(ROOT / "build" / "extracted_own" / f"{TOP}.spice", own_netlist(routes, between, gds))
        wires = [line for instance, part in WIRES.items() for line in subcircuit(instance, part, routes, between)]
        write(folder / f"{TOP}_own_coupling.spice", head[:1] + ["* K lines for the own netlist of the whole IP, and its RFOUT wire"]
              + coupling_lines(mutual, lmain, "") + [""] + wires)
        return

    # summary for the record
    print("route      net    R (mohm)   L (pH)   C (fF)")
    for name, route in routes.items():
        print(f"{name:<10} {route['net']:<5} {route['r'] * 1e3:9.1f} {route['l'] * 1e12:8.1f} {route['c'] * 1e15:8.2f}")
    for one, other, farad in between:
        print(f"{one} to {other}: {farad * 1e15:.2f} fF")
    for trunk, (ohms, henry) in trunks.items():
        print(f"trunk {trunk}: {ohms * 1e3:.1f} mohm, {henry * 1e12:.1f} pH from the IP's pin to the farthest stage")
    for name, henry in own.items():
        print(f"{name}: own L {henry * 1e9:.4f} nH from the drawn metal")
    for line in coupling_lines(mutual, lmain, "xl."):
        print(line)
    ls_path = routes["ls_hot"]["r"] + routes["ls_cold"]["r"]
    print(f"Ls path, lead and return: {ls_path * 1e3:.1f} mohm at 27 C")
    record = {"ls_path_ohm": ls_path,
              "l2_lead": {"ohm": routes["l2_hot"]["r"], "henry": routes["l2_hot"]["l"]},
              "trunks": {trunk: {"ohm": ohms, "henry": henry} for trunk, (ohms, henry) in trunks.items()}}
    (folder / "elvon_lna_wires.json").write_text(json.dumps(record, indent=1))


def check_lumped(folder):
    """Stop when a lumped coil carries another wire than is drawn.

    The lumped coil_ls carries the Ls path's resistance (ls_path_r) and
    the lumped coil_l2 its lead's R and L (l2_lead_r, l2_lead_l).
    """
    record = pathlib.Path(folder) / "elvon_lna_wires.json"
    if not record.exists():
        raise IncludeError(f"{record} is missing: run make layout first")
    drawn = json.loads(record.read_text())
    if "ls_path_ohm" not in drawn or "l2_lead" not in drawn:
        raise IncludeError(f"{record} predates the lumped wires' check: run make layout again")
    text = LUMPED.read_text()
    for name, value, unit in (("ls_path_r", drawn["ls_path_ohm"], "ohm"),
                              ("l2_lead_r", drawn["l2_lead"]["ohm"], "ohm"),
                              ("l2_lead_l", drawn["l2_lead"]["henry"], "H")):
        match = re.search(rf"\.param\s+{name}\s*=\s*(\S+)", text)
        if not match:
            raise IncludeError(f"{LUMPED.relative_to(ROOT)} has no .param {name}")
        lumped = coils.value(match[1])
        if lumped is None:
            raise IncludeError(f"{LUMPED.relative_to(ROOT)}: {name} = {match[1]} is no plain number")
        if abs(lumped - value) > 0.05 * value:
            raise IncludeError(f"{LUMPED.relative_to(ROOT)} gives {name} = {match[1]}, and the drawn "
                               f"wire has {value:.4g} {unit}; set it within 5 percent")
        print(f"lumped {name} = {match[1]} for the drawn {value:.4g} {unit}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: lna_include.py [--own] GDS FOLDER, or lna_include.py --check-lumped FOLDER")
    try:
        if sys.argv[1] == "--check-lumped":
            check_lumped(sys.argv[2])
        elif sys.argv[1] == "--own":
            main(*sys.argv[2:], whole=True)
        else:
            main(*sys.argv[1:])
    except (IncludeError, coupling.CouplingError) as error:
        sys.exit(f"lna_include.py: {error}")
