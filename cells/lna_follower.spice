* ---------------------------------------------------------------------------
* lna_follower.spice   source follower into the mixer input
* ---------------------------------------------------------------------------

.subckt lna_follower VDD VSS IN OUT VB4 VG4

* coupling, 1.0 pF
* Against the 0.15 pF of M4's gate, so the follower keeps -3 dB from D3.
XCC   IN G4B cap_cmim w=20u l=34u

* gate bias from VG4, 10 kohm
* VG4 is VDD in operation, so OUT is one VGS below it and M4's VDS equals
* its VGS, and the sink keeps its headroom at the cold, low-supply corner.
* Power-down pulls VG4 low and the follower draws nothing.
XRB   VG4 G4B VSS    rppd w=0.5u l=19u b=0

* gate stopper, 80 ohm
* Kills the negative input resistance of a follower driven from an
* inductive source into a capacitive load. The kit draws rppd no shorter
* than 0.5 um, so the 80 ohm is a wider square.
XRS   G4B G4 VSS     rppd w=2.5u l=0.5u b=0

* follower M4, 192 um at 3.0 mA
* Twice the width that 3.0 mA needs, for a VGS some 50 mV lower. RFOUT then sits higher, which gives M5 its headroom at the
* hot, low-supply corner, and the follower mixes less of the 100 MHz and
* 8 GHz products of M2 on D3 into IM3 (design notes, section 26). Drawn
* as 48 fingers of 4 um, so each instance is two of them.
XM4a  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4b  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4c  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4d  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4e  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4f  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4g  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4h  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4i  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4j  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4k  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4l  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4m  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4n  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4o  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4p  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4q  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4r  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4s  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4t  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4u  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4v  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4w  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
XM4x  VDD G4 OUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1

* current sink M5, 96 um at 3.0 mA
* Wide for a VDSAT near 0.2 V, below the 0.38 V that RFOUT keeps at the
* hot, low-supply corner. L of 0.3 um for ro against the 2 kohm load.
XM5a  OUT VB4 VSS VSS sg13_lv_nmos w=8u l=0.3u ng=4
XM5b  OUT VB4 VSS VSS sg13_lv_nmos w=8u l=0.3u ng=4
XM5c  OUT VB4 VSS VSS sg13_lv_nmos w=8u l=0.3u ng=4
XM5d  OUT VB4 VSS VSS sg13_lv_nmos w=8u l=0.3u ng=4
XM5e  OUT VB4 VSS VSS sg13_lv_nmos w=8u l=0.3u ng=4
XM5f  OUT VB4 VSS VSS sg13_lv_nmos w=8u l=0.3u ng=4
XM5g  OUT VB4 VSS VSS sg13_lv_nmos w=8u l=0.3u ng=4
XM5h  OUT VB4 VSS VSS sg13_lv_nmos w=8u l=0.3u ng=4
XM5i  OUT VB4 VSS VSS sg13_lv_nmos w=8u l=0.3u ng=4
XM5j  OUT VB4 VSS VSS sg13_lv_nmos w=8u l=0.3u ng=4
XM5k  OUT VB4 VSS VSS sg13_lv_nmos w=8u l=0.3u ng=4
XM5l  OUT VB4 VSS VSS sg13_lv_nmos w=8u l=0.3u ng=4
XCB   VB4 VSS        cap_cmim w=30u l=30u

.ends lna_follower
