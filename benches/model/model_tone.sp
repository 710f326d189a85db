ELVON model: two-tone run of the Verilog-A model
* ---------------------------------------------------------------------------
* model_tone.sp   IIP3 of the fitted model at 4 GHz
* ---------------------------------------------------------------------------

.include header.spice
.include model_card.spice

* two tones, -35 dBm available from 50 ohm each
VS1   vs   mid  dc 0 sin(0 11.247m 3.95e9)
VS2   mid  0    dc 0 sin(0 11.247m 4.05e9)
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
tran 2p 30n
write model_tone.raw v(vs) v(rfout)
.endc

.end
