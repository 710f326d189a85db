# ---------------------------------------------------------------------------
# coils.py   coil geometry from cells/coils.spice and its drawing
# ---------------------------------------------------------------------------

import pathlib
import re

COILS = pathlib.Path(__file__).resolve().parents[2] / "cells" / "coils.spice"

SCALES = {"meg": 1e6, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[gkmunpf])?", re.I)


def value(text):
    """A SPICE number with its scale (4.09n), or None for anything else."""
    number = NUMBER.fullmatch(text)
    return float(number[1]) * SCALES.get((number[2] or "").lower(), 1) if number else None


def geometry(coil, path=COILS):
    """Width, space and inner diameter in um and the turns of coil (ls, l1 or l2)."""
    # KLayout's Python has no spicelib, which the elvon package imports, so
    # the coil file is read here rather than through elvon.coils.
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, text in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                values[name.lower()] = text

    found = {}
    for key in ("w", "s", "d", "nr"):
        name = f"{coil}_{key}"
        if name not in values:
            raise ValueError(f"{path} has no .param {name}")
        found[key] = value(values[name])
        if found[key] is None:
            raise ValueError(f"{path}: {name} = {values[name]} is no plain number")

    turns = round(found["nr"])
    if turns != found["nr"] or turns < 1:
        raise ValueError(f"{path}: {coil}_nr = {values[coil + '_nr']} is no whole number of turns")
    return {"w": round(found["w"] * 1e6, 4), "s": round(found["s"] * 1e6, 4), "d": round(found["d"] * 1e6, 4), "turns": turns}


def draw(name, coil, hot, cold):
    """One inductor2 at coil's geometry as top cell name, cold end on LA and hot end on LB."""
    # kit needs KLayout's pya, which geometry() and its tests do without
    import kit

    layout, top = kit.new_layout(name)
    params = {"w": f"{coil['w']:g}u", "s": f"{coil['s']:g}u", "d": f"{coil['d']:g}u", "nr_r": coil["turns"]}
    kit.place(top, "inductor2", params, 0, 0)

    # labels on the PCell's own lead ends, LA on the left and LB on the right
    metal = "TopMetal2" if coil["turns"] == 1 else "TopMetal1"
    pcell = next(top.each_inst()).cell
    ends = sorted((shape.dbox for shape in pcell.shapes(kit.layer(layout, metal, kit.PIN)).each()), key=lambda box: box.center().x)
    if len(ends) != 2:
        raise RuntimeError(f"inductor2 drew {len(ends)} lead ends on {metal}, not 2")
    for net, box in zip((cold, hot), ends):
        kit.pin(top, metal, net, box.left, box.bottom, box.right, box.top)

    kit.write(layout, name)
