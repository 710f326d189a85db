# ---------------------------------------------------------------------------
# __init__.py   SG13G2 PCells, shapes, pins and GDS output
# ---------------------------------------------------------------------------

import pathlib

import pya

ROOT    = pathlib.Path(__file__).resolve().parents[2]
GDS_DIR = ROOT / "build" / "gds"

# ---------------------------------------------------------------------------
# Layers (GDS number; drawing 0, pin 2, text 25)
# ---------------------------------------------------------------------------

LAYERS = {
    "Activ":     1,
    "GatPoly":   5,
    "Cont":      6,
    "Metal1":    8,
    "Metal2":    10,
    "pSD":       14,
    "Via1":      19,
    "Via2":      29,
    "Metal3":    30,
    "Via3":      49,
    "Metal4":    50,
    "Via4":      66,
    "Metal5":    67,
    "TopVia1":   125,
    "TopMetal1": 126,
    "TopVia2":   133,
    "TopMetal2": 134,
}

DRAWING = 0
PIN     = 2
TEXT    = 25


def library():
    lib = pya.Library.library_by_name("SG13_dev")
    if lib is None:
        raise RuntimeError("SG13_dev not loaded: set KLAYOUT_PATH to the kit's libs.tech/klayout")
    return lib


def new_layout(name):
    library()
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def layer(layout, name, purpose=DRAWING):
    return layout.layer(LAYERS[name], purpose)


# ---------------------------------------------------------------------------
# Placement and shapes (um)
# ---------------------------------------------------------------------------

def place(top, pcell, params, x, y, rotation=0, mirror=False):
    """Place one kit PCell with string parameters; return its box in top."""
    declaration = library().layout().pcell_declaration(pcell)
    if declaration is None:
        raise RuntimeError(f"SG13_dev has no PCell {pcell}")

    # create_cell drops a misspelt parameter without a word
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = sorted(set(params) - known)
    if unknown:
        raise RuntimeError(f"{pcell} has no parameter {', '.join(unknown)}")

    variant = top.layout().create_cell(pcell, "SG13_dev", params)
    trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    top.insert(pya.DCellInstArray(variant.cell_index(), trans))
    return variant.dbbox().transformed(trans)


def rect(top, name, x1, y1, x2, y2, purpose=DRAWING):
    top.shapes(layer(top.layout(), name, purpose)).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pin(top, name, net, x1, y1, x2, y2):
    """Port label: a pin shape and a text at its centre, on metal name."""
    rect(top, name, x1, y1, x2, y2, PIN)
    text = pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    top.shapes(layer(top.layout(), name, TEXT)).insert(text)


def substrate_ring(top, left, bottom, right, upper, width=1.0):
    """Closed ptap ring of four ptap1 pieces with its own Metal1."""
    across = f"{right - left:.2f}u"
    side = f"{upper - bottom - 2 * width:.2f}u"
    thick = f"{width:g}u"
    place(top, "ptap1", {"w": across, "l": thick}, left, bottom)
    place(top, "ptap1", {"w": across, "l": thick}, left, upper - width)
    place(top, "ptap1", {"w": thick, "l": side}, left, bottom + width)
    place(top, "ptap1", {"w": thick, "l": side}, right - width, bottom + width)

    # ptap1 insets its Metal1 from its Activ, which leaves notches at the
    # corners, so the ring gets a full-width Metal1 of its own
    rect(top, "Metal1", left, bottom, right, bottom + width)
    rect(top, "Metal1", left, upper - width, right, upper)
    rect(top, "Metal1", left, bottom, left + width, upper)
    rect(top, "Metal1", right - width, bottom, right, upper)


def write(layout, name):
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    path = GDS_DIR / f"{name}.gds"
    layout.write(str(path))
    print(f"wrote {path.relative_to(ROOT)}")
    return path
