# ---------------------------------------------------------------------------
# lna_bias.py   layout of the constant-gm bias and replicas
# ---------------------------------------------------------------------------

import math
import pathlib
import sys

import pya

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit

# ---------------------------------------------------------------------------
# Floor plan (um)
# ---------------------------------------------------------------------------

ROW_X       = 2.5
DEVICE_GAP  = 0.7
NMOS_Y      = 1.75      # bottom of the NMOS diffusions
PMOS_Y      = 23.4      # top of the PMOS diffusions

TRACK_Y     = 4.4       # lowest channel track
TRACK_PITCH = 0.6

TIE_X       = 1.5       # VSS from the NMOS rail to its track
TAP_SIDE    = 0.6       # a dummy's own substrate tap
ISLAND_Y    = 0.62      # bottom of the Metal1 from that tap to the gate
STRAP_X     = 0.35      # VSS on Metal5 up to the upper capacitors

RES_GAP     = 2.0       # from the core to the resistors
RES_STAGGER = 0.6

LINE_W      = 1.7
LOW_CAPS_Y  = -2.2      # top of the lower capacitors
HIGH_CAPS_Y = 27.2      # bottom of the upper capacitors
CAP_GAP     = 2.0

# channel tracks, bottom to top
TRACKS = ["VSS", "SB", "S1", "Y2", "VB1", "VB2", "VB3", "VB4",
          "SU", "NG", "PG", "R1", "R2", "RV", "R4", "PDB", "PD"]

# rows, left to right: name, w, l, drain, gate, source
# The mirror row is centred on XMP4, between XMP1 and XMP2, and XMP3 and
# XMP6 are interdigitated so that their centroids fall on it too.
DUMMY_P = ("dummy", 8.0, 0.5, "VDD", "VDD", "VDD")
PMOS_ROW = [
    ("XMS2",  0.5, 10.0, "SU",  "PD",  "VDD"),
    ("XMI1",  1.0, 0.13, "PDB", "PD",  "VDD"),
    ("XMD1",  1.0, 0.13, "PG",  "PDB", "VDD"),
    ("XMV2",  2.0, 0.13, "RV",  "PD",  "VDD"),
    DUMMY_P,
    ("XMP6a", 8.0, 0.5,  "R4",  "PG",  "VDD"),
    ("XMP3a", 8.0, 0.5,  "R1",  "PG",  "VDD"),
    ("XMP6b", 8.0, 0.5,  "R4",  "PG",  "VDD"),
    ("XMP3b", 8.0, 0.5,  "R1",  "PG",  "VDD"),
    ("XMP1",  8.0, 0.5,  "PG",  "PG",  "VDD"),
    ("XMP4",  8.0, 0.5,  "R2",  "PG",  "VDD"),
    ("XMP2",  8.0, 0.5,  "NG",  "PG",  "VDD"),
    ("XMP3c", 8.0, 0.5,  "R1",  "PG",  "VDD"),
    ("XMP6c", 8.0, 0.5,  "R4",  "PG",  "VDD"),
    ("XMP3d", 8.0, 0.5,  "R1",  "PG",  "VDD"),
    ("XMP6d", 8.0, 0.5,  "R4",  "PG",  "VDD"),
    DUMMY_P,
]

# XMN1 sits between two pairs of XMN2, so the pair shares one centroid.
DUMMY_N = ("dummy", 2.0, 0.5, "VSS", "SUB", "VSS")
NMOS_ROW = [
    ("XMS1",  1.0,  0.5,  "PG",  "SU",  "VSS"),
    ("XMS3",  2.0,  0.5,  "SU",  "NG",  "VSS"),
    ("XMS4",  0.5,  0.13, "SU",  "PD",  "VSS"),
    ("XMI2",  0.5,  0.13, "PDB", "PD",  "VSS"),
    ("XMD2",  1.0,  0.13, "NG",  "PD",  "VSS"),
    ("XMD3",  1.0,  0.13, "VB1", "PD",  "VSS"),
    ("XMD4",  1.0,  0.13, "VB2", "PD",  "VSS"),
    ("XMD5",  1.0,  0.13, "VB3", "PD",  "VSS"),
    ("XMD6",  1.0,  0.13, "VB4", "PD",  "VSS"),
    DUMMY_N,
    ("XMN2a", 2.0,  0.5,  "PG",  "NG",  "SB"),
    ("XMN2b", 2.0,  0.5,  "PG",  "NG",  "SB"),
    ("XMN1",  2.0,  0.5,  "NG",  "NG",  "VSS"),
    ("XMN2c", 2.0,  0.5,  "PG",  "NG",  "SB"),
    ("XMN2d", 2.0,  0.5,  "PG",  "NG",  "SB"),
    DUMMY_N,
    ("XMR1",  1.11, 0.13, "R1",  "R1",  "S1"),
    ("XMC2",  1.79, 0.13, "R2",  "VB3", "Y2"),
    ("XMR2",  1.49, 0.13, "Y2",  "R2",  "VSS"),
    ("XMR4",  2.0,  0.3,  "R4",  "R4",  "VSS"),
]

# resistors, laid along x: name, w, l, left net, right net, y of the centre
# Each filter resistor sits at the height of its line on TopMetal1. A line to
# a farther capacitor must lie farther from that row of capacitors, or two
# lines cross. XRV2 has no line, so its row holds no stack and may run on
# past the others.
RESISTORS = [
    ("XRF5", 0.5, 19.0, "PDB", "VG4", 1.5),
    ("XRF1", 0.5, 11.0, "R1",  "VB1", 4.9),
    ("XRF4", 0.5, 48.0, "R4",  "VB4", 8.3),
    ("XRB",  1.0, 23.9, "SB",  "VSS", 12.0),
    ("XRS1", 1.0, 48.4, "S1",  "VSS", 15.5),
    ("XRV2", 0.5, 62.0, "RV",  "R2",  18.3),
    ("XRF2", 0.5, 38.0, "R2",  "VB2", 21.0),
    ("XRF3", 0.5, 38.0, "PDB", "VB3", 24.5),
]

# rsil, whose temperature coefficient follows the coil metal of Ls
SILICIDED = {"XRS1"}

# capacitors, left to right in each row: name, side, net
LOW_CAPS = [
    ("XCF4", 40.0, "VB4"),
    ("XCF1", 32.0, "VB1"),
    ("XCF5", 20.0, "VG4"),
]
HIGH_CAPS = [
    ("XCF2", 40.0, "VB2"),
    ("XCF3", 40.0, "VB3"),
]
LINES = {net for _, _, net in LOW_CAPS + HIGH_CAPS}

# ---------------------------------------------------------------------------
# Currents (mA, see kit)
# ---------------------------------------------------------------------------

# The replica branches are the largest. Every wire here is held by the
# process's least widths rather than by its current.
RAIL_MA     = kit.BIAS_MA           # each rail and its tie to the level above
TRACK_MA    = kit.TIE_MA            # VSS track, the busiest, and its one tie
STUB_MA     = kit.BRANCH_MA         # a stub, its vias and a strip's rail drop
FEED_MA     = kit.FEED_MA           # XMV2 through XRV2 into R2

TRACK_W     = kit.width(TRACK_MA, 0.3)
STUB_W      = kit.width(STUB_MA, 0.22)
STUB_LENGTH = math.ceil(0.144 / STUB_W * 100) / 100    # least Metal2 and Metal4 area
if TRACK_W > TRACK_PITCH - 0.21:
    raise RuntimeError(f"tracks of {TRACK_W} um do not fit their pitch")
kit.within(RAIL_MA, NMOS_Y - 0.21, "rails")
kit.within(STUB_MA, 0.16, "rail drop")
kit.enough(1, STUB_MA, what="stub via")
kit.enough(1, TRACK_MA, what="VSS tie")
kit.within(FEED_MA, min(STUB_W, TRACK_W), "RV and R2 feed")
kit.enough(1, FEED_MA, what="RV and R2 feed via")

layout, top = kit.new_layout("lna_bias")
track_y = {net: TRACK_Y + TRACK_PITCH * i for i, net in enumerate(TRACKS)}
stubs = []      # (net, x, y, layer) from a terminal to its track
own_taps = []   # x of each gate on a substrate tap of its own


def via(name, x, y):
    kit.rect(top, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def up_to_metal3(x, y):
    """Via1 to Via3 stacked on one point, with their landing pads."""
    via("Via1", x, y)
    kit.rect(top, "Metal2", x - STUB_W / 2, y - 0.35, x + STUB_W / 2, y + 0.35)
    via("Via2", x, y)
    kit.rect(top, "Metal3", x - STUB_W / 2, y - 0.35, x + STUB_W / 2, y + 0.35)
    via("Via3", x, y)


def stack(x, y, top_layer, columns=2, rows=2):
    kit.place(top, "via_stack", {"b_layer": "Metal1", "t_layer": top_layer,
                                 "vn_columns": columns, "vn_rows": rows}, x, y)


# ---------------------------------------------------------------------------
# One transistor with its strips, gate pad and stubs
# ---------------------------------------------------------------------------

# Each device is drawn in a frame with its rail below (y < 0) and the
# channel above (y > w). The PMOS row is the same frame mirrored, with VDD
# on top. Strips on the rail net drop onto it, and the other terminals get
# a stub: Metal2 in the NMOS row, Metal4 in the PMOS row, so the two rows
# never cross in the channel.

def transistor(kind, w, l, x0, drain, gate, source):
    nmos = kind == "nmos"
    rail = "VSS" if nmos else "VDD"
    y0, sign = (NMOS_Y, 1) if nmos else (PMOS_Y, -1)
    kit.place(top, kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}, x0, y0, mirror=not nmos)

    def box(layer, x1, y1, x2, y2):
        kit.rect(top, layer, x0 + x1, y0 + sign * y1, x0 + x2, y0 + sign * y2)

    def terminal(net, x, y):
        x, y = x0 + x, y0 + sign * y
        if nmos:
            via("Via1", x, y)
        else:
            up_to_metal3(x, y)
        stubs.append((net, x, y, "Metal2" if nmos else "Metal4"))

    # strips and gate of the ng=1 PCell
    source_x = 0.15
    drain_x = l + 0.53
    gate_x = 0.34 + l / 2
    via_y = max(w - 0.35, 0.15)

    for net, x in ((source, source_x), (drain, drain_x)):
        if net == rail:
            box("Metal1", x - 0.08, -0.25, x + 0.08, 0.05)
        elif not (x == drain_x and net == gate):
            box("Metal1", x - 0.105, via_y - 0.145, x + 0.105, via_y + 0.145)
            terminal(net, x, via_y)

    if gate in (rail, "SUB"):
        box("GatPoly", gate_x - 0.15, -0.50, gate_x + 0.15, -0.18)
        box("Cont", gate_x - 0.08, -0.42, gate_x + 0.08, -0.26)
        if gate == "SUB":
            own_taps.append(x0 + gate_x)
        return l + 0.68

    # Below 0.5 um the gate is too close to its strips for three stubs, so
    # its pad moves out past the drain.
    pad_x = gate_x if l >= 0.5 else drain_x + 0.5
    if pad_x == gate_x:
        box("GatPoly", gate_x - 0.15, w + 0.18, gate_x + 0.15, w + 0.50)
    else:
        box("GatPoly", gate_x - l / 2, w + 0.18, pad_x + 0.15, w + 0.50)
    box("Cont", pad_x - 0.08, w + 0.26, pad_x + 0.08, w + 0.42)
    box("Metal1", pad_x - 0.145, w + 0.21, pad_x + 0.145, w + 0.80)
    terminal(gate, pad_x, w + 0.60)

    if drain == gate:
        box("Metal1", drain_x - 0.08, w - 0.05, drain_x + 0.08, w + 0.47)
        box("Metal1", min(drain_x, pad_x) - 0.145, w + 0.21, max(drain_x, pad_x) + 0.145, w + 0.47)

    return max(l + 0.68, pad_x + 0.15)


def row(kind, devices):
    x = ROW_X
    for _, w, l, drain, gate, source in devices:
        x += transistor(kind, w, l, x, drain, gate, source) + DEVICE_GAP
    return x - DEVICE_GAP


# ---------------------------------------------------------------------------
# Rows and their rails
# ---------------------------------------------------------------------------

nmos_end = row("nmos", NMOS_ROW)
pmos_end = row("pmos", PMOS_ROW)
core_end = max(nmos_end, pmos_end) + 0.6

# VSS: substrate taps under the NMOS row
# Each NMOS dummy's gate (SUB) is tied to a tap of its own by a short Metal1
# island that the rail runs around. On the rail, the two gates shared the
# plates' Metal5 and, in the whole IP, Ls's return, some 26,800 times their
# area against the kit's antenna limit of 20,000 with a diode.
tap_y = NMOS_Y - 1.65
rail_top = NMOS_Y - 0.21
neck_top = ISLAND_Y - 0.18
kit.within(RAIL_MA, neck_top, "rail under the dummies' taps")

left = 0.0
for x in own_taps + [None]:
    right = core_end if x is None else x - TAP_SIDE / 2 - 0.21
    kit.place(top, "ptap1", {"w": f"{right - left:.2f}u", "l": "1u"}, left, tap_y)
    if x is not None:
        kit.place(top, "ptap1", {"w": f"{TAP_SIDE:g}u", "l": f"{TAP_SIDE:g}u"},
                  x - TAP_SIDE / 2, tap_y + 1.0 - TAP_SIDE)
        kit.rect(top, "Metal1", x - 0.15, ISLAND_Y, x + 0.15, NMOS_Y - 0.18)
        left = x + TAP_SIDE / 2 + 0.21

# one implant over all taps, as the gaps between them are under pSD.b
kit.rect(top, "pSD", -0.03, tap_y - 0.03, core_end + 0.03, tap_y + 1.03)

kit.rect(top, "Metal1", 0.0, 0.0, core_end, neck_top)
edges = [0.0] + [x + side * (0.15 + 0.18) for x in own_taps for side in (-1, 1)] + [core_end]
for x1, x2 in zip(edges[::2], edges[1::2]):
    kit.rect(top, "Metal1", x1, neck_top, x2, rail_top)

# VDD: well taps over the PMOS row, in one well
well_left = ROW_X - 0.6
kit.place(top, "ntap1", {"w": f"{core_end - well_left - 0.6:.2f}u", "l": "1u"},
          well_left + 0.3, PMOS_Y + 0.65)
kit.rect(top, "Metal1", well_left, PMOS_Y + 0.21, core_end, PMOS_Y + 1.75)

# kit.LAYERS has no NWell, so the well is drawn on its number (31/0).
nwell = layout.layer(31, kit.DRAWING)
top.shapes(nwell).insert(pya.DBox(well_left - 0.3, PMOS_Y - 8.31, core_end + 0.3, PMOS_Y + 1.95))

# VSS tie to its track
via("Via1", TIE_X, 0.77)
stubs.append(("VSS", TIE_X, 0.77, "Metal2"))

# ---------------------------------------------------------------------------
# Resistors right of the core
# ---------------------------------------------------------------------------

res_x = core_end + RES_GAP
stack_x = res_x + RES_STAGGER * len(RESISTORS) + max(r[2] for r in RESISTORS if r[4] in LINES) + 2.5
line_ends = {}

for index, (name, w, l, left, right, y) in enumerate(RESISTORS):
    x = res_x + RES_STAGGER * index
    if name in SILICIDED:
        kit.place(top, "rsil", {"w": f"{w:g}u", "l": f"{l:g}u"}, x, y + w / 2, rotation=270)
        head = 0.20
    else:
        kit.place(top, "rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"}, x, y + w / 2, rotation=270)
        head = 0.28
    left_x, right_x = x - head, x + l + head
    via("Via1", left_x, y)
    stubs.append((left, left_x, y, "Metal2"))
    if right in track_y:
        via("Via1", right_x, y)
        stubs.append((right, right_x, y, "Metal2"))
    if right in LINES:
        kit.rect(top, "Metal1", right_x - 0.15, y - 0.2, stack_x, y + 0.2)
        stack(stack_x, y, "TopMetal1")
        line_ends[right] = y

# ---------------------------------------------------------------------------
# Channel: stubs and tracks
# ---------------------------------------------------------------------------

# A stub to the next track is carried past it to its metal's least area.
for net, x, y, layer in stubs:
    yt = track_y[net]
    sign = 1 if yt > y else -1
    start = y - sign * 0.145
    end = yt + sign * max(0.145, STUB_LENGTH - abs(yt - y) - 0.145)
    kit.rect(top, layer, x - STUB_W / 2, start, x + STUB_W / 2, end)
    via("Via2" if layer == "Metal2" else "Via3", x, yt)

for net, yt in track_y.items():
    xs = [x for n, x, _, _ in stubs if n == net]
    if net == "PD":
        xs.append(0.9)
    kit.rect(top, "Metal3", min(xs) - 0.2, yt - TRACK_W / 2, max(xs) + 0.2, yt + TRACK_W / 2)

# ---------------------------------------------------------------------------
# Capacitors and their lines
# ---------------------------------------------------------------------------

for caps, low in ((LOW_CAPS, True), (HIGH_CAPS, False)):
    x = 0.0
    for index, (name, side, net) in enumerate(caps):
        y = LOW_CAPS_Y - side if low else HIGH_CAPS_Y
        kit.place(top, "cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)

        # line on TopMetal1 from the resistor end into the top plate
        line_y = line_ends[net]
        turn_x = x + side / 2
        plate_y = y + side - 2.0 if low else y + 2.0
        kit.rect(top, "TopMetal1", turn_x - LINE_W / 2, line_y - LINE_W / 2, stack_x + 0.82, line_y + LINE_W / 2)
        kit.rect(top, "TopMetal1", turn_x - LINE_W / 2, min(line_y, plate_y), turn_x + LINE_W / 2, max(line_y, plate_y))
        kit.pin(top, "TopMetal1", net, turn_x - 2.0, y + side / 2 - 2.0, turn_x + 2.0, y + side / 2 + 2.0)

        # bottom plate strap across the gap to the next one
        if index + 1 < len(caps):
            shared = min(side, caps[index + 1][1])
            strap_y = LOW_CAPS_Y - shared if low else HIGH_CAPS_Y
            kit.rect(top, "Metal5", x + side + 0.3, strap_y, x + side + CAP_GAP - 0.3, strap_y + shared)
        x += side + CAP_GAP

# bottom plates to the VSS rail: lower row down, upper row by the left strap
for x in (10.0, 30.0):
    stack(x, 0.77, "Metal5")
    kit.rect(top, "Metal5", x - 0.35, LOW_CAPS_Y - 1.0, x + 0.35, 0.77)
stack(STRAP_X, 0.77, "Metal5")
kit.rect(top, "Metal5", STRAP_X - 0.35, LOW_CAPS_Y - 1.0, STRAP_X + 0.35, HIGH_CAPS_Y + 1.0)

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

kit.pin(top, "Metal1", "VSS", 3.0, 0.0, 13.0, NMOS_Y - 0.21)
kit.pin(top, "Metal1", "VDD", 3.0, PMOS_Y + 0.21, 13.0, PMOS_Y + 1.75)
kit.pin(top, "Metal3", "PD", 0.7, track_y["PD"] - TRACK_W / 2, 1.3, track_y["PD"] + TRACK_W / 2)

kit.write(layout, "lna_bias")
