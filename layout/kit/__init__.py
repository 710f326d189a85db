# ---------------------------------------------------------------------------
# __init__.py   SG13G2 PCells, shapes, pins and GDS output
# ---------------------------------------------------------------------------

import math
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

# ---------------------------------------------------------------------------
# Stage currents (mA at ff, 85 C, 1.32 V)
# ---------------------------------------------------------------------------

# Operating point of the schematic at the hot, fast, high-supply crossing,
# raised by MARGIN because a retune may lift the stages by up to 20 percent.
# Each block script names the share of these that its wires carry.
MARGIN      = 1.2
M1_MA       = 5.89 * MARGIN     # lna_cg, M1
CASCODE_MA  = 1.51 * MARGIN     # lna_cascode, M2 and M3
M4_MA       = 5.28 * MARGIN     # lna_follower, VDD into M4
M5_MA       = 4.88 * MARGIN     # lna_follower, M5 into VSS
LOAD_MA     = 0.35 * MARGIN     # lna_follower, OUT into the mixer input
BIAS_MA     = 0.30 * MARGIN     # lna_bias, every branch
BRANCH_MA   = 0.098 * MARGIN    # lna_bias, largest branch (XMP6 into XMR4)
FEED_MA     = 0.029 * MARGIN    # lna_bias, XMV2 and XRV2 into R2
TIE_MA      = 0.12 * MARGIN     # lna_bias, XRB and XRS1 into the VSS track

# ---------------------------------------------------------------------------
# Current ratings (SG13G2 process specification, section 2.15)
# ---------------------------------------------------------------------------

# Metal2 to Metal5 are rated at 2 mA/um, but every wire up to Metal5 is held
# to the 1 mA/um of Metal1.
MA_PER_UM       = 1.0       # Metal1 to Metal5
MA_PER_UM_TM1   = 15.0      # TopMetal1
MA_PER_CONT     = 0.3
MA_PER_VIA      = 0.4       # Via1 to Via4
MA_PER_TOPVIA1  = 1.4

# cut side and least space, and the space inside arrays over 3 by 3
CUTS = {
    "Via1":    (0.19, 0.22, 0.29),
    "Via2":    (0.19, 0.22, 0.29),
    "Via3":    (0.19, 0.22, 0.29),
    "Via4":    (0.19, 0.22, 0.29),
    "TopVia1": (0.42, 0.42, 0.42),
    "TopVia2": (0.90, 1.06, 1.06),
}


def width(ma, least=0.0, rating=MA_PER_UM):
    """Width in um that carries ma, on a 0.01 um step, and no less than least."""
    return max(least, math.ceil(round(ma / rating * 100, 6)) / 100)


def snap(value, step=0.01):
    """Nearest point of a step that keeps centred shapes on the 5 nm grid."""
    return round(round(value / step) * step, 6)


def cuts(ma, rating=MA_PER_VIA):
    """Number of cuts that carry ma."""
    return max(1, math.ceil(round(ma / rating, 6)))


def enough(count, ma, rating=MA_PER_VIA, what="cuts"):
    """Refuse a drawn cut count under what ma needs; return the count."""
    if count < cuts(ma, rating):
        raise RuntimeError(f"{what}: {count} cuts for {ma:.2f} mA, {cuts(ma, rating)} needed")
    return count


def within(ma, wide, what, rating=MA_PER_UM):
    """Refuse a drawn width under what ma needs."""
    if wide + 1e-9 < ma / rating:
        raise RuntimeError(f"{what}: {wide:.2f} um for {ma:.2f} mA")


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


def via_array(top, name, x1, y1, x2, y2):
    """Fill a box with cuts of one via layer at their least pitch; return the count."""
    side, space, wide_space = CUTS[name]

    def fit(length, gap):
        return max(1, int((length - side) / (side + gap) + 1e-9) + 1)

    columns, rows = fit(x2 - x1, space), fit(y2 - y1, space)
    if columns > 3 and rows > 3:
        space = wide_space
        columns, rows = fit(x2 - x1, space), fit(y2 - y1, space)

    pitch = side + space
    left = (x1 + x2 - (columns - 1) * pitch - side) / 2
    bottom = (y1 + y2 - (rows - 1) * pitch - side) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            rect(top, name, x, y, x + side, y + side)
    return columns * rows


def spread(strips, low, high, capacity, bus_ma):
    """Fewest stacks, evenly spaced from low to high, that collect the strips.

    strips holds (x, mA). Each strip feeds its nearest stack, and no stack
    may take more than capacity, nor the bus on one side of it more than
    bus_ma. Return the positions and the worst stack and bus currents.
    """
    count = cuts(sum(ma for _, ma in strips), capacity)
    while True:
        xs = [snap(low + (high - low) * (i + 0.5) / count) for i in range(count)]
        taken, sides = [0.0] * count, {}
        for x, ma in strips:
            i = min(range(count), key=lambda i: abs(x - xs[i]))
            taken[i] += ma
            sides[i, x < xs[i]] = sides.get((i, x < xs[i]), 0.0) + ma
        if max(taken) <= capacity and max(sides.values()) <= bus_ma:
            return xs, max(taken), max(sides.values())
        count += 1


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
