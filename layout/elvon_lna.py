# ---------------------------------------------------------------------------
# elvon_lna.py   whole ELVON IP: core, three coils and wires
# ---------------------------------------------------------------------------

import json
import pathlib
import sys

import pya

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit

# ---------------------------------------------------------------------------
# Floor plan (um, core at its own origin)
# ---------------------------------------------------------------------------

# L1 faces the core's LD1 pin across a channel that holds the wires of the
# other pins. Ls sits under L1 and the core, L2 over the core, so Ls and L2
# are on opposite sides of the core. Each coil's leads face the core.
L1_LEAD_X   = -82.0     # L1's lead ends, the channel's outer side
L1_LD1_Y    = 9.0       # LD1 lead, level with the core's LD1 pin
LS_RFIN_X   = -52.0     # Ls's RFIN lead, under the RFIN lane
LS_LEAD_Y   = -145.0
L2_LD2_X    = -20.0
L2_LEAD_UP  = 41.5      # L2's leads over the core's top edge

# lanes of the channel between L1 and the core
RFIN_LANE   = (-58.0, -46.0)
VSS_LANE    = (-76.0, -64.0)
VDD_LANE    = (-84.0, -74.0)
LD2_LANE    = (-64.0, -61.0)
OUT_LANE    = (-50.0, -47.0)
JOG_Y       = (-134.0, -122.0)  # VSS's jog to Ls's VSS lead, under L1
LD1_Y       = (5.0, 13.0)
VSS_Y       = (-20.0, 2.0)      # Metal5 from the core's VSS strap

# over the core's top edge, which is the decap's upper VDD rail
L2_PAD_UP   = (-2.0, 5.5)       # TopMetal2 pad of L2's cold end on the rail
LD2_UP      = (7.5, 10.5)

# RFOUT crosses the core to the right edge on TopMetal2 in the gap between
# the bias block and the decap, under the decap's VDD tie on a TopMetal1
# bridge over the end of the core's trunk (layout/elvon_core.py)
OUT_Y       = (129.5, 133.5)
TIE_GAP     = (53.2, 63.3)      # TopMetal2 ends each side of the tie
BRIDGE      = (50.6, 65.9)

PIN         = 2.0

# ---------------------------------------------------------------------------
# Currents (mA at ff, 85 C, 1.32 V, see kit), 1 mA/um on every layer
# ---------------------------------------------------------------------------

LS_MA       = kit.M1_MA                                 # RFIN to Ls to VSS
LD1_MA      = kit.M1_MA                                 # L1 into LD1
LD2_MA      = kit.CASCODE_MA                            # L2 into LD2
OUT_MA      = kit.LOAD_MA
CORE_VDD_MA = kit.M4_MA + kit.BIAS_MA                   # into the core's trunk
PIN_VDD_MA  = LD1_MA + LD2_MA + CORE_VDD_MA             # at the IP's VDD pin

layout, top = kit.new_layout("elvon_lna")


def block(name, trans):
    """Copy a built cell into a cell of its name and place it."""
    source = pya.Layout()
    source.read(str(kit.GDS_DIR / f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def ports(cell, trans):
    """Pin boxes of a placed cell by net, in the top cell's coordinates."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != kit.PIN:
            continue
        for shape in cell.shapes(index).each():
            box = shape.dbox.transformed(trans)
            for text in cell.shapes(layout.layer(info.layer, kit.TEXT)).each():
                if shape.dbox.contains(pya.DPoint(text.dtext.x, text.dtext.y)):
                    found[text.dtext.string] = box
    return found


# Every shape of a wire to a coil is listed under the coil's end, in order
# from the core's pin to the coil, for the include that make layout writes
# (layout/kit/lna_include.py). A run carries the current along its longer
# side, and a pad only lands vias.
ROUTES = {}
route = None


def wire(name, ma, x1, y1, x2, y2, what, kind="run", rating=kit.MA_PER_UM, across=None):
    """Straight wire, refused when narrower than ma at 1 mA/um."""
    if kind == "run":
        kit.within(ma, across or min(abs(x2 - x1), abs(y2 - y1)), what, rating)
    kit.rect(top, name, x1, y1, x2, y2)
    if route:
        ROUTES[route]["shapes"].append({"layer": name, "kind": kind, "what": what, "across": across,
                                        "box": [min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)]})


def pad(name, x1, y1, x2, y2, what):
    wire(name, 0.0, x1, y1, x2, y2, what, kind="pad")


def vias(name, x1, y1, x2, y2, ma, rating, what):
    """Via array over a box, refused when it has too few cuts for ma."""
    count = kit.enough(kit.via_array(top, name, x1, y1, x2, y2), ma, rating, what)
    if route:
        ROUTES[route]["vias"].append({"layer": name, "cuts": count, "what": what})


def begin(name, net, coil, end):
    """Start the route of one coil end: net at the core, coil instance and its lead."""
    global route
    route = name
    ROUTES[name] = {"net": net, "coil": coil, "end": end, "shapes": [], "vias": []}


def stack(x, y, bottom, top_layer, columns=1, rows=1, top_columns=1, top_rows=1):
    kit.place(top, "via_stack", {"b_layer": bottom, "t_layer": top_layer,
                                 "vn_columns": columns, "vn_rows": rows,
                                 "vt1_columns": top_columns, "vt1_rows": top_rows,
                                 "vt2_columns": top_columns, "vt2_rows": top_rows}, x, y)


# ---------------------------------------------------------------------------
# Core and coils
# ---------------------------------------------------------------------------

# Each coil cell has its leads at y = 0 and its body above. L1 is turned so
# its body lies left of the leads with VDD above LD1, Ls mirrored so its body
# hangs under the leads with RFIN on the right, and L2 flipped left to right
# so LD2 is its left lead.
core_trans = pya.DCplxTrans(1.0, 0, False, 0, 0)
core = block("elvon_core", core_trans)
pins = ports(core, core_trans)

l1_trans = pya.DCplxTrans(1.0, 270, True, L1_LEAD_X - 1.0, L1_LD1_Y + 12.865)
l1 = ports(block("coil_l1", l1_trans), l1_trans)

ls_trans = pya.DCplxTrans(1.0, 0, True, LS_RFIN_X - 21.695, LS_LEAD_Y - 1.0)
ls = ports(block("coil_ls", ls_trans), ls_trans)

core_box = core.dbbox().transformed(core_trans)
L2_LEAD_Y = core_box.top + L2_LEAD_UP
LD2_Y = (core_box.top + LD2_UP[0], core_box.top + LD2_UP[1])
l2_trans = pya.DCplxTrans(1.0, 180, True, L2_LD2_X + 12.865, L2_LEAD_Y + 1.0)
l2 = ports(block("coil_l2", l2_trans), l2_trans)

for coil, nets in (("L1", l1), ("Ls", ls), ("L2", l2)):
    print(coil, {net: (round(box.center().x, 3), round(box.center().y, 3)) for net, box in nets.items()})

# ---------------------------------------------------------------------------
# LD1: straight across the channel on TopMetal1
# ---------------------------------------------------------------------------

# D1 is some 250 ohm at 5 GHz, so this wire is the shortest of the three.
# 8 um for 7.07 mA. Its last 2.5 um narrow to the core's 2.4 um pin to keep
# the space from the core's own TopMetal1 above it, and are held to
# TopMetal1's 15 mA/um as the pin is; so is RFIN's 3 um neck.
begin("l1_hot", "LD1", "xl1", "LD1")
ld1 = pins["LD1"]
wire("TopMetal1", LD1_MA, ld1.left - 2.5, ld1.bottom, ld1.left, ld1.top, "LD1 at the pin", rating=kit.MA_PER_UM_TM1)
wire("TopMetal1", LD1_MA, l1["LD1"].left, LD1_Y[0], ld1.left - 2.5, LD1_Y[1], "LD1")

# ---------------------------------------------------------------------------
# RFIN: the core's pin down the channel to Ls
# ---------------------------------------------------------------------------

# 12 um on TopMetal2 for 7.07 mA. Both ends land on TopMetal1 through
# TopVia2 cuts at 1.4 mA each, because Ls's leads are TopMetal1.
begin("ls_hot", "RFIN", "xls", "RFIN")
rfin = pins["RFIN"]
wire("TopMetal1", LS_MA, RFIN_LANE[1], rfin.bottom, rfin.left, rfin.top, "RFIN at the pin", rating=kit.MA_PER_UM_TM1)
pad("TopMetal1", RFIN_LANE[0], -20.0, RFIN_LANE[1], rfin.top, "RFIN pad")
vias("TopVia2", RFIN_LANE[0] + 0.5, -19.5, RFIN_LANE[1] - 0.5, rfin.top - 0.5, LS_MA, kit.MA_PER_TOPVIA1, "RFIN TopVia2")
lead = ls["RFIN"]
wire("TopMetal2", LS_MA, RFIN_LANE[0], lead.top, RFIN_LANE[1], rfin.top, "RFIN lane")
pad("TopMetal1", RFIN_LANE[0], lead.bottom, RFIN_LANE[1], lead.top + 7.0, "Ls RFIN pad")
vias("TopVia2", RFIN_LANE[0] + 0.5, lead.top + 0.5, RFIN_LANE[1] - 0.5, lead.top + 6.5, LS_MA, kit.MA_PER_TOPVIA1, "Ls RFIN TopVia2")

# ---------------------------------------------------------------------------
# VSS: the core's Metal5 strap up to TopMetal2 and down to Ls
# ---------------------------------------------------------------------------

# 22 um of Metal5 under the RFIN pad, then 12 um on TopMetal2
begin("ls_cold", "VSS", "xls", "VSS")
wire("Metal5", LS_MA, VSS_LANE[1], VSS_Y[0], pins["VSS"].left + 1.0, VSS_Y[1], "VSS strap")
pad("Metal5", VSS_LANE[0], VSS_Y[0], VSS_LANE[1], VSS_Y[1], "VSS Metal5 pad")
vias("TopVia1", VSS_LANE[0] + 0.52, VSS_Y[0] + 0.52, VSS_LANE[1] - 0.52, VSS_Y[1] - 0.52, LS_MA, kit.MA_PER_TOPVIA1, "VSS TopVia1")
pad("TopMetal1", VSS_LANE[0], VSS_Y[0], VSS_LANE[1], VSS_Y[1], "VSS TopMetal1 pad")
vias("TopVia2", VSS_LANE[0] + 0.5, VSS_Y[0] + 0.5, VSS_LANE[1] - 0.5, VSS_Y[1] - 0.5, LS_MA, kit.MA_PER_TOPVIA1, "VSS TopVia2")
wire("TopMetal2", LS_MA, VSS_LANE[0], JOG_Y[0], VSS_LANE[1], VSS_Y[1], "VSS lane")

lead = ls["VSS"]
ls_vss = (lead.center().x - 6.0, lead.center().x + 6.0)
wire("TopMetal2", LS_MA, ls_vss[0], JOG_Y[0], VSS_LANE[0], JOG_Y[1], "VSS jog")
wire("TopMetal2", LS_MA, ls_vss[0], lead.top, ls_vss[1], JOG_Y[0], "VSS to Ls")
pad("TopMetal1", ls_vss[0], lead.bottom, ls_vss[1], lead.top + 7.0, "Ls VSS pad")
vias("TopVia2", ls_vss[0] + 0.5, lead.top + 0.5, ls_vss[1] - 0.5, lead.top + 6.5, LS_MA, kit.MA_PER_TOPVIA1, "Ls VSS TopVia2")

# ---------------------------------------------------------------------------
# VDD: L1's and L2's cold ends onto the decap's rails
# ---------------------------------------------------------------------------

# The core's VDD is the decap's rails. L1's lead runs up the channel on
# TopMetal1 to the lower rail's left end, under the LD2 and RFOUT lanes,
# and L2's comes down onto the upper rail, so each tank closes its loop on
# the decap and not through the IP's VDD pin.
right = core_box.right
vdd = pins["VDD"]
rail = (vdd.bottom, vdd.top)
begin("l1_cold", "VDD", "xl1", "VDD")
lead = l1["VDD"]
landing = (vdd.left - 1.5, vdd.left + 4.9)      # clear of the decap's TopMetal1 strips
wire("TopMetal1", LD1_MA, VDD_LANE[0], lead.bottom - 2.0, VDD_LANE[1], rail[1], "L1 VDD lane")
wire("TopMetal1", LD1_MA, VDD_LANE[0], rail[0] + 0.5, landing[1], rail[1] - 0.5, "L1 VDD jog")
pad("TopMetal2", landing[0], rail[0], landing[1], rail[1], "L1 VDD TopMetal2 pad")
vias("TopVia2", landing[0] + 0.5, rail[0] + 1.0, landing[1] - 0.5, rail[1] - 1.0, LD1_MA, kit.MA_PER_TOPVIA1, "L1 VDD TopVia2")

# L2's cold end: TopMetal1 down under the RFOUT and LD2 lines, onto a
# TopMetal2 pad that sits on the rail's top edge, above the decap's own
# TopMetal1
begin("l2_cold", "VDD", "xl2", "VDD")
lead = l2["VDD"]
l2_pad = (core_box.top + L2_PAD_UP[0], core_box.top + L2_PAD_UP[1])
wire("TopMetal1", LD2_MA, lead.left, core_box.top + 1.7, lead.right, lead.top, "L2 VDD drop")
pad("TopMetal2", lead.left, l2_pad[0], lead.right, l2_pad[1], "L2 VDD TopMetal2 pad")
vias("TopVia2", lead.left + 0.5, core_box.top + 2.2, lead.right - 0.5, l2_pad[1] - 0.5, LD2_MA, kit.MA_PER_TOPVIA1, "L2 VDD TopVia2")
route = None

# ---------------------------------------------------------------------------
# LD2: Metal2 out of the core, TopMetal2 up the channel and over to L2
# ---------------------------------------------------------------------------

# 3 um on TopMetal2 for 1.81 mA. The lane stays thin because its
# capacitance loads D3 through R2. The stack next to the pin has its cuts
# at the least pitch, since a handful of 9 ohm cuts would add ohms to L2.
begin("l2_hot", "LD2", "xl2", "LD2")
ld2 = pins["LD2"]
tower = (ld2.left - 7.5, ld2.center().y - 3.0, ld2.left - 1.5, ld2.center().y + 3.0)
wire("Metal2", LD2_MA, tower[2], ld2.bottom, ld2.left, ld2.top, "LD2 at the pin", across=ld2.height())
for lower, cut, upper, inset in (("Metal2", "Via2", "Metal3", 0.1), ("Metal3", "Via3", "Metal4", 0.1),
                                 ("Metal4", "Via4", "Metal5", 0.1), ("Metal5", "TopVia1", "TopMetal1", 0.42),
                                 ("TopMetal1", "TopVia2", "TopMetal2", 0.5)):
    pad(lower, *tower, f"LD2 {lower} pad")
    vias(cut, tower[0] + inset, tower[1] + inset, tower[2] - inset, tower[3] - inset, LD2_MA,
         kit.MA_PER_TOPVIA1 if cut.startswith("Top") else kit.MA_PER_VIA, f"LD2 {cut}")
pad("TopMetal2", *tower, "LD2 TopMetal2 pad")
lead = l2["LD2"]
wire("TopMetal2", LD2_MA, LD2_LANE[0], ld2.center().y - 1.5, tower[0], ld2.center().y + 1.5, "LD2 out of the pin")
wire("TopMetal2", LD2_MA, LD2_LANE[0], ld2.center().y - 1.5, LD2_LANE[1], LD2_Y[1], "LD2 lane")
wire("TopMetal2", LD2_MA, LD2_LANE[0], LD2_Y[0], lead.right, LD2_Y[1], "LD2 over the core")
pad("TopMetal2", lead.left, LD2_Y[0], lead.right, LD2_Y[0] + 6.0, "L2 LD2 pad")
pad("TopMetal1", lead.left, LD2_Y[0], lead.right, lead.top, "L2 LD2 lead down")
vias("TopVia2", lead.left + 0.5, LD2_Y[0] + 0.5, lead.right - 0.5, LD2_Y[0] + 5.5, LD2_MA, kit.MA_PER_TOPVIA1, "L2 LD2 TopVia2")
route = None

# ---------------------------------------------------------------------------
# RFOUT: up the channel and across the core to the right edge
# ---------------------------------------------------------------------------

# The include carries it between the IP's pin and the mixer input, which
# is joined at the IP's edge.
begin("rfout", "RFOUT", "xoutw", "RFOUT")
out = pins["RFOUT"]
out_x = (OUT_LANE[0] + OUT_LANE[1]) / 2
wire("TopMetal1", OUT_MA, OUT_LANE[0] - 0.5, out.bottom, out.left, out.top, "RFOUT at the pin", across=out.height())
stack(out_x, out.center().y, "TopMetal1", "TopMetal2")
ROUTES[route]["vias"].append({"layer": "TopVia2", "cuts": 1, "what": "RFOUT stack"})
wire("TopMetal2", OUT_MA, OUT_LANE[0], out.center().y, OUT_LANE[1], OUT_Y[1], "RFOUT lane")
wire("TopMetal2", OUT_MA, OUT_LANE[0], OUT_Y[0], TIE_GAP[0], OUT_Y[1], "RFOUT over the follower")
pad("TopMetal1", BRIDGE[0], OUT_Y[0] - 0.5, BRIDGE[1], OUT_Y[1] + 0.5, "RFOUT bridge pad")
vias("TopVia2", BRIDGE[0] + 0.5, OUT_Y[0] + 0.5, TIE_GAP[0] - 0.5, OUT_Y[1] - 0.5, OUT_MA, kit.MA_PER_TOPVIA1, "RFOUT TopVia2 down")
wire("TopMetal1", OUT_MA, BRIDGE[0], OUT_Y[0] - 0.5, BRIDGE[1], OUT_Y[1] + 0.5, "RFOUT under the tie")
vias("TopVia2", TIE_GAP[1] + 0.5, OUT_Y[0] + 0.5, BRIDGE[1] - 0.5, OUT_Y[1] - 0.5, OUT_MA, kit.MA_PER_TOPVIA1, "RFOUT TopVia2 up")
wire("TopMetal2", OUT_MA, TIE_GAP[1], OUT_Y[0], right, OUT_Y[1], "RFOUT to the edge")
route = None

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# RFIN and VSS are reached on TopMetal2 through the gap between L1 and Ls.
kit.pin(top, "TopMetal2", "RFIN", RFIN_LANE[0], JOG_Y[0], RFIN_LANE[1], JOG_Y[1])
kit.pin(top, "TopMetal2", "VSS", ls_vss[0], JOG_Y[0], VSS_LANE[1], JOG_Y[1])
kit.pin(top, "TopMetal2", "VDD", right - PIN, rail[0], right, rail[1])
kit.pin(top, "TopMetal2", "RFOUT", right - PIN, OUT_Y[0], right, OUT_Y[1])
pd = pins["PD"]
kit.pin(top, "Metal3", "PD", pd.left, pd.bottom, pd.right, pd.top)

# ---------------------------------------------------------------------------
# Trunks from the IP's pins to the core's
# ---------------------------------------------------------------------------

# The rest of each trunk is drawn in the core (build/gds/elvon_core.routes.json).
# VDD's pin lies on the decap's rail, so its part here is the pin alone.
# VSS comes from its pin at the jog up the lane and the strap.
kit.within(PIN_VDD_MA, rail[1] - rail[0], "VDD pin", kit.MA_PER_UM_TM1)
ROUTES["trunk_vdd"] = {"net": "VDD", "trunk": "vdd", "vias": [], "shapes": [
    {"layer": "TopMetal2", "kind": "run", "what": "VDD pin", "dir": "-x", "box": [right - PIN, rail[0], right, rail[1]]}]}
lane, strap = (next(shape for shape in ROUTES["ls_cold"]["shapes"] if shape["what"] == what)
               for what in ("VSS lane", "VSS strap"))
ROUTES["trunk_vss"] = {"net": "VSS", "trunk": "vss",
                       "vias": [array for array in ROUTES["ls_cold"]["vias"] if array["what"] in ("VSS TopVia1", "VSS TopVia2")],
                       "shapes": [dict(lane, dir="+y"), dict(strap, dir="+x")]}

outline = top.dbbox()
print(f"elvon_lna {outline.width():.1f} x {outline.height():.1f} um, {outline.area():.0f} um2")
kit.write(layout, "elvon_lna")
(kit.GDS_DIR / "elvon_lna.routes.json").write_text(json.dumps(ROUTES, indent=1))
