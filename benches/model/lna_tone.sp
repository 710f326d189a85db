ELVON model: two-tone run of the whole LNA, for the comparison
* ---------------------------------------------------------------------------
* lna_tone.sp   IIP3 of the whole LNA at 4 GHz, two levels
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include elvon_lna.spice

* supply and power-down
VDD   vdd 0 {vdd}
VPD   pd  0 0

* two tones, -40 dBm available from 50 ohm each, then -30 dBm
VS1   vs   mid  dc 0 sin(0 6.3246m 3.95e9)
VS2   mid  0    dc 0 sin(0 6.3246m 4.05e9)
RS    vs   port 50
CBLK  port rfin 10n
CPAD  rfin 0    150f

XDUT  vdd 0 rfin rfout pd elvon_lna

* mixer input
XCL   rfout 0   cap_cmim w=10u l=10u
XRL   rfout 0 0 rppd w=0.5u l=3.6u b=0

.include nodeset.spice

.control
op
write lna_tone_op.raw vdd#branch
save v(vs) v(rfout)
tran 4p 25n
write lna_tone_low.raw v(vs) v(rfout)
alter @vs1[sin] = [ 0 20m 3.95e9 ]
alter @vs2[sin] = [ 0 20m 4.05e9 ]
tran 4p 25n
write lna_tone_high.raw v(vs) v(rfout)
.endc

.end
