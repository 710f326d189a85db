ELVON noise: noise figure from 3.1 to 5.0 GHz, 50 ohm source at 290 K
* ---------------------------------------------------------------------------
* noise.sp   noise figure of the whole LNA and a resistor check
* ---------------------------------------------------------------------------

.include ../cells/elvon_core.spice
.include ../cells/elvon_lna.spice

* supply and power-down
VDD   vdd 0 {vdd}
VPD   pd  0 0

* source at 290 K, so the figure is the standard one at every corner
* ngspice 45 takes an instance temp as an offset from 27 C, whatever the
* circuit temperature: temp=-10.15 gives 16.85 C. The twin RTS below
* proves it in every run, so a fixed simulator cannot shift the figure.
VS    vs   0    dc 0 ac 1
RS    vs   port 50 temp=-10.15
CBLK  port rfin 10n
CPAD  rfin 0    150f

XDUT  vdd 0 rfin rfpin pd elvon_lna

* RFOUT wire from the IP's pin to the mixer input, as the configuration has it
XOUTW rfpin rfout rfout_wire

* mixer input
XCL   rfout 0   cap_cmim w=10u l=10u
XRL   rfout 0 0 rppd w=0.5u l=3.6u b=0

* resistor check: an rppd alone against 4kTR
IRN   0  rn   dc 0 ac 1
XRN   rn 0 0  rppd w=0.5u l=3.6u b=0

* source twin: RS's instance temperature, alone
ITS   0  ts   dc 0 ac 1
RTS   ts 0    50 temp=-10.15

.control
op
write op.raw vdd#branch

noise v(rfout) vs lin 39 3.1e9 5.0e9
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum

ac lin 2 1e6 2e6
write rac.raw v(rn)
noise v(rn) irn lin 2 1e6 2e6
setplot noise3
write rnoise.raw onoise_spectrum

noise v(ts) its lin 2 1e6 2e6
setplot noise5
write snoise.raw onoise_spectrum
.endc

.end
