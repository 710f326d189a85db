# ---------------------------------------------------------------------------
# lna_cascode.py   layout of the cascode second stage
# ---------------------------------------------------------------------------

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit

# ---------------------------------------------------------------------------
# Floor plan (um)
# ---------------------------------------------------------------------------

FINGERS     = 44
PITCH       = 0.51      # source/drain strip pitch of the nmos PCell
DEVICE_W    = 0.30 + PITCH * FINGERS

# Outer strips, V for VSS (M2 source) and O for OUT (M3 drain). An S3 strip
# lies between every two of them, so each gate is an M2 or an M3 finger by
# the outer strip beside it: 20 M2 and 24 M3 fingers of 2 um.
OUTER       = "VOVOVOVOVOOVOOVOVOVOVOV"

RING        = 1.0
RING_LEFT   = -3.2
RING_RIGHT  = DEVICE_W + 3.2
RING_BOTTOM = -2.2
RING_TOP    = 5.3

STACK_LEFT  = -0.9
STACK_RIGHT = DEVICE_W + 0.9
G2_Y        = -0.46
G3_Y        = 2.46
OUT_Y       = 3.30

BIG         = 30.0
BIG_GAP     = 2.0
BIG_BOTTOM  = -33.4
LEFT_X      = -7.0 - BIG
RIGHT_X     = DEVICE_W + 4.76

CC          = 26.0
CC_X        = DEVICE_W / 2 - CC / 2
CC_TOP      = -7.4

RB_X        = -2.0      # XRB turned on its side, G2 end to the right
RB_Y        = -5.4

R2_X        = DEVICE_W / 2 - 5.0
R2_Y        = 6.3

CT          = 3.0       # height of the D3 landing over CT_Y
CT_X        = R2_X + 12.0
CT_Y        = 6.6

VSS_TOP     = -1.01     # VSS bus top, clear of the G2 stacks

# ---------------------------------------------------------------------------
# Currents (mA, see kit)
# ---------------------------------------------------------------------------

# The V strips feed M2's sources, the O strips take M3's drains. S3 passes
# current from M3 to M2 finger by finger, and only the surplus of the two
# strips between O pairs runs along its bus.
STAGE_MA    = kit.CASCODE_MA                # R2, its vias, LD2 pin
VSS_MA      = kit.CASCODE_MA                # VSS bus, corner stacks, plate bars
V_STRIP_MA  = 2 * kit.CASCODE_MA / 20       # V stub, two M2 fingers
O_STRIP_MA  = 2 * kit.CASCODE_MA / 24       # O stub, two M3 fingers
S3_MA       = 9 * (kit.CASCODE_MA / 20 - kit.CASCODE_MA / 24)    # S3 bus, nine strips fed

layout, top = kit.new_layout("lna_cascode")


def strip_x(k):
    return 0.15 + PITCH * k


def gate_x(j):
    return 0.405 + PITCH * j


def stack(x, y, bottom, top_layer, columns=2, rows=2):
    kit.place(top, "via_stack", {"b_layer": bottom, "t_layer": top_layer,
                                 "vn_columns": columns, "vn_rows": rows}, x, y)


def via1(x, y):
    kit.rect(top, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ---------------------------------------------------------------------------
# M2 and M3 in one diffusion, 44 fingers of 2 um
# ---------------------------------------------------------------------------

kit.place(top, "nmos", {"w": f"{2 * FINGERS}u", "l": "0.13u", "ng": str(FINGERS)}, 0, 0)

# gate straps: G2 below the diffusion, G3 above
for index, kind in enumerate(OUTER):
    k = 2 * index
    if kind == "V":
        poly_y, contact_y = (-0.50, -0.18), -0.34
    else:
        poly_y, contact_y = (2.18, 2.50), 2.34
    if k in (0, FINGERS):
        # Outer VSS strips have one gate beside them, which gets a pad
        # wide enough to hold a contact.
        x = gate_x(0) if k == 0 else gate_x(FINGERS - 1)
        kit.rect(top, "GatPoly", x - 0.15, poly_y[0], x + 0.15, poly_y[1])
        contacts = (x,)
    else:
        kit.rect(top, "GatPoly", gate_x(k - 1) - 0.065, poly_y[0], gate_x(k) + 0.065, poly_y[1])
        contacts = (strip_x(k) - 0.17, strip_x(k) + 0.17)
    for x in contacts:
        kit.rect(top, "Cont", x - 0.08, contact_y - 0.08, x + 0.08, contact_y + 0.08)

kit.rect(top, "Metal1", STACK_LEFT - 0.35, G2_Y - 0.25, STACK_RIGHT + 0.35, G2_Y + 0.25)
kit.rect(top, "Metal1", 0.2, G3_Y - 0.25, STACK_RIGHT + 0.35, G3_Y + 0.25)

# strips: VSS down to the ring, OUT up to its bus, S3 to a short Metal3 bus
for k in range(FINGERS + 1):
    x = strip_x(k)
    if k % 2:
        vias = (1.00,)
    elif OUTER[k // 2] == "V":
        vias = (0.25, 0.66)
    else:
        vias = (1.34, 1.75)
    kit.rect(top, "Metal1", x - 0.105, vias[0] - 0.145, x + 0.105, vias[-1] + 0.145)
    for y in vias:
        via1(x, y)

    if k % 2:
        kit.rect(top, "Metal2", x - 0.13, 0.70, x + 0.13, 1.30)
        kit.rect(top, "Via2", x - 0.095, 0.905, x + 0.095, 1.095)
    elif OUTER[k // 2] == "V":
        kit.rect(top, "Metal2", x - 0.13, RING_BOTTOM + 0.15, x + 0.13, 0.81)
        for y in (RING_BOTTOM + 0.30, RING_BOTTOM + 0.75):
            via1(x, y)
    else:
        kit.rect(top, "Metal2", x - 0.13, 1.19, x + 0.13, OUT_Y + 0.35)

kit.within(V_STRIP_MA * (2.0 - 0.805) / 2.0, 0.16, "V strip past its vias")
kit.within(O_STRIP_MA * 1.195 / 2.0, 0.16, "O strip past its vias")
kit.within(V_STRIP_MA, 0.26, "V stub")
kit.within(O_STRIP_MA, 0.26, "O stub")
s3_w = kit.width(S3_MA, 0.3)
kit.rect(top, "Metal3", strip_x(1) - 0.2, 1.0 - s3_w / 2, strip_x(FINGERS - 1) + 0.2, 1.0 + s3_w / 2)

# The OUT bus carries the O strips beyond R2 to its plate.
o_xs = [strip_x(2 * i) for i, kind in enumerate(OUTER) if kind == "O"]
out_bus_ma = O_STRIP_MA * max(sum(x < R2_X for x in o_xs), sum(x > R2_X + 10.0 for x in o_xs))
out_bus_w = kit.width(out_bus_ma, 0.7)
kit.rect(top, "Metal2", strip_x(2) - 0.13, OUT_Y - out_bus_w / 2, strip_x(FINGERS - 2) + 0.13, OUT_Y + out_bus_w / 2)

# VSS bus over the ring's lower side, which all V stubs reach. It carries
# the whole stage current to either corner, so either side can take it
# alone.
vss_w = kit.width(VSS_MA)
kit.rect(top, "Metal2", RING_LEFT, VSS_TOP - vss_w, RING_RIGHT, VSS_TOP)

# ---------------------------------------------------------------------------
# Substrate ring
# ---------------------------------------------------------------------------

# ptap1 centres its contacts, so the side length sets their clearance to
# the corner rows: 5.5 um keeps Cnt.b, 5.4 um broke it.
kit.substrate_ring(top, RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_TOP, RING)

# ---------------------------------------------------------------------------
# G2: XCC under the device, XRB beside it
# ---------------------------------------------------------------------------

kit.place(top, "cmim", {"w": f"{CC:g}u", "l": f"{CC:g}u"}, CC_X, CC_TOP - CC)
for x in (STACK_LEFT, STACK_RIGHT):
    stack(x, G2_Y, "Metal1", "Metal5")
    kit.rect(top, "Metal5", x - 0.35, CC_TOP + 0.6, x + 0.35, G2_Y)

kit.place(top, "rppd", {"w": "1u", "l": "2.4u", "b": "0"}, RB_X, RB_Y, rotation=90)
stack(STACK_LEFT, RB_Y + 0.5, "Metal1", "Metal5")
kit.rect(top, "Metal1", RB_X + 0.13, RB_Y + 0.25, STACK_LEFT, RB_Y + 0.75)

vb2_x = RB_X - 3.6
stack(vb2_x, RB_Y + 0.5, "Metal1", "TopMetal1")
kit.rect(top, "Metal1", vb2_x - 0.35, RB_Y + 0.25, RB_X - 2.53, RB_Y + 0.75)
kit.rect(top, "TopMetal1", LEFT_X + BIG - 0.8, RB_Y - 0.32, vb2_x + 0.82, RB_Y + 1.32)

# ---------------------------------------------------------------------------
# Decoupling columns: VB2 on the left, VB3 on the right
# ---------------------------------------------------------------------------

for column_x in (LEFT_X, RIGHT_X):
    for row in range(2):
        kit.place(top, "cmim", {"w": "30u", "l": "30u"},
                  column_x, BIG_BOTTOM + (BIG + BIG_GAP) * row)
    gap_y = BIG_BOTTOM + BIG
    kit.rect(top, "Metal5", column_x - 0.6, gap_y, column_x + BIG + 0.6, gap_y + BIG_GAP)
    kit.rect(top, "TopMetal1", column_x + BIG / 2 - 2.5, gap_y - 0.6,
             column_x + BIG / 2 + 2.5, gap_y + BIG_GAP + 0.6)

# VSS bus to the plates, from a stack at each lower corner of the ring
corner_rows = 3
corner_columns = math.ceil(kit.cuts(VSS_MA) / corner_rows)
kit.enough(corner_columns * corner_rows, VSS_MA, what="VSS corner stack")
corner_y = VSS_TOP - vss_w / 2
for x, plate_x in ((RING_LEFT + 0.5, LEFT_X + BIG), (RING_RIGHT - 0.5, RIGHT_X)):
    stack(x, corner_y, "Metal1", "Metal5", corner_columns, corner_rows)
    kit.rect(top, "Metal5", min(x, plate_x) - 0.35, corner_y - vss_w / 2,
             max(x, plate_x) + 0.35, corner_y + vss_w / 2)

# G3 feed
# It stops a TopMetal1 space short of the VB3 plate and reaches it over a
# TopMetal2 bridge. Joined on TopMetal1, the plates gave the M3 gates 275
# times their area with no diode until the bias line arrives on TopMetal2,
# against the kit's antenna limit of 200.
plate_left = RIGHT_X + 0.51
bridge = (plate_left - 1.64 - 0.95, plate_left + 0.95)
stack(STACK_RIGHT, G3_Y, "Metal1", "TopMetal1")
kit.rect(top, "TopMetal1", STACK_RIGHT - 0.82, G3_Y - 0.82, bridge[0] + 0.95, G3_Y + 0.82)
for x in bridge:
    kit.place(top, "via_stack", {"b_layer": "TopMetal1", "t_layer": "TopMetal2"}, x, G3_Y)
kit.rect(top, "TopMetal2", bridge[0] - 1.0, G3_Y - 1.0, bridge[1] + 1.0, G3_Y + 1.0)

# ---------------------------------------------------------------------------
# Drain: R2 above the ring, the D3 landing beside it
# ---------------------------------------------------------------------------

kit.place(top, "rppd", {"w": "10u", "l": "2.8u", "b": "0"}, R2_X, R2_Y)
r2_low = R2_Y - 0.28     # centre of its lower terminal
kit.rect(top, "Metal2", R2_X, OUT_Y - 0.35, R2_X + 10.0, r2_low + 0.15)
for i in range(kit.enough(24, STAGE_MA, what="R2 lower vias")):
    via1(R2_X + 0.4 + 0.41 * i, r2_low)

# The level above lands D3 on this strip, where XCT stood before M4 grew.
out_x = CT_X + 1.17
stack(out_x, OUT_Y, "Metal2", "TopMetal1")
kit.rect(top, "TopMetal1", out_x - 0.82, OUT_Y - 0.82, out_x + 0.82, CT_Y + CT)

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

kit.pin(top, "TopMetal1", "IN", CC_X + 8.0, CC_TOP - CC + 2.0, CC_X + CC - 8.0, CC_TOP - CC + 6.0)
kit.pin(top, "Metal2", "OUT", R2_X, RING_TOP - 0.8, R2_X + 10.0, RING_TOP - 0.2)
kit.pin(top, "Metal1", "LD2", R2_X + 0.02, R2_Y + 2.93, R2_X + 9.98, R2_Y + 3.23)
kit.pin(top, "Metal1", "VSS", RING_LEFT + 3.0, RING_BOTTOM, RING_RIGHT - 3.0, RING_BOTTOM + RING)
kit.pin(top, "TopMetal1", "VB2", LEFT_X + 5.0, BIG_BOTTOM + 5.0, LEFT_X + BIG - 5.0, BIG_BOTTOM + 10.0)
kit.pin(top, "TopMetal1", "VB3", RIGHT_X + 5.0, BIG_BOTTOM + 5.0, RIGHT_X + BIG - 5.0, BIG_BOTTOM + 10.0)

# VDD has no device in this stage. Its pin is a lone pad, so the port
# exists for the level above.
kit.rect(top, "Metal2", 1.0, R2_Y, 3.0, R2_Y + 1.0)
kit.pin(top, "Metal2", "VDD", 1.0, R2_Y, 3.0, R2_Y + 1.0)

print(f"VSS bus {vss_w} um and {corner_columns}x{corner_rows} corner stacks for {VSS_MA:.2f} mA; "
      f"OUT bus {out_bus_w} um for {out_bus_ma:.2f} mA; S3 bus {s3_w} um for {S3_MA:.2f} mA")
kit.write(layout, "lna_cascode")
