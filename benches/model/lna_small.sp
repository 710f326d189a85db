ELVON model: AC and noise of the whole LNA, for the comparison
* ---------------------------------------------------------------------------
* lna_small.sp   gain and noise figure of the whole LNA
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include elvon_lna.spice

* supply and power-down
VDD   vdd 0 {vdd}
VPD   pd  0 0

* source at 290 K, DC block, pad
VS    vs   0    dc 0 ac 1
RS    vs   port 50 temp=-10.15
CBLK  port rfin 10n
CPAD  rfin 0    150f

XDUT  vdd 0 rfin rfout pd elvon_lna

* mixer input
XCL   rfout 0   cap_cmim w=10u l=10u
XRL   rfout 0 0 rppd w=0.5u l=3.6u b=0

.include nodeset.spice

.control
op
write lna_op.raw vdd#branch
ac lin 181 1e9 10e9
write lna_ac.raw v(port) v(rfout)
noise v(rfout) vs lin 39 3.1e9 5.0e9
setplot previous
write lna_noise.raw inoise_spectrum
.endc

.end
