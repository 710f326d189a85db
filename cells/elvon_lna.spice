* ---------------------------------------------------------------------------
* elvon_lna.spice   ELVON wideband LNA top level
* ---------------------------------------------------------------------------

.subckt elvon_lna VDD VSS RFIN RFOUT PD

* source inductor, 7 nH
* Resonates the pad, M1 and wiring near 4 GHz; its 8.4 ohm of DC
* resistance is copied into the VB1 replica.
XLS   RFIN VSS       inductor_q10 l=7n

* stage loads
* L1 with the D1 capacitance peaks stage 1 near 3.2 GHz; L2 with the D3
* capacitance peaks the cascode near 5.1 GHz, so the product is flat.
XL1   VDD LD1        inductor_q10 l=18n
XL2   VDD LD2        inductor_q10 l=4n

* blocks
XCG   VDD VSS RFIN D1 LD1 VB1          lna_cg
XCAS  VDD VSS D1 D3 LD2 VB2 VB3        lna_cascode
XFOL  VDD VSS D3 RFOUT VB4 VG4         lna_follower
XBIAS VDD VSS PD VB1 VB2 VB3 VB4 VG4   lna_bias

* wire estimates between blocks
* About 0.2 fF/um on the lower metals, for the routes of the planned floor
* plan. They stay after the blocks are drawn until the assembled core is
* extracted, because each block's extraction ends at its own pins.
XWIN  RFIN VSS       cparasitic c=10f
XWD1  D1 VSS         cparasitic c=20f
XWD3  D3 VSS         cparasitic c=15f
XWOUT RFOUT VSS      cparasitic c=10f
XWLD1 LD1 VSS        cparasitic c=10f
XWLD2 LD2 VSS        cparasitic c=10f
XWB1  VB1 VSS        cparasitic c=20f
XWB2  VB2 VSS        cparasitic c=20f
XWB3  VB3 VSS        cparasitic c=20f
XWB4  VB4 VSS        cparasitic c=20f
XWG4  VG4 VSS        cparasitic c=20f

.ends elvon_lna
