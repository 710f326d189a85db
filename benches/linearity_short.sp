ELVON linearity, short: two tones at 3.95 and 4.05 GHz, -40 and -30 dBm each
* ---------------------------------------------------------------------------
* linearity_short.sp   two-tone IIP3 at two levels, for mismatch samples
* ---------------------------------------------------------------------------

.include ../cells/elvon_core.spice
.include ../cells/elvon_lna.spice

* supply and power-down
VDD   vdd 0 {vdd}
VPD   pd  0 0

* two tones, -40 dBm available from 50 ohm each (6.3246 mV open-circuit)
* The window is 10 ns after 3 ns. The tones and their IM3 products lie
* 100 MHz apart, which a 10 ns window still resolves.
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
* from v(vs), so an alter that did not take fails the run. The 8 ps step
* and 3 ns settle give the intercepts of a 1 ps step with reltol 1e-4
* and a 10 ns settle to within 0.05 dB at tt and ss_cold_low, at a
* quarter of the main bench's cost.
.control
op
write op.raw vdd#branch
save v(vs) v(rfout)

* -40 dBm a tone
tran 8p 13n
write lin_low.raw v(vs) v(rfout)

* -30 dBm a tone (20 mV open-circuit)
* With the coils' K lines in the deck, a second tran in one session gives
* IM3 that no fresh run gives (-19 dBc at RFOUT where a fresh run gives
* -52.6), so the circuit is read anew before the second level.
reset
alter @vs1[sin] = [ 0 20m 3.95e9 ]
alter @vs2[sin] = [ 0 20m 4.05e9 ]
tran 8p 13n
write lin_high.raw v(vs) v(rfout)
.endc

.end
