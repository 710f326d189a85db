ELVON model: two-tone run of the Verilog-A model
* ---------------------------------------------------------------------------
* model_tone.sp   IIP3 of the fitted model at 4 GHz, two levels
* ---------------------------------------------------------------------------

.include header.spice
.include model_card.spice

* two tones, -40 dBm available from 50 ohm each, then -30 dBm
VS1   vs   mid  dc 0 sin(0 6.3246m 3.95e9)
VS2   mid  0    dc 0 sin(0 6.3246m 4.05e9)
RS    vs   port 50
CBLK  port rfin 10n
CPAD  rfin 0    150f

NDUT  rfin rfout elvon_fit

* mixer input
XCL   rfout 0   cap_cmim w=10u l=10u
XRL   rfout 0 0 rppd w=0.5u l=3.6u b=0

.control
pre_osdi elvon_lna.osdi
op
tran 4p 25n
write model_tone_low.raw v(vs) v(rfout)
alter @vs1[sin] = [ 0 20m 3.95e9 ]
alter @vs2[sin] = [ 0 20m 4.05e9 ]
tran 4p 25n
write model_tone_high.raw v(vs) v(rfout)
.endc

.end
