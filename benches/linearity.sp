ELVON linearity: two tones at 3.95 and 4.05 GHz, -35 dBm each
* ---------------------------------------------------------------------------
* linearity.sp   two-tone IIP3 and IM3 from the operating point
* ---------------------------------------------------------------------------

.include ../cells/elvon_core.spice
.include ../cells/elvon_lna.spice

* supply and power-down
VDD   vdd 0 {vdd}
VPD   pd  0 0

* two tones, -35 dBm available from 50 ohm each (11.25 mV open-circuit)
* All products up to third order fall on a 50 MHz grid, so the 20 ns
* window after 10 ns holds a whole number of periods of each.
VS1   vs   mid  dc 0 sin(0 11.247m 3.95e9)
VS2   mid  0    dc 0 sin(0 11.247m 4.05e9)
RS    vs   port 50
CBLK  port rfin 10n
CPAD  rfin 0    150f

XDUT  vdd 0 rfin rfout pd elvon_lna

* mixer input
XCL   rfout 0   cap_cmim w=10u l=10u
XRL   rfout 0 0 rppd w=0.5u l=3.6u b=0

.control
op
write op.raw vdd#branch
save v(vs) v(rfout) v(xdut.xcore.d1) v(xdut.xcore.d3)
tran 2p 30n
write lin.raw v(vs) v(rfout) v(xdut.xcore.d1) v(xdut.xcore.d3)
.endc

.end
