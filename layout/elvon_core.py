# ---------------------------------------------------------------------------
# elvon_core.py   assembled core of the drawn blocks
# ---------------------------------------------------------------------------

import json
import math
import pathlib
import sys

import pya

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit

# ---------------------------------------------------------------------------
# Floor plan (um)
# ---------------------------------------------------------------------------

# The signal chain is stacked in one column, with lna_cascode over the drain
# of lna_cg. lna_follower is turned by 180 degrees, so its coupling
# capacitor sits between the cascode's two decoupling columns, next to XCT.
CAS_X       = -3.06     # XCC centred over R1
CAS_Y       = 44.5
FOL_X       = 26.0
FOL_Y       = 106.9    # the follower's IN tab stays over the D3 landing
BIAS_X      = 61.0
BIAS_Y      = 39.4

# The decap sits on the follower and the bias block, flush with the core's
# right edge, so its VDD rails meet L1's and L2's cold ends, the IP's VDD
# pin and the VDD trunk within a few um. Its VSS rail lands on the
# follower's VB4 plate and the bias block's filter plates, both VSS.
DECAP_W     = 212.0
DECAP_RAIL  = 10.0
DECAP_GAP   = 3.0       # over the follower's top edge

LINE_W      = 2.0       # bias lines on TopMetal2
SUPPLY_W    = 3.0
TRUNK_X     = 56.76     # VDD trunk, flush with the cg's VDD plates
TRUNK_TOP   = 127.0     # under the RFOUT wire's gap, see the decap's tie
PIN         = 2.0       # depth of an edge pin
BAR         = 1.64      # TopMetal1 least width and space

# ---------------------------------------------------------------------------
# Currents (mA, see kit)
# ---------------------------------------------------------------------------

# L1 and L2 feed stages 1 and 2 from outside, and M1 returns through Ls, so
# only the follower and the bias draw on the VDD pin. Every stage but the
# first returns by the VSS pin.
IN_MA       = kit.M1_MA                                 # RFIN
LD1_MA      = kit.M1_MA                                 # LD1 strap and stack
LD2_MA      = kit.CASCODE_MA                            # LD2 strap
OUT_MA      = kit.LOAD_MA                               # RFOUT
VDD_MA      = kit.M4_MA + kit.BIAS_MA                   # VDD trunk
FOLLOWER_MA = kit.M4_MA                                 # follower's VDD tie
BIAS_MA     = kit.BIAS_MA                               # bias block's VDD tie
RETURN_MA   = kit.M5_MA                                 # follower's VSS strap
VSS_MA      = kit.CASCODE_MA + kit.M5_MA + kit.BIAS_MA  # VSS strap at the pin

layout, top = kit.new_layout("elvon_core")


def block(name, x, y, rotation=0):
    """Copy a built block into a cell of its name and place it; return the placement."""
    source = pya.Layout()
    source.read(str(kit.GDS_DIR / f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    trans = pya.DCplxTrans(1.0, rotation, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def at(trans, x, y):
    point = trans * pya.DPoint(x, y)
    return point.x, point.y


def stack(x, y, bottom, top_layer, columns=2, rows=2, top_columns=1, top_rows=1):
    kit.place(top, "via_stack", {"b_layer": bottom, "t_layer": top_layer,
                                 "vn_columns": columns, "vn_rows": rows,
                                 "vt1_columns": top_columns, "vt1_rows": top_rows}, x, y)


def via(name, x, y):
    kit.rect(top, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def line(points, width=LINE_W):
    """TopMetal2 through the points, with square corners."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        kit.rect(top, "TopMetal2", min(x1, x2) - half, min(y1, y2) - half,
                 max(x1, x2) + half, max(y1, y2) + half)


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

cg = block("lna_cg", 0, 0)
cas = block("lna_cascode", CAS_X, CAS_Y)
fol = block("lna_follower", FOL_X, FOL_Y, rotation=180)
bias = block("lna_bias", BIAS_X, BIAS_Y)

blocks = top.dbbox()
decap_x = blocks.right - DECAP_W
decap_y = blocks.top + DECAP_GAP
block("lna_decap", decap_x, decap_y)

edge = blocks

# ---------------------------------------------------------------------------
# D1: R1 plate of lna_cg up to the top plate of XCC
# ---------------------------------------------------------------------------

# The stack sits high on the plate, a TopMetal1 space above the IN bar.
d1_x, _ = at(cg, 8.31, 0)
stack(d1_x, 3.8, "Metal2", "TopMetal1")
_, xcc_bottom = at(cas, 0, -33.0)
kit.rect(top, "TopMetal1", d1_x - 2.5, 2.98, d1_x + 2.5, xcc_bottom + 1.0)

# ---------------------------------------------------------------------------
# D3: top plate of XCT to the follower's IN tab
# ---------------------------------------------------------------------------

tab_x, tab_y = at(fol, 18.97, 49.5)
xct_x, xct_top = at(cas, 18.47, 9.5)
kit.rect(top, "TopMetal1", tab_x, xct_top - 1.64, xct_x + 2.1, tab_y + 1.1)

# ---------------------------------------------------------------------------
# RFIN, LD1, LD2 and RFOUT to the left edge
# ---------------------------------------------------------------------------

# RFIN onto the IN bar of lna_cg
kit.within(IN_MA, 3.0, "RFIN", kit.MA_PER_UM_TM1)
kit.rect(top, "TopMetal1", edge.left, -1.0, -2.38, 2.0)

# LD1 from the top end of R1. All of M1's current runs along the strap from
# R1 to the stack, more than one layer can carry under D1, so the strap is
# drawn on Metal2 and again on Metal3, fed by a Via1 and a Via2 at each
# point of R1's terminal, and each layer carries half.
r1_x, r1_y = at(cg, 3.31, 8.39)
ld1_w = kit.width(LD1_MA / 2)
ld1_rows = 3
ld1_columns = math.ceil(kit.cuts(LD1_MA) / ld1_rows)
ld1_top_columns = 3
ld1_top_rows = math.ceil(kit.cuts(LD1_MA, kit.MA_PER_TOPVIA1) / ld1_top_columns)
ld1_pad = (0.84 * ld1_top_columns + 0.42) / 2
ld1_x = kit.snap(min(d1_x - 2.5 - BAR - ld1_pad - 0.05, r1_x - 1.2))
ld1_y = r1_y + 0.11     # a TopMetal1 space under the plate of XCC
for name in ("Metal2", "Metal3"):
    kit.rect(top, name, ld1_x - 1.2, r1_y - 0.5, r1_x + 10.0, r1_y - 0.5 + ld1_w)
for i in range(kit.enough(24, LD1_MA, what="LD1 Via1")):
    via("Via1", r1_x + 0.4 + 0.41 * i, r1_y)
    via("Via2", r1_x + 0.4 + 0.41 * i, r1_y)
stack(ld1_x, ld1_y, "Metal2", "TopMetal1", ld1_columns, ld1_rows, ld1_top_columns, ld1_top_rows)
kit.rect(top, "TopMetal1", edge.left, ld1_y - 1.2, ld1_x + ld1_pad, ld1_y + 1.2)

# LD2 from the top end of R2, under the cascode's VB2 column
r2_x, r2_y = at(cas, 6.37, 9.38)
ld2_w = kit.width(LD2_MA, 1.2)
kit.rect(top, "Metal2", edge.left, r2_y - 0.6, r2_x + 10.0, r2_y - 0.6 + ld2_w)
for i in range(kit.enough(24, LD2_MA, what="LD2 Via1")):
    via("Via1", r2_x + 0.4 + 0.41 * i, r2_y)

# RFOUT from the follower's OUT bus
out_x, out_y = at(fol, 37.44, 1.525)
kit.within(OUT_MA, 0.75, "RFOUT")
kit.enough(1, OUT_MA, kit.MA_PER_TOPVIA1, "RFOUT TopVia1")
kit.rect(top, "Metal2", out_x - 1.8, out_y - 0.375, out_x + 0.2, out_y + 0.375)
stack(out_x - 0.96, out_y, "Metal2", "TopMetal1")
kit.rect(top, "TopMetal1", edge.left, out_y - 1.35, out_x - 0.14, out_y + 1.35)

# ---------------------------------------------------------------------------
# VSS: capacitor bottom plates joined on Metal5
# ---------------------------------------------------------------------------

# The follower's current reaches the pin through the VB3 column, the bias
# block's lower row and the plates of lna_cg, and the cascode's through
# either of its columns. The strap at the pin carries them all.

# lna_cg to the cascode's VB2 column, along the left edge
_, cas_bottom = at(cas, 0, -34.0)
vss_w = kit.width(VSS_MA, 4.36)
kit.rect(top, "Metal5", edge.left, -5.6, edge.left + vss_w, cas_bottom + 0.2)

# lna_cg to the lower row of the bias block
_, bias_bottom = at(bias, 0, -42.8)
kit.within(RETURN_MA + BIAS_MA, 35.0, "VSS from the bias block")
kit.rect(top, "Metal5", BIAS_X + 2.0, -5.6, BIAS_X + 37.0, bias_bottom + 0.2)

# bias block to the cascode's VB3 column
kit.within(RETURN_MA, 10.0, "VSS from the VB3 column")
kit.rect(top, "Metal5", 54.5, 20.0, BIAS_X, 30.0)

# follower's VSS landing to the cascode's VB3 column
landing_x, landing_y = at(fol, 0.0, 0.785)
_, cas_top = at(cas, 0, 29.2)
return_w = kit.width(RETURN_MA)
kit.rect(top, "Metal5", landing_x, cas_top - 0.5, landing_x + return_w, landing_y)

# ---------------------------------------------------------------------------
# VDD: TopMetal1 trunk from the cg's VDD plates to the top edge
# ---------------------------------------------------------------------------

kit.within(VDD_MA, SUPPLY_W, "VDD trunk", kit.MA_PER_UM_TM1)
kit.rect(top, "TopMetal1", TRUNK_X, -10.0, TRUNK_X + SUPPLY_W, TRUNK_TOP)

# PMOS rail of the bias block
rail_x, rail_y = at(bias, 4.0, 24.38)
kit.enough(4, BIAS_MA, what="bias rail stack")
kit.enough(1, BIAS_MA, kit.MA_PER_TOPVIA1, "bias rail TopVia1")
stack(rail_x, rail_y, "Metal1", "TopMetal1")
kit.rect(top, "TopMetal1", TRUNK_X, rail_y - 1.58, rail_x + 0.95, rail_y + 1.42)

# VDD bar of the follower, one bar wide to keep its space from the VSS bar
vdd_x, vdd_y = at(fol, -4.5, 6.125)
kit.within(FOLLOWER_MA, BAR, "follower VDD tie", kit.MA_PER_UM_TM1)
kit.rect(top, "TopMetal1", vdd_x - 0.5, vdd_y - BAR / 2, TRUNK_X + SUPPLY_W, vdd_y + BAR / 2)

# The cascode has no device on VDD. Its pad is tied to the far end of the
# follower's VDD bus on Metal3, which keeps clear of the follower's gate
# plate (G4B).
pad_x, pad_y = at(cas, 2.0, 6.8)
bus_x, bus_y = at(fol, 28.81, 6.125)
via("Via2", pad_x, pad_y)
kit.rect(top, "Metal3", bus_x - 0.75, pad_y - 0.35, pad_x + 0.5, pad_y + 0.35)
kit.rect(top, "Metal3", bus_x - 0.75, pad_y - 0.35, bus_x + 0.25, bus_y + 0.375)
via("Via2", bus_x, bus_y)

# ---------------------------------------------------------------------------
# Bias lines: TopMetal2 from the filter capacitors of lna_bias
# ---------------------------------------------------------------------------

# All five lines have one width on one metal, and none runs over D1 or D3.
# Each ends on a TopMetal1 capacitor plate except VG4, which lands on the
# far end of the follower's XRB.
vb1 = [at(bias, 43.5, -32.4), (104.5, -13.0), (51.0, -13.0)]
# VB2 rises above the follower's VB4 landing before it turns left.
vb2_start = at(bias, 1.5, 65.6)
vb2 = [vb2_start, (vb2_start[0], 120.0), (-14.0, 120.0), (-14.0, 70.5)]
vb3 = [at(bias, 43.5, 30.6), (53.0, 70.0)]
vb4_end = at(fol, 3.1, -8.6)
vb4 = [at(bias, 1.5, -9.4), (40.0, 30.0), (40.0, vb4_end[1]), vb4_end]
vg4_end = at(fol, 3.75, 31.78)
vg4 = [at(bias, 77.5, -19.4), (35.0, 20.0), (35.0, vg4_end[1]), vg4_end]

for points in (vb1, vb2, vb3, vb4, vg4):
    line(points)
for points in (vb1, vb2, vb3, vb4):
    stack(*points[0], "TopMetal1", "TopMetal2")
    stack(*points[-1], "TopMetal1", "TopMetal2")
stack(*vg4[0], "TopMetal1", "TopMetal2")
stack(*vg4[-1], "Metal1", "TopMetal2")

# ---------------------------------------------------------------------------
# Decap: VDD from the trunk, VSS from the plates below
# ---------------------------------------------------------------------------

# The trunk's top end climbs to the decap's lower VDD rail on TopMetal2,
# clear of the VB2 line under it. The trunk stops below the gap that the
# whole IP's RFOUT wire crosses on TopMetal1, and widens there for its
# TopVia2 cuts.
TIE_W       = 6.0
tie_x       = TRUNK_X + SUPPLY_W / 2
tie_bottom  = 123.0
kit.rect(top, "TopMetal1", tie_x - 5.0, tie_bottom, tie_x + 5.0, TRUNK_TOP)
kit.rect(top, "TopMetal2", tie_x - 5.0, tie_bottom, tie_x + 5.0, TRUNK_TOP)
kit.rect(top, "TopMetal2", tie_x - TIE_W / 2, tie_bottom, tie_x + TIE_W / 2, decap_y + DECAP_RAIL)
tie_cuts = kit.via_array(top, "TopVia2", tie_x - 4.5, tie_bottom + 0.5, tie_x + 4.5, TRUNK_TOP - 0.5)
tie_middle = (tie_bottom + TRUNK_TOP) / 2
kit.enough(tie_cuts, VDD_MA, kit.MA_PER_TOPVIA1, "VDD tie TopVia2")

# The follower's VB4 plate and the bias block's filter plates are VSS on
# Metal5, so straps up from them reach the decap's VSS rail. Each strap
# stays under 30 um, past which Metal5 needs slits.
# XCB sits centred on M5, 16.47 um into lna_follower
plate_x, _ = at(fol, 16.47, 0.0)
kit.rect(top, "Metal5", plate_x - 14.0, edge.top - 1.0, plate_x + 14.0, decap_y + DECAP_RAIL)
bias_top = layout.cell("lna_bias").dbbox().transformed(bias).top
for strap_x in (64.0, 110.0):
    kit.rect(top, "Metal5", strap_x, bias_top - 1.0, strap_x + 28.0, decap_y + DECAP_RAIL)

# ---------------------------------------------------------------------------
# PD: its channel track carried on to the right edge
# ---------------------------------------------------------------------------

pd_x, pd_y = at(bias, 0.7, 14.0)
kit.rect(top, "Metal3", pd_x, pd_y - 0.15, edge.right, pd_y + 0.15)

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

left = edge.left
kit.pin(top, "TopMetal1", "RFIN", left, -1.0, left + PIN, 2.0)
kit.pin(top, "Metal5", "VSS", left, 3.5, left + PIN, 5.5)
kit.pin(top, "TopMetal1", "LD1", left, ld1_y - 1.2, left + PIN, ld1_y + 1.2)
kit.pin(top, "Metal2", "LD2", left, r2_y - 0.6, left + PIN, r2_y - 0.6 + ld2_w)
kit.pin(top, "TopMetal1", "RFOUT", left, out_y - 1.35, left + PIN, out_y + 1.35)
# VDD on the decap's lower rail, carried out to the left edge where L1's
# cold end comes in
kit.rect(top, "TopMetal2", left, decap_y, decap_x + 1.0, decap_y + DECAP_RAIL)
kit.pin(top, "TopMetal2", "VDD", left, decap_y, left + PIN, decap_y + DECAP_RAIL)
kit.pin(top, "Metal3", "PD", edge.right - PIN, pd_y - 0.15, edge.right, pd_y + 0.15)

# ---------------------------------------------------------------------------
# Trunks from the pins to the farthest stage
# ---------------------------------------------------------------------------

# Listed in the order the current takes, for the package's trunks that
# layout/kit/lna_include.py measures. Each run is a box inside the drawn
# metal, which the include writer checks. VDD enters at the IP's pin on the
# right end of the decap's lower rail and runs to the bias block's PMOS
# rail, the stage farthest down the trunk. VSS leaves by the left-edge pin
# and runs through lna_cg's plates, the bias block's and the cascode's VB3
# column to the follower's landing, the stage farthest from it.
def run(layer, x1, y1, x2, y2, direction, what):
    return {"layer": layer, "kind": "run", "what": what, "dir": direction,
            "box": [round(value, 3) for value in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))]}


ROUTES = {
    "trunk_vdd": {"net": "VDD", "trunk": "vdd", "vias": [{"layer": "TopVia2", "cuts": tie_cuts, "what": "VDD tie"}],
                  "shapes": [
        run("TopMetal2", tie_x, decap_y, edge.right - PIN, decap_y + DECAP_RAIL, "-x", "decap's lower VDD rail"),
        run("TopMetal2", tie_x - TIE_W / 2, TRUNK_TOP, tie_x + TIE_W / 2, decap_y, "-y", "VDD tie"),
        run("TopMetal1", TRUNK_X, rail_y, TRUNK_X + SUPPLY_W, tie_middle, "-y", "VDD trunk"),
    ]},
    "trunk_vss": {"net": "VSS", "trunk": "vss", "vias": [], "shapes": [
        run("Metal5", left + 1.0, -5.6, left + 8.03, 5.5, "-y", "left edge from the pin"),
        run("Metal5", -38.29, -30.0, 80.0, -6.1, "+x", "lna_cg's plates"),
        run("Metal5", BIAS_X + 2.0, -6.1, BIAS_X + 37.0, 20.0, "+y", "into the bias block's plates"),
        run("Metal5", 55.04, 20.0, BIAS_X + 2.0, 30.0, "-x", "bias block to the VB3 column"),
        run("Metal5", 23.84, 20.0, 55.04, cas_top, "+y", "cascode's VB3 column"),
        run("Metal5", landing_x, cas_top, landing_x + return_w, landing_y, "+y", "follower's landing"),
]},
}

print(f"LD1 strap {ld1_w} um on two layers, stack {ld1_columns}x{ld1_rows} and "
      f"{ld1_top_columns}x{ld1_top_rows} TopVia1; LD2 strap {ld2_w} um; "
      f"VSS strap {vss_w} um, follower's return {return_w} um")
kit.write(layout, "elvon_core")
(kit.GDS_DIR / "elvon_core.routes.json").write_text(json.dumps(ROUTES, indent=1))
