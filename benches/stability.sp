ELVON stability: two-port S-parameters, 100 MHz to 20 GHz
* ---------------------------------------------------------------------------
* stability.sp   Rollett K and delta with the mixer load inside
* ---------------------------------------------------------------------------

.include ../cells/elvon_core.spice
.include ../cells/elvon_lna.spice

* supply and power-down
VDD   vdd 0 {vdd}
VPD   pd  0 0

* ports, DC-blocked
* A 50 ohm port held at 0 V on RFOUT would pull the follower's bias, so
* both ports see the LNA through 10 nF (0.16 ohm at 100 MHz).
VP1   p1   0 dc 0 ac 1 portnum 1 z0 50
CB1   p1   rfin 10n
CPAD  rfin 0    150f
VP2   p2   0 dc 0 ac 1 portnum 2 z0 50
CB2   p2   rfout 10n

XDUT  vdd 0 rfin rfpin pd elvon_lna

* RFOUT wire from the IP's pin to the mixer input, as the configuration has it
XOUTW rfpin rfout rfout_wire

* mixer input, inside the two-port
XCL   rfout 0   cap_cmim w=10u l=10u
XRL   rfout 0 0 rppd w=0.5u l=3.6u b=0

.control
op
write op.raw vdd#branch
sp dec 40 100e6 20e9
write sp.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc

.end
