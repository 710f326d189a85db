* ---------------------------------------------------------------------------
* elvon_core.spice   drawn core of ELVON, inductors outside
* ---------------------------------------------------------------------------

.subckt elvon_core VDD VSS RFIN RFOUT PD LD1 LD2

* blocks
* L1, L2 and Ls stay outside and connect at LD1, LD2 and RFIN. The wires
* between the blocks come from the extraction, so they have no estimates.
XCG   VDD VSS RFIN D1 LD1 VB1          lna_cg
XCAS  VDD VSS D1 D3 LD2 VB2 VB3        lna_cascode
XFOL  VDD VSS D3 RFOUT VB4 VG4         lna_follower
XBIAS VDD VSS PD VB1 VB2 VB3 VB4 VG4   lna_bias

* damped die decoupling, 40 pF behind 1.5 ohm
* Drawn over the follower and the bias block, where L1's and L2's cold
* ends and the VDD trunk meet it, so each stage's signal current closes on
* the die and not through the package's bonds.
XDEC  VDD VSS                          lna_decap

.ends elvon_core
