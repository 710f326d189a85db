ELVON function: a -40 dBm 4 GHz tone through the whole LNA
* ---------------------------------------------------------------------------
* function.sp   large-signal gain from the operating point
* ---------------------------------------------------------------------------

.include ../cells/elvon_core.spice
.include ../cells/elvon_lna.spice

* supply and power-down
VDD   vdd 0 {vdd}
VPD   pd  0 0

* -40 dBm available from 50 ohm is 6.32 mV peak open-circuit
VS    vs   0    dc 0 sin(0 6.325m 4e9)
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
write op.raw vdd#branch
save v(vs) v(rfout)
tran 2p 20n
write fn.raw v(vs) v(rfout)
.endc

.end
