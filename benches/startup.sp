ELVON startup: supply ramp, power-down and release of the bias
* ---------------------------------------------------------------------------
* startup.sp   bias start-up, power-down current and supply power
* ---------------------------------------------------------------------------

.include ../cells/elvon_core.spice
.include ../cells/elvon_lna.spice

* supply ramp of 100 us; PD pulse from 150 to 200 us
VDD   vdd 0 pwl(0 0 100u {vdd})
VPD   pd  0 pwl(0 0 150u 0 150.1u {vdd} 200u {vdd} 200.1u 0)

* quiet source
RS    0    port 50
CBLK  port rfin 10n
CPAD  rfin 0    150f

XDUT  vdd 0 rfin rfpin pd elvon_lna

* RFOUT wire from the IP's pin to the mixer input, as the configuration has it
XOUTW rfpin rfout rfout_wire

* mixer input
XCL   rfout 0   cap_cmim w=10u l=10u
XRL   rfout 0 0 rppd w=0.5u l=3.6u b=0

* The power-down edge takes the follower and cascode gates down together,
* and the default truncation tolerance then stalls at a 1e-20 s step.
.option method=gear reltol=1e-4 trtol=1

.control
save v(vdd) v(pd) vdd#branch
tran 10n 260u 0 20n
write tran.raw v(vdd) v(pd) vdd#branch
.endc

.end
