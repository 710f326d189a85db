# ---------------------------------------------------------------------------
# lna_follower.py   layout of the source follower and its sink
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit

# ---------------------------------------------------------------------------
# Floor plan (um)
# ---------------------------------------------------------------------------

FINGERS     = 48
M4_PITCH    = 0.51      # strip pitch of the nmos PCell at l = 0.13 um
M5_PITCH    = 0.68      # and at l = 0.3 um
M4_W        = 24.78
M5_W        = 32.94
M4_X        = (M5_W - M4_W) / 2
M4_Y        = 2.60
M4_F        = 4.0       # finger width of M4; M5 has 2 um fingers
RISE        = M4_F - 2.0
CENTRE      = M5_W / 2

RING        = 1.0
RING_LEFT   = -2.5
RING_RIGHT  = M5_W + 2.5
RING_BOTTOM = -3.5
RING_TOP    = 8.6 + RISE

XRS_W       = 2.5
XRS_Y       = 6.0 + RISE
XCC_SIZE    = 20.0      # across, as before M4 grew
XCC_LENGTH  = 34.0      # along the column, for 1.0 pF
XCC_Y       = 10.5 + RISE
XRB_X       = 3.5
XRB_Y       = 10.5 + RISE
XRB_L       = 19.0
XCB_SIZE    = 30.0
XCB_TOP     = -6.0

PIN_LEFT    = RING_LEFT - 2.0
PIN_RIGHT   = RING_RIGHT + 2.0

BAR         = 1.64      # TopMetal1 least width
VSS_Y       = 0.475     # centres of the VSS and VDD bands and their bars
VDD_Y       = M4_Y + RISE + 1.525
VB4_TOP     = VSS_Y - BAR / 2 - 1.64
VB4_VIA_Y   = VB4_TOP - 0.42 - 0.21
LANDING     = -0.62     # right end of the VSS bar's TopVia1 row

# ---------------------------------------------------------------------------
# Currents (mA, see kit)
# ---------------------------------------------------------------------------

VDD_MA      = kit.M4_MA                     # VDD band, its stacks and bar
VSS_MA      = kit.M5_MA                     # VSS band, its stacks, bar, landing
OUT_MA      = kit.LOAD_MA                   # OUT pin
M4_STRIP_MA = 2 * kit.M4_MA / FINGERS       # one strip between two fingers
M5_STRIP_MA = 2 * kit.M5_MA / FINGERS
STACK_MA    = min(4 * kit.MA_PER_VIA, kit.MA_PER_TOPVIA1)   # 2 by 2, one TopVia1

layout, top = kit.new_layout("lna_follower")


def strips(x0, y0, pitch, low_parity, finger=2.0):
    """Tie every source/drain strip to the low or the high Metal2 band."""
    for k in range(FINGERS + 1):
        x = x0 + 0.15 + pitch * k
        via_y = (0.30, 0.71) if k % 2 == low_parity else (finger - 0.67, finger - 0.26)
        kit.rect(top, "Metal1", x - 0.105, y0 + via_y[0] - 0.145, x + 0.105, y0 + via_y[1] + 0.145)
        for y in via_y:
            kit.rect(top, "Via1", x - 0.095, y0 + y - 0.095, x + 0.095, y0 + y + 0.095)


def gate_bar(x0, y0, width, pitch, length, bar_y):
    """Poly bar across the fingers at bar_y, with one contact a finger."""
    kit.rect(top, "GatPoly", x0 + 0.25, y0 + bar_y, x0 + width - 0.25, y0 + bar_y + 0.32)
    for j in range(FINGERS):
        x = x0 + 0.34 + length / 2 + pitch * j
        kit.rect(top, "Cont", x - 0.08, y0 + bar_y + 0.08, x + 0.08, y0 + bar_y + 0.24)


# ---------------------------------------------------------------------------
# M5 sink below, M4 follower above, 48 fingers each
# ---------------------------------------------------------------------------

kit.place(top, "nmos", {"w": "96u", "l": "0.3u", "ng": str(FINGERS)}, 0, 0)
kit.place(top, "nmos", {"w": f"{FINGERS * M4_F:g}u", "l": "0.13u", "ng": str(FINGERS)}, M4_X, M4_Y)

# M5: even strips VSS (low band), odd strips OUT (high band)
# M4: odd strips OUT (low band), even strips VDD (high band)
strips(0, 0, M5_PITCH, 0)
strips(M4_X, M4_Y, M4_PITCH, 1, M4_F)

# VB4 bar under M5, G4 bar over M4, both joined on Metal1
gate_bar(0, 0, M5_W, M5_PITCH, 0.30, -0.50)
kit.rect(top, "Metal1", 0.25, -0.47, M5_W - 0.25, -0.21)
gate_bar(M4_X, M4_Y, M4_W, M4_PITCH, 0.13, M4_F + 0.18)
kit.rect(top, "Metal1", M4_X + 0.25, M4_Y + M4_F + 0.21, M4_X + M4_W - 0.25, M4_Y + M4_F + 0.70)

# Metal2 buses: VSS low on M5, OUT shared between the two, VDD high on M4
kit.rect(top, "Metal2", RING_LEFT, 0.10, RING_RIGHT, 0.85)
kit.rect(top, "Metal2", 0.10, 1.15, PIN_RIGHT, 1.90)
kit.rect(top, "Metal2", M4_X + 0.10, 1.15, M4_X + M4_W - 0.10, M4_Y + 0.85)
kit.rect(top, "Metal2", M4_X - 0.10, M4_Y + RISE + 1.15, M4_X + M4_W + 0.20, M4_Y + RISE + 1.90)

# The M5 drains beyond M4 reach it along the OUT band alone.
m5_drains = [0.15 + M5_PITCH * k for k in range(1, FINGERS, 2)]
out_band_ma = M5_STRIP_MA * max(sum(x < M4_X + 0.10 for x in m5_drains),
                                sum(x > M4_X + M4_W - 0.10 for x in m5_drains))
kit.within(M4_STRIP_MA * 1.185 / 2.0, 0.16, "M4 strip past its vias")
kit.within(M5_STRIP_MA * 1.185 / 2.0, 0.16, "M5 strip past its vias")
kit.within(out_band_ma, 0.75, "OUT band beyond M4")
kit.within(OUT_MA, 0.75, "OUT pin")

# VSS bus down to the ring on both sides
for x in (RING_LEFT + 0.5, RING_RIGHT - 0.5):
    for y in (0.25, 0.70):
        kit.rect(top, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

# ---------------------------------------------------------------------------
# Supply bars: both bands lifted to TopMetal1
# ---------------------------------------------------------------------------

# Each band carries its device's whole current, more than 0.75 um of Metal2
# holds, so stacks along it take the strips nearest to them up to a bar.
# The VSS bar ends in a row of TopVia1 on Metal5 left of the ring, where
# the level above picks it up.
vdd_strips = [(M4_X + 0.15 + M4_PITCH * k, M4_STRIP_MA / (2 if k in (0, FINGERS) else 1))
              for k in range(0, FINGERS + 1, 2)]
vss_strips = [(0.15 + M5_PITCH * k, M5_STRIP_MA / (2 if k in (0, FINGERS) else 1))
              for k in range(0, FINGERS + 1, 2)]
vdd_xs, vdd_stack_ma, vdd_band_ma = kit.spread(vdd_strips, M4_X, M4_X + M4_W, STACK_MA, 0.75)
vss_xs, vss_stack_ma, vss_band_ma = kit.spread(vss_strips, 0.0, M5_W, STACK_MA, 0.75)
for xs, y in ((vdd_xs, VDD_Y), (vss_xs, VSS_Y)):
    for x in xs:
        kit.place(top, "via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1",
                                     "vn_columns": 2, "vn_rows": 2}, x, y)
kit.within(VDD_MA, BAR, "VDD bar", kit.MA_PER_UM_TM1)
kit.within(VSS_MA, BAR, "VSS bar", kit.MA_PER_UM_TM1)
kit.rect(top, "TopMetal1", PIN_LEFT, VDD_Y - BAR / 2, vdd_xs[-1] + 0.82, VDD_Y + BAR / 2)

landing_cuts = kit.cuts(VSS_MA, kit.MA_PER_TOPVIA1)
landing_left = LANDING - 0.42 - 0.84 * (landing_cuts - 1)
kit.enough(kit.via_array(top, "TopVia1", landing_left, VSS_Y - 0.21, LANDING, VSS_Y + 0.21),
           VSS_MA, kit.MA_PER_TOPVIA1, "VSS landing")
kit.rect(top, "Metal5", landing_left - 0.1, VSS_Y - 0.31, LANDING + 0.1, VSS_Y + 0.31)
kit.rect(top, "TopMetal1", landing_left - 0.42, VSS_Y - BAR / 2, vss_xs[-1] + 0.82, VSS_Y + BAR / 2)

# ---------------------------------------------------------------------------
# Gate stopper XRS on top of the G4 bar
# ---------------------------------------------------------------------------

# XRS is drawn 2.5 by 0.5 um, which gives the same 80 ohm as the schematic's
# 2 by 0.35 um. Rppd.a and Rppd.e refuse a body shorter than 0.5 um, and the
# PCell silently raises l to 0.5 um, which would give 100 ohm.
xrs_x = CENTRE - XRS_W / 2
kit.place(top, "rppd", {"w": "2.5u", "l": "0.5u", "b": "0"}, xrs_x, XRS_Y)
kit.rect(top, "Metal1", xrs_x + 0.02, M4_Y + M4_F + 0.50, xrs_x + XRS_W - 0.02, XRS_Y - 0.13)
xrs_head = XRS_Y + 0.5 + 0.28
kit.place(top, "via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                             "vn_columns": 4, "vn_rows": 1}, CENTRE, xrs_head)

# ---------------------------------------------------------------------------
# Substrate ring
# ---------------------------------------------------------------------------

kit.substrate_ring(top, RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_TOP, RING)

# ---------------------------------------------------------------------------
# Coupling capacitor XCC and gate feed XRB above the ring
# ---------------------------------------------------------------------------

xcc_x = CENTRE - XCC_SIZE / 2
kit.place(top, "cmim", {"w": f"{XCC_SIZE:g}u", "l": f"{XCC_LENGTH:g}u"}, xcc_x, XCC_Y)

# G4B: XRS head up to the bottom plate on Metal5
kit.rect(top, "Metal5", CENTRE - 0.76, xrs_head - 0.10, CENTRE + 0.76, XCC_Y)

kit.place(top, "rppd", {"w": "0.5u", "l": "19u", "b": "0"}, XRB_X, XRB_Y)
xrb_foot = XRB_Y - 0.28
kit.place(top, "via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                             "vn_columns": 2, "vn_rows": 2}, XRB_X + 0.25, xrb_foot)
kit.rect(top, "Metal5", XRB_X - 0.10, xrb_foot - 0.305, xcc_x + 1.0, xrb_foot + 0.305)

# IN tab off the top plate
kit.rect(top, "TopMetal1", CENTRE - 2.5, XCC_Y + XCC_LENGTH - 0.55, CENTRE + 2.5, XCC_Y + XCC_LENGTH + 3.0)

# ---------------------------------------------------------------------------
# VB4 decoupling XCB under M5's gate
# ---------------------------------------------------------------------------

xcb_x = CENTRE - XCB_SIZE / 2
kit.place(top, "cmim", {"w": "30u", "l": "30u"}, xcb_x, XCB_TOP - XCB_SIZE)

# The gate goes down on Metal5 and meets TopMetal1 below the VSS bar.
stack_xs = (2.5, CENTRE, M5_W - 2.5)
for x in stack_xs:
    kit.place(top, "via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                                 "vn_columns": 2, "vn_rows": 2}, x, -0.75)
    kit.rect(top, "Metal5", x - 0.35, VB4_VIA_Y - 0.31, x + 0.35, -0.75)
    kit.rect(top, "TopVia1", x - 0.21, VB4_VIA_Y - 0.21, x + 0.21, VB4_VIA_Y + 0.21)
kit.rect(top, "TopMetal1", stack_xs[0] - 0.82, VB4_TOP - BAR, stack_xs[-1] + 0.82, VB4_TOP)
kit.rect(top, "TopMetal1", CENTRE - 2.5, XCB_TOP - 3.0, CENTRE + 2.5, VB4_TOP)

# bottom plate to the ring
for x in (xcb_x + 2.0, xcb_x + XCB_SIZE - 2.0):
    kit.place(top, "via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                                 "vn_columns": 2, "vn_rows": 2}, x, RING_BOTTOM + RING / 2)
    kit.rect(top, "Metal5", x - 0.35, XCB_TOP + 0.5, x + 0.35, RING_BOTTOM + RING / 2)

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

kit.pin(top, "TopMetal1", "VDD", PIN_LEFT, VDD_Y - BAR / 2, PIN_LEFT + 1.0, VDD_Y + BAR / 2)
kit.pin(top, "Metal1", "VSS", RING_LEFT + 3.0, RING_BOTTOM, RING_RIGHT - 3.0, RING_BOTTOM + RING)
kit.pin(top, "TopMetal1", "IN", CENTRE - 2.5, XCC_Y + XCC_LENGTH + 2.0, CENTRE + 2.5, XCC_Y + XCC_LENGTH + 3.0)
kit.pin(top, "Metal2", "OUT", PIN_RIGHT - 1.0, 1.15, PIN_RIGHT, 1.90)
kit.pin(top, "TopMetal1", "VB4", CENTRE - 2.5, XCB_TOP + 0.5, CENTRE + 2.5, RING_BOTTOM - 0.5)
kit.pin(top, "Metal1", "VG4", XRB_X + 0.02, XRB_Y + XRB_L + 0.13, XRB_X + 0.48, XRB_Y + XRB_L + 0.43)

print(f"VDD: {len(vdd_xs)} stacks of {vdd_stack_ma:.2f} mA at most, band {vdd_band_ma:.2f} mA; "
      f"VSS: {len(vss_xs)} stacks of {vss_stack_ma:.2f} mA at most, band {vss_band_ma:.2f} mA, "
      f"{landing_cuts} TopVia1 to Metal5; OUT band beyond M4 {out_band_ma:.2f} mA")
kit.write(layout, "lna_follower")
