# ---------------------------------------------------------------------------
# lna_cg.py   layout of the common-gate input stage
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit

# ---------------------------------------------------------------------------
# Floor plan (um)
# ---------------------------------------------------------------------------

FINGERS     = 32
PITCH       = 0.51      # source/drain strip pitch of the nmos PCell
DEVICE_W    = 16.62
FINGER_W    = 2.0
PCELL_STRIP = 0.16      # Metal1 width of the PCell's strips

RING        = 1.0
RING_LEFT   = -2.5
RING_RIGHT  = 19.12
RING_BOTTOM = -3.5
RING_TOP    = 4.0

CAP         = 45.0
CAP_GAP     = 2.0
CAP_TOP     = -6.0
CAP_LEFT    = DEVICE_W / 2 - CAP - CAP_GAP / 2
CAP_PITCH   = CAP + CAP_GAP

R1_X        = (DEVICE_W - 10.0) / 2
R1_Y        = 5.61

IN_Y        = 0.475     # centre of the source bus and the IN bar
IN_BAR      = 1.64      # TopMetal1 least width
VB1_TOP     = IN_Y - IN_BAR / 2 - 1.64
VB1_VIA_Y   = VB1_TOP - 0.42 - 0.21

# ---------------------------------------------------------------------------
# Currents (mA, see kit)
# ---------------------------------------------------------------------------

IN_MA       = kit.M1_MA                     # source bus, its stacks, IN bar
STRIP_MA    = 2 * kit.M1_MA / FINGERS       # one strip between two fingers
R1_MA       = kit.M1_MA                     # D1 plate and R1's lower vias
STACK_MA    = min(4 * kit.MA_PER_VIA, kit.MA_PER_TOPVIA1)   # 2 by 2, one TopVia1

layout, top = kit.new_layout("lna_cg")

# ---------------------------------------------------------------------------
# M1, 32 fingers of 2 um
# ---------------------------------------------------------------------------

kit.place(top, "nmos", {"w": "64u", "l": "0.13u", "ng": str(FINGERS)}, 0, 0)

# The PCell leaves the gate uncontacted, so a poly bar with one contact per
# finger joins the fingers on the side that faces the VB1 capacitors.
kit.rect(top, "GatPoly", 0.25, -0.50, DEVICE_W - 0.25, -0.18)
for j in range(FINGERS):
    x = 0.405 + PITCH * j
    kit.rect(top, "Cont", x - 0.08, -0.42, x + 0.08, -0.26)
kit.rect(top, "Metal1", 0.25, -0.47, DEVICE_W - 0.25, -0.21)

# A strip carries two fingers' current along its length to its vias, more
# than the PCell's 0.16 um holds near them. Each strip is widened from its
# via pad to where 0.16 um is enough again.
source_w = kit.width(STRIP_MA * (FINGER_W - 0.855) / FINGER_W, PCELL_STRIP)
drain_w = kit.width(STRIP_MA * 1.185 / FINGER_W, PCELL_STRIP)
source_end = kit.snap(FINGER_W * (1 - PCELL_STRIP * kit.MA_PER_UM / STRIP_MA) + 0.005)
drain_start = kit.snap(FINGER_W * PCELL_STRIP * kit.MA_PER_UM / STRIP_MA - 0.005)
if PITCH - (source_w + drain_w) / 2 < 0.22:
    raise RuntimeError(f"strips of {source_w} and {drain_w} um leave less than M1.e")
for k in range(FINGERS + 1):
    x = 0.15 + PITCH * k
    if k % 2 == 0:
        kit.rect(top, "Metal1", x - source_w / 2, 0.155, x + source_w / 2, max(source_end, 0.855))
    else:
        kit.rect(top, "Metal1", x - drain_w / 2, min(drain_start, 1.185), x + drain_w / 2, 1.885)

# Even strips are the source (IN) and odd ones the drain (D1). Each strip is
# widened under two vias to its own Metal2 bus.
for k in range(FINGERS + 1):
    x = 0.15 + PITCH * k
    via_y = (0.30, 0.71) if k % 2 == 0 else (1.33, 1.74)
    kit.rect(top, "Metal1", x - 0.105, via_y[0] - 0.145, x + 0.105, via_y[1] + 0.145)
    for y in via_y:
        kit.rect(top, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

# The drain bus carries the strips outside R1 to the D1 plate.
drain_strips = [0.15 + PITCH * k for k in range(1, FINGERS, 2)]
drain_bus_ma = STRIP_MA * max(sum(x < R1_X for x in drain_strips),
                              sum(x > R1_X + 10.0 for x in drain_strips))
drain_bus_w = kit.width(drain_bus_ma, 0.75)
kit.rect(top, "Metal2", -0.2, 0.10, DEVICE_W + 0.2, 0.85)
kit.rect(top, "Metal2", 0.1, 1.15, DEVICE_W - 0.1, 1.15 + drain_bus_w)

# ---------------------------------------------------------------------------
# IN: source bus lifted to TopMetal1
# ---------------------------------------------------------------------------

# All of M1's current leaves by IN, more than a Metal2 bus over the fingers
# can carry, so stacks along the bus take it up to a TopMetal1 bar.
source_strips = [(0.15 + PITCH * k, STRIP_MA / (2 if k in (0, FINGERS) else 1))
                 for k in range(0, FINGERS + 1, 2)]
in_xs, in_stack_ma, in_bus_ma = kit.spread(source_strips, 0.0, DEVICE_W, STACK_MA, 0.75)
kit.within(IN_MA, IN_BAR, "IN bar", kit.MA_PER_UM_TM1)
for x in in_xs:
    kit.place(top, "via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1",
                                 "vn_columns": 2, "vn_rows": 2}, x, IN_Y)
kit.rect(top, "TopMetal1", -4.5, IN_Y - IN_BAR / 2, in_xs[-1] + 0.82, IN_Y + IN_BAR / 2)

# ---------------------------------------------------------------------------
# Substrate ring
# ---------------------------------------------------------------------------

kit.substrate_ring(top, RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_TOP, RING)

# ---------------------------------------------------------------------------
# Capacitors: VB1 block under the gate, VDD pair beside it
# ---------------------------------------------------------------------------

vb1_caps = [(CAP_LEFT + CAP_PITCH * col, CAP_TOP - CAP - CAP_PITCH * row)
            for row in range(2) for col in range(2)]
vdd_caps = [(CAP_LEFT + CAP_PITCH * 2, CAP_TOP - CAP - CAP_PITCH * row)
            for row in range(2)]
for x, y in vb1_caps + vdd_caps:
    kit.place(top, "cmim", {"w": "45u", "l": "45u"}, x, y)

block_bottom = CAP_TOP - CAP - CAP_PITCH
block_right = CAP_LEFT + 3 * CAP_PITCH - CAP_GAP

# bottom plates to VSS across the gaps
for col in range(1, 3):
    x = CAP_LEFT + CAP_PITCH * col - CAP_GAP
    kit.rect(top, "Metal5", x, block_bottom, x + CAP_GAP, CAP_TOP)
kit.rect(top, "Metal5", CAP_LEFT, CAP_TOP - CAP - CAP_GAP, block_right, CAP_TOP - CAP)

# top plates: VB1 as a cross, VDD by one bar
cross_x = CAP_LEFT + CAP_PITCH - CAP_GAP / 2
cross_y = CAP_TOP - CAP - CAP_GAP / 2
kit.rect(top, "TopMetal1", cross_x - 2.5, block_bottom + 0.45, cross_x + 2.5, CAP_TOP - 0.45)
kit.rect(top, "TopMetal1", CAP_LEFT + 0.45, cross_y - 2.5, CAP_LEFT + CAP_PITCH + CAP - 0.45, cross_y + 2.5)
vdd_x = CAP_LEFT + 2 * CAP_PITCH + CAP / 2
kit.rect(top, "TopMetal1", vdd_x - 2.5, block_bottom + 0.45, vdd_x + 2.5, CAP_TOP - 0.45)

# ---------------------------------------------------------------------------
# Gate to the VB1 capacitors
# ---------------------------------------------------------------------------

# The gate goes down on Metal5 and meets TopMetal1 below the IN bar.
stack_xs = (2.5, DEVICE_W / 2, DEVICE_W - 2.5)
for x in stack_xs:
    kit.place(top, "via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                                 "vn_columns": 2, "vn_rows": 2}, x, -0.75)
    kit.rect(top, "Metal5", x - 0.35, VB1_VIA_Y - 0.31, x + 0.35, -0.75)
    kit.rect(top, "TopVia1", x - 0.21, VB1_VIA_Y - 0.21, x + 0.21, VB1_VIA_Y + 0.21)

# The gate's TopMetal1 stops a space short of the VB1 cross and reaches it
# over a TopMetal2 bridge. Joined on TopMetal1, the plates gave the gate
# 1,006 times its area with no diode until the bias line arrives on
# TopMetal2, against the kit's antenna limit of 200.
cross_top = CAP_TOP - 0.45
gate_bottom = cross_top + 1.64
kit.rect(top, "TopMetal1", stack_xs[0] - 0.82, gate_bottom, stack_xs[-1] + 0.82, VB1_TOP)
bridge = (gate_bottom + 0.95, cross_top - 0.95)
for y in bridge:
    kit.place(top, "via_stack", {"b_layer": "TopMetal1", "t_layer": "TopMetal2"}, DEVICE_W / 2, y)
kit.rect(top, "TopMetal2", DEVICE_W / 2 - 1.0, bridge[1] - 1.0, DEVICE_W / 2 + 1.0, bridge[0] + 1.0)

# ---------------------------------------------------------------------------
# Ring to the bottom plates
# ---------------------------------------------------------------------------

for x in (RING_LEFT + 1.5, RING_RIGHT - 1.5):
    kit.place(top, "via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                                 "vn_columns": 2, "vn_rows": 2}, x, RING_BOTTOM + RING / 2)
    kit.rect(top, "Metal5", x - 0.35, CAP_TOP + 0.6 - 0.1, x + 0.35, RING_BOTTOM + RING / 2)

# ---------------------------------------------------------------------------
# R1 above the drain
# ---------------------------------------------------------------------------

kit.place(top, "rppd", {"w": "10u", "l": "2.5u", "b": "0"}, R1_X, R1_Y)
r1_low = R1_Y - 0.28     # centre of its lower terminal
kit.rect(top, "Metal2", R1_X, 1.15, R1_X + 10.0, r1_low + 0.15)
for i in range(kit.enough(24, R1_MA, what="R1 lower vias")):
    x = R1_X + 0.4 + 0.41 * i
    kit.rect(top, "Via1", x - 0.095, r1_low - 0.095, x + 0.095, r1_low + 0.095)

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

kit.pin(top, "TopMetal1", "IN", -4.5, IN_Y - IN_BAR / 2, -3.5, IN_Y + IN_BAR / 2)
kit.pin(top, "Metal2", "D1", R1_X, RING_TOP + 0.2, R1_X + 10.0, RING_TOP + 0.9)
kit.pin(top, "Metal1", "LD1", R1_X + 0.02, R1_Y + 2.63, R1_X + 9.98, R1_Y + 2.93)
kit.pin(top, "Metal1", "VSS", RING_LEFT + 3.0, RING_BOTTOM, RING_RIGHT - 3.0, RING_BOTTOM + RING)
kit.pin(top, "TopMetal1", "VB1", stack_xs[0] - 0.82, gate_bottom, stack_xs[-1] + 0.82, RING_BOTTOM)
kit.pin(top, "TopMetal1", "VDD", vdd_x - 2.5, cross_y - 2.5, vdd_x + 2.5, cross_y + 2.5)

print(f"IN: {len(in_xs)} stacks of {in_stack_ma:.2f} mA at most, source bus {in_bus_ma:.2f} mA; "
      f"drain bus {drain_bus_w} um for {drain_bus_ma:.2f} mA; strips {source_w} and {drain_w} um")
kit.write(layout, "lna_cg")
