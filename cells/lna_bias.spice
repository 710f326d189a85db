* ---------------------------------------------------------------------------
* lna_bias.spice   constant-gm bias and stage replicas
* ---------------------------------------------------------------------------

.subckt lna_bias VDD VSS PD VB1 VB2 VB3 VB4 VG4

* power-down inverter
XMI1  PDB PD  VDD VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMI2  PDB PD  VSS VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* constant-gm core, 15.6 uA per branch
* K = 4 with RB of 6.2 kohm puts gm of MN1 near 1/RB. L of 0.5 um keeps
* the loop out of short-channel effects while staying close to the stages.
XMN1  NG  NG  VSS VSS  sg13_lv_nmos w=2u   l=0.5u  ng=1
XMN2  PG  NG  SB  VSS  sg13_lv_nmos w=2u   l=0.5u  ng=1 m=4
XRB   SB  VSS VSS      rppd         w=1u   l=23.9u b=0
XMP1  PG  PG  VDD VDD  sg13_lv_pmos w=8u   l=0.5u  ng=1
XMP2  NG  PG  VDD VDD  sg13_lv_pmos w=8u   l=0.5u  ng=1

* start-up
* XMS3 senses NG and holds SU low once the loop runs, so XMS1 is off and
* only the 1.7 uA of the long pull-up XMS2 remains.
XMS1  PG  SU  VSS VSS  sg13_lv_nmos w=1u   l=0.5u  ng=1
XMS2  SU  PD  VDD VDD  sg13_lv_pmos w=0.5u l=10u   ng=1
XMS3  SU  NG  VSS VSS  sg13_lv_nmos w=2u   l=0.5u  ng=1
XMS4  SU  PD  VSS VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* power-down clamps on the loop
XMD1  PG  PDB VDD VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMD2  NG  PD  VSS VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

* VB1 replica, 1/64 of M1
* Width trimmed above 1 um to cancel the narrow-width shift against the
* 2 um fingers of M1. XRS1 is 64 x 5.33 ohm, the DC resistance of the drawn
* Ls, so M1's source and the replica's sit at the same voltage. It is rsil
* because its 3100 ppm/K follows the coil metal's 3800 ppm/K, where rppd's
* 170 ppm/K would starve M1 by some 7 percent at 85 C.
XMP3  R1  PG  VDD VDD  sg13_lv_pmos w=8u   l=0.5u  ng=1 m=4
XMR1  R1  R1  S1  VSS  sg13_lv_nmos w=1.11u l=0.13u ng=1
XRS1  S1  VSS VSS      rsil         w=1u   l=48.4u b=0

* VB2 replica, one mirror unit and a supply branch
* M2's VDS is VDD less VGS3, so its IM3 null moves with the supply (near
* 18 uA/um at 1.08 V and 27 uA/um at 1.2 V, at either temperature).
* XRV2 adds (VDD - VB2) / 32 kohm to the mirror unit, so M2's current
* follows the supply more than the temperature: 25, 20, 15 and 30 uA/um
* at tt, ss_hot_low, ss_cold_low and ff_cold_high. XMC2 cascodes the
* replica at the low supply only, so M2 carries some 30 times the replica
* current.
XMP4  R2  PG  VDD VDD  sg13_lv_pmos w=8u   l=0.5u  ng=1

* supply branch, 32 kohm
* At 27 kohm M2 sat on its IM3 null at 1.32 V, where the fifth-order
* products of the -30 dBm two-tone set the IM3 and its slope left 2.5 to
* 3.5 dB per dB (design notes, section 27). XMV2 opens the branch in
* power-down.
XMV2  RV  PD  VDD VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XRV2  RV  R2  VSS      rppd         w=0.5u l=62u   b=0
XMC2  R2  VB3 Y2  VSS  sg13_lv_nmos w=1.79u l=0.13u ng=1
XMR2  Y2  R2  VSS VSS  sg13_lv_nmos w=1.49u l=0.13u ng=1

* cascode and follower gate lines
* Both follow the power-down inverter, so they sit at VDD in operation
* and at VSS in power-down. VB3 at VDD gives M2 the most VDS that the
* supply allows, because a tracking stack runs out of supply at the hot,
* low-supply corners. VG4 feeds the follower's gate resistor, so
* power-down turns the follower off.
XRF5  PDB VG4 VSS      rppd         w=0.5u l=19u   b=0
XCF5  VG4 VSS          cap_cmim     w=20u  l=20u

* VB4 replica, 1/48 of M5
XMP6  R4  PG  VDD VDD  sg13_lv_pmos w=8u   l=0.5u  ng=1 m=4
XMR4  R4  R4  VSS VSS  sg13_lv_nmos w=2u   l=0.3u  ng=1

* line filters, corners of 1.6 to 2 MHz
* The stage decoupling is part of each filter. The time constants stay
* near 100 ns so that the supply current settles within 1 us of release.
XRF1  R1  VB1 VSS      rppd         w=0.5u l=11u   b=0
XRF2  R2  VB2 VSS      rppd         w=0.5u l=38u   b=0
XRF3  PDB VB3 VSS      rppd         w=0.5u l=38u   b=0
XRF4  R4  VB4 VSS      rppd         w=0.5u l=48u   b=0
XCF1  VB1 VSS          cap_cmim     w=32u  l=32u
XCF2  VB2 VSS          cap_cmim     w=40u  l=40u
XCF3  VB3 VSS          cap_cmim     w=40u  l=40u
XCF4  VB4 VSS          cap_cmim     w=40u  l=40u

* power-down clamps on the lines
XMD3  VB1 PD  VSS VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XMD4  VB2 PD  VSS VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XMD5  VB3 PD  VSS VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XMD6  VB4 PD  VSS VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

.ends lna_bias
