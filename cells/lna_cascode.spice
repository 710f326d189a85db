* ---------------------------------------------------------------------------
* lna_cascode.spice   cascode second stage, tuned high
* ---------------------------------------------------------------------------

.subckt lna_cascode VDD VSS IN OUT LD2 VB2 VB3

* interstage coupling, 1.0 pF
XCC   IN G2 cap_cmim w=26u l=26u

* gate feed from VB2, 700 ohm
* Also the damping of the stage-1 tank: with L1 it sets the Q near 1.4 that
* spreads the low peak over the band. VB2 is held at AC ground below.
XRB   VB2 G2 VSS     rppd w=1u l=2.4u b=0
XCB1  VB2 VSS        cap_cmim w=30u l=30u
XCB2  VB2 VSS        cap_cmim w=30u l=30u

* CS device M2, 40 um at 0.98 mA
XM2a  S3 G2 VSS VSS  sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XM2b  S3 G2 VSS VSS  sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XM2c  S3 G2 VSS VSS  sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XM2d  S3 G2 VSS VSS  sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XM2e  S3 G2 VSS VSS  sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1

* cascode M3, 48 um
* Wide enough to keep M2 out of triode at the hot corners, narrow enough
* that its source capacitance passes little of the distortion on S3 to D3.
XM3a  OUT VB3 S3 VSS sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XM3b  OUT VB3 S3 VSS sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XM3c  OUT VB3 S3 VSS sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XM3d  OUT VB3 S3 VSS sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XM3e  OUT VB3 S3 VSS sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XM3f  OUT VB3 S3 VSS sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
XCB3  VB3 VSS        cap_cmim w=30u l=30u
XCB4  VB3 VSS        cap_cmim w=30u l=30u

* load resistor, 80 ohm
XR2   OUT LD2 VSS    rppd w=10u l=2.8u b=0

* equaliser tank capacitance, none drawn
* The follower's wide M4 puts some 50 fF on D3, which sets the cascode
* peak near 5.2 GHz with L2 in place of a 65 fF capacitor here.

.ends lna_cascode
