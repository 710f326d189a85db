ELVON linearity: two tones at 3.95 and 4.05 GHz, -40 and -30 dBm each
* ---------------------------------------------------------------------------
* linearity.sp   two-tone IIP3 and IM3 slope at two levels
* ---------------------------------------------------------------------------

.include ../cells/elvon_core.spice
.include ../cells/elvon_lna.spice

* supply and power-down
VDD   vdd 0 {vdd}
VPD   pd  0 0

* two tones, -40 dBm available from 50 ohm each (6.3246 mV open-circuit)
* All products up to third order fall on a 50 MHz grid, so the 20 ns
* window after 5 ns holds a whole number of periods of each.
VS1   vs   mid  dc 0 sin(0 6.3246m 3.95e9)
VS2   mid  0    dc 0 sin(0 6.3246m 4.05e9)
RS    vs   port 50
CBLK  port rfin 10n
CPAD  rfin 0    150f

XDUT  vdd 0 rfin rfpin pd elvon_lna

* RFOUT wire from the IP's pin to the mixer input, as the configuration has it
XOUTW rfpin rfout rfout_wire

* mixer input
XCL   rfout 0   cap_cmim w=10u l=10u
XRL   rfout 0 0 rppd w=0.5u l=3.6u b=0

* The second level is set by alter. The post script reads each level back
* from v(vs), so an alter that did not take fails the run. A 4 ps step
* and a 5 ns settle give the intercepts of a 1 ps step with reltol 1e-4
* and a 10 ns settle to within 0.05 dB at tt and ss_cold_low.
.control
op
write op.raw vdd#branch
save v(vs) v(rfout) v(xdut.xcore.d1) v(xdut.xcore.d3)

* -40 dBm a tone
tran 4p 25n
write lin_low.raw v(vs) v(rfout) v(xdut.xcore.d1) v(xdut.xcore.d3)

* -30 dBm a tone (20 mV open-circuit)
* With the coils' K lines in the deck, a second tran in one session gives
* IM3 that no fresh run gives (-19 dBc at RFOUT where a fresh run gives
* -52.6), so the circuit is read anew before the second level.
reset
alter @vs1[sin] = [ 0 20m 3.95e9 ]
alter @vs2[sin] = [ 0 20m 4.05e9 ]
tran 4p 25n
write lin_high.raw v(vs) v(rfout) v(xdut.xcore.d1) v(xdut.xcore.d3)
.endc

.end
