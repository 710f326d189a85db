ELVON ac: gain, ripple and input match, 1 to 10 GHz
* ---------------------------------------------------------------------------
* ac.sp   small-signal gain and S11 of the whole LNA
* ---------------------------------------------------------------------------

.include ../cells/elvon_core.spice
.include ../cells/elvon_lna.spice

* supply and power-down
VDD   vdd 0 {vdd}
VPD   pd  0 0

* source: 1 V AC behind 50 ohm, DC block, pad
VS    vs   0    dc 0 ac 1
RS    vs   port 50
CBLK  port rfin 10n
CPAD  rfin 0    150f

XDUT  vdd 0 rfin rfpin pd elvon_lna

* RFOUT wire from the IP's pin to the mixer input, as the configuration has it
XOUTW rfpin rfout rfout_wire

* mixer input
XCL   rfout 0   cap_cmim w=10u l=10u
XRL   rfout 0 0 rppd w=0.5u l=3.6u b=0

.control
op
write op.raw vdd#branch l.xdut.xls.xl.lmain#branch
ac lin 181 1e9 10e9
write ac.raw v(port) v(rfout) v(rfin) v(xdut.xcore.d1) v(xdut.xcore.d3)
.endc

.end
