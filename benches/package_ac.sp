ELVON package ac: gain, S11 and noise figure in the nominal package
* ---------------------------------------------------------------------------
* package_ac.sp   small-signal rows with 1 nH on VDD and 0.3 nH on VSS
* ---------------------------------------------------------------------------

.include ../cells/elvon_core.spice
.include ../cells/elvon_lna.spice
.include package.spice

* supply on the board, nominal bonds to the die
.param bond_vdd = 1n
.param bond_vss = 0.3n
VDD   vddb board {vdd}
XPKG  vddb board vdd 0 package
VPD   pd   0     0

* source on the board at 290 K, pad on the die
* ngspice 45 takes an instance temp as an offset from 27 C, so -10.15
* gives 16.85 C; the twin RTS below proves it in every run.
VS    vs   board dc 0 ac 1
RS    vs   port  50 temp=-10.15
CBLK  port rfin  10n
CPAD  rfin 0     150f

XDUT  vdd 0 rfin rfpin pd elvon_lna

* RFOUT wire from the IP's pin to the mixer input, as the configuration has it
XOUTW rfpin rfout rfout_wire

* mixer input on the die
XCL   rfout 0    cap_cmim w=10u l=10u
XRL   rfout 0 0  rppd w=0.5u l=3.6u b=0

* resistor check: an rppd alone against 4kTR
IRN   0  rn   dc 0 ac 1
XRN   rn 0 0  rppd w=0.5u l=3.6u b=0

* source twin: RS's instance temperature, alone
ITS   0  ts   dc 0 ac 1
RTS   ts 0    50 temp=-10.15

.control
op
write op.raw vdd#branch

ac lin 181 1e9 10e9
write ac.raw v(port) v(board) v(rfout) v(rfin)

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
