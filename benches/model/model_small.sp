ELVON model: AC and noise of the Verilog-A model
* ---------------------------------------------------------------------------
* model_small.sp   gain and noise figure of the fitted model
* ---------------------------------------------------------------------------

.include header.spice
.include model_card.spice

* source at 290 K, DC block, pad
VS    vs   0    dc 0 ac 1
RS    vs   port 50 temp=-10.15
CBLK  port rfin 10n
CPAD  rfin 0    150f

NDUT  rfin rfout elvon_fit

* mixer input
XCL   rfout 0   cap_cmim w=10u l=10u
XRL   rfout 0 0 rppd w=0.5u l=3.6u b=0

.control
pre_osdi elvon_lna.osdi
op
ac lin 181 1e9 10e9
write model_ac.raw v(port) v(rfout) v(rfin)
noise v(rfout) vs lin 39 3.1e9 5.0e9
setplot previous
write model_noise.raw inoise_spectrum
.endc

.end
