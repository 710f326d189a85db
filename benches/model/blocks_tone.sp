ELVON model: two-tone run of the four blocks in a chain
* ---------------------------------------------------------------------------
* blocks_tone.sp   each stage's intermodulation at two levels for the fit
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include wires.spice

* supply and power-down
VDD   vdd 0 {vdd}
VPD   pd  0 0

* two tones, -40 dBm available from 50 ohm each, then -30 dBm
VS1   vs   mid  dc 0 sin(0 6.3246m 3.95e9)
VS2   mid  0    dc 0 sin(0 6.3246m 4.05e9)
RS    vs   port 50
CBLK  port rfin 10n
CPAD  rfin 0    150f

* blocks and coils, as in elvon_lna
XLS   rfin 0    coil_ls
XL1   vdd  ld1  coil_l1
XL2   vdd  ld2  coil_l2
XCG   vdd 0 rfin d1 ld1 vb1        lna_cg
XCAS  vdd 0 d1 d3 ld2 vb2 vb3      lna_cascode
XFOL  vdd 0 d3 rfout vb4 vg4       lna_follower
XBIAS vdd 0 pd vb1 vb2 vb3 vb4 vg4 lna_bias

* mixer input
XCL   rfout 0   cap_cmim w=10u l=10u
XRL   rfout 0 0 rppd w=0.5u l=3.6u b=0

.nodeset v(xbias.ng)=0.44 v(xbias.pg)=0.69 v(xbias.su)=0

.control
op
write blocks_tone_op.raw vdd#branch
save v(vs) v(rfin) v(d1) v(d3) v(rfout)
tran 4p 25n
write blocks_tone_low.raw v(vs) v(rfin) v(d1) v(d3) v(rfout)
alter @vs1[sin] = [ 0 20m 3.95e9 ]
alter @vs2[sin] = [ 0 20m 4.05e9 ]
tran 4p 25n
write blocks_tone_high.raw v(vs) v(rfin) v(d1) v(d3) v(rfout)
.endc

.end
