* ---------------------------------------------------------------------------
* lna_cg.spice   common-gate input stage, shunt-peaked load
* ---------------------------------------------------------------------------

.subckt lna_cg VDD VSS IN D1 LD1 VB1

* CG device M1, 64 um at 4.0 mA
* Eight RF instances of four 2 um fingers give 6.7 ohm of gate resistance
* in parallel, 5.0 of it the kit's fixed outer part. The 32 drawn fingers
* extract as 32 one-finger instances at 95 ohm each, 3.0 ohm in parallel,
* so the schematic's noise is the higher of the two. Each drawn finger has
* its gate contact on one side only, which the kit's card does not model.
* gm + gmb near 30 mS gives Rin near 40 ohm with ro and Z(D1) counted.
XM1a  D1 VB1 IN VSS  sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XM1b  D1 VB1 IN VSS  sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XM1c  D1 VB1 IN VSS  sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XM1d  D1 VB1 IN VSS  sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XM1e  D1 VB1 IN VSS  sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XM1f  D1 VB1 IN VSS  sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XM1g  D1 VB1 IN VSS  sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XM1h  D1 VB1 IN VSS  sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1

* shunt-peaking resistor, 72 ohm
* 0.29 V at 4.0 mA; 10 um wide for the current of the hot corner.
XR1   D1 LD1 VSS     rppd w=10u l=2.5u b=0

* gate decoupling, 12.2 pF
* Still 10.9 pF at cap bcs (4.7 ohm at 3.1 GHz), so the gate stays an AC
* ground and Ls cannot close a Colpitts loop through it.
XCG1  VB1 VSS        cap_cmim w=45u l=45u
XCG2  VB1 VSS        cap_cmim w=45u l=45u
XCG3  VB1 VSS        cap_cmim w=45u l=45u
XCG4  VB1 VSS        cap_cmim w=45u l=45u

* local supply decoupling, 6.1 pF
XCD1  VDD VSS        cap_cmim w=45u l=45u
XCD2  VDD VSS        cap_cmim w=45u l=45u

.ends lna_cg
