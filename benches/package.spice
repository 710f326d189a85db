* ---------------------------------------------------------------------------
* package.spice   bond wires between the board and the die
* ---------------------------------------------------------------------------

* Each bond is L in series with 0.1 ohm, stepped by the benches through
* bond_vdd and bond_vss. A step of 0 nH is no bond at all, which leaves
* the IP's own trunks from its pins to the farthest stage. Their L and R
* are measured from the drawn IP and come from the include that make
* layout writes (trunk_vdd_l, trunk_vdd_r, trunk_vss_l, trunk_vss_r).
.param bond_r = 0.1

* BOARD is the board's ground and VSS the die's tapped ground, which is
* node 0 in every packaged deck.
.subckt package VDDB BOARD VDD VSS
LVDD  VDDB  NVDD  {bond_vdd + trunk_vdd_l}
RVDD  NVDD  VDD   {bond_r * (bond_vdd > 0) + trunk_vdd_r}
LVSS  BOARD NVSS  {bond_vss + trunk_vss_l}
RVSS  NVSS  VSS   {bond_r * (bond_vss > 0) + trunk_vss_r}
.ends package
