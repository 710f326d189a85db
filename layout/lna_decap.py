# ---------------------------------------------------------------------------
# lna_decap.py   layout of the damped die decoupling
# ---------------------------------------------------------------------------

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit

# ---------------------------------------------------------------------------
# Floor plan (um)
# ---------------------------------------------------------------------------

# Two rows of five units, the lower row on the bottom rails and the upper
# row, mirrored, on the top rails. Each unit's loop runs from the VDD rail
# up TopMetal1 to the top plate and back down its own Metal5 plate and rsil
# under the same path, so the loop encloses little more than the oxide.
WIDTH       = 212.0
COLUMNS     = 5
RAIL        = 10.0      # VDD on TopMetal2 over VSS on Metal5, each edge
END_STRAP   = 3.0       # VSS on Metal5 down each side, joins the rails

CAP_W       = 38.4
CAP_L       = 69.4
CAP_GAP     = 2.6
CAP_Y       = RAIL + 3.5        # bottom of the lower row's MIM
ROW_GAP     = 3.2
HEIGHT      = 2 * (CAP_Y + CAP_L) + ROW_GAP

RES_W       = 5.2
RES_L       = 9.88
PLATE_Y     = RAIL + 1.0        # plate's own Metal5, clear of the rail
UPPER_VIA_Y = PLATE_Y + 0.9     # rsil to the plate
RES_TOP     = UPPER_VIA_Y - 0.6
RES_BOTTOM  = RES_TOP - RES_L
LOWER_VIA_Y = RES_BOTTOM - 0.6  # rsil to the VSS rail

TAP_W       = 8.0
TAP_OFFSET  = 6.0       # from the unit's centre to the tap's left end
TAP_Y       = 3.0

STRAP_W     = 10.0      # VDD on TopMetal2 over each column
STACK_CUTS  = 8         # columns of each rsil stack, in two rows

PITCH       = CAP_W + CAP_GAP
CAP_X0      = (WIDTH - COLUMNS * CAP_W - (COLUMNS - 1) * CAP_GAP) / 2
CENTRES     = [kit.snap(CAP_X0 + CAP_W / 2 + PITCH * i) for i in range(COLUMNS)]

if CAP_X0 - 0.6 - END_STRAP < 0.6:
    raise RuntimeError("plates too close to the side straps")

# ---------------------------------------------------------------------------
# Currents (mA, see kit)
# ---------------------------------------------------------------------------

# The decap carries only RF current. The stages' whole bias is taken as its
# bound and shared by the ten units. The process specification (section
# 2.7) limits rsil by its contacts, which the kit's rsil PCell rates at
# 0.11 mA each.
RF_MA       = kit.M1_MA + kit.CASCODE_MA + kit.M4_MA + kit.BIAS_MA
UNIT_MA     = RF_MA / (2 * COLUMNS)
MA_PER_RSIL_CONTACT = 0.11

# contacts across a head, counted as the PCell counts them
head_contacts = math.floor((RES_W - 2 * 0.07 + 0.18 + 1e-6) / 0.34)
kit.enough(head_contacts, UNIT_MA, rating=MA_PER_RSIL_CONTACT, what="rsil head")
kit.enough(2 * STACK_CUTS, UNIT_MA, what="rsil via stacks")
kit.within(UNIT_MA, RES_W - 0.04, "rsil head Metal1")

layout, top = kit.new_layout("lna_decap")


def box(name, x1, y1, x2, y2, upper):
    """A shape of the lower row, or its mirror in the upper row."""
    if upper:
        y1, y2 = HEIGHT - y2, HEIGHT - y1
    kit.rect(top, name, x1, y1, x2, y2)


def via_box(name, x1, y1, x2, y2, upper):
    if upper:
        y1, y2 = HEIGHT - y2, HEIGHT - y1
    return kit.via_array(top, name, x1, y1, x2, y2)


def at(y, height, upper):
    """Lower edge of a cell of this height placed at y, or at its mirror in the upper row."""
    return HEIGHT - y - height if upper else y


def stack(x, y, upper, columns=STACK_CUTS):
    kit.place(top, "via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                                 "vn_columns": columns, "vn_rows": 2},
              x, HEIGHT - y if upper else y)


# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

for upper in (False, True):
    for x in CENTRES:
        left = x - CAP_W / 2
        kit.place(top, "cmim", {"w": f"{CAP_W:g}u", "l": f"{CAP_L:g}u"}, left, at(CAP_Y, CAP_L, upper))

        # bottom plate down to the rsil
        box("Metal5", left - 0.6, PLATE_Y, left + CAP_W + 0.6, CAP_Y, upper)

        # rsil from the plate to the VSS rail
        res_left = x - RES_W / 2
        kit.place(top, "rsil", {"w": f"{RES_W:g}u", "l": f"{RES_L:g}u"}, res_left, at(RES_BOTTOM, RES_L, upper))
        box("Metal1", res_left + 0.02, RES_TOP + 0.07, res_left + RES_W - 0.02, UPPER_VIA_Y + 0.31, upper)
        box("Metal1", res_left + 0.02, LOWER_VIA_Y - 0.31, res_left + RES_W - 0.02, RES_BOTTOM - 0.07, upper)
        stack(x, UPPER_VIA_Y, upper)
        stack(x, LOWER_VIA_Y, upper)

        # top plate down to the VDD rail
        box("TopMetal1", left + 0.43, 0.5, left + CAP_W - 0.43, CAP_Y + 1.0, upper)
        via_box("TopVia2", left + 1.0, 1.0, left + CAP_W - 1.0, RAIL - 1.0, upper)

        # VDD strap over the plate
        via_box("TopVia2", x - STRAP_W / 2 + 0.5, CAP_Y + 1.0, x + STRAP_W / 2 - 0.5, CAP_Y + CAP_L - 1.0, upper)

        # substrate tie beside the rsil, for its body terminal
        tap_left = x + TAP_OFFSET
        kit.place(top, "ptap1", {"w": f"{TAP_W:g}u", "l": "1u"}, tap_left, at(TAP_Y, 1.0, upper))
        stack(tap_left + TAP_W / 2, TAP_Y + 0.5, upper, columns=2)

# ---------------------------------------------------------------------------
# Rails and straps
# ---------------------------------------------------------------------------

for upper in (False, True):
    box("Metal5", 0.0, 0.0, WIDTH, RAIL, upper)
    box("TopMetal2", 0.0, 0.0, WIDTH, RAIL, upper)

for x in (0.0, WIDTH - END_STRAP):
    kit.rect(top, "Metal5", x, 0.0, x + END_STRAP, HEIGHT)
for x in CENTRES:
    kit.rect(top, "TopMetal2", x - STRAP_W / 2, 0.0, x + STRAP_W / 2, HEIGHT)

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

for upper in (False, True):
    y1, y2 = (HEIGHT - RAIL, HEIGHT) if upper else (0.0, RAIL)
    kit.pin(top, "TopMetal2", "VDD", 0.0, y1, WIDTH, y2)
    kit.pin(top, "Metal5", "VSS", 0.0, y1, WIDTH, y2)

print(f"lna_decap: {WIDTH:g} by {HEIGHT:g} um, {2 * COLUMNS} units of {CAP_W:g} by {CAP_L:g} um, "
      f"{UNIT_MA:.2f} mA a unit on {head_contacts} rsil head contacts")
kit.write(layout, "lna_decap")
