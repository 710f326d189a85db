ELVON package stability: K and delta over the bond grid, 100 MHz to 20 GHz
* ---------------------------------------------------------------------------
* package_stability.sp   two-port across the package, bonds stepped
* ---------------------------------------------------------------------------

.include ../cells/elvon_core.spice
.include ../cells/elvon_lna.spice
.include package.spice

* supply on the board, bonds to the die
.param bond_vdd = 1n
.param bond_vss = 0.3n
VDD   vddb board {vdd}
XPKG  vddb board vdd 0 package
VPD   pd   0     0

* port 1 on the board, DC-blocked, with the pad on the die
VP1   p1   board dc 0 ac 1 portnum 1 z0 50
CB1   p1   rfin  10n
CPAD  rfin 0     150f

XDUT  vdd 0 rfin rfpin pd elvon_lna

* RFOUT wire from the IP's pin to the mixer input, as the configuration has it
XOUTW rfpin rfout rfout_wire

* port 2 across the mixer input on the die
VP2   p2   0     dc 0 ac 1 portnum 2 z0 50
CB2   p2   rfout 10n
XCL   rfout 0    cap_cmim w=10u l=10u
XRL   rfout 0 0  rppd w=0.5u l=3.6u b=0

* grid of bonds
* Every combination, since the stability is not monotone in either bond.
* Each point is parsed again by reset, so no state of the last one stays.
.control
op
write op.raw vdd#branch
foreach vb 0 0.25n 0.5n 1n
  foreach gb 0 0.15n 0.3n
    alterparam bond_vdd = $vb
    alterparam bond_vss = $gb
    reset
    sp dec 40 100e6 20e9
    write sp_vdd_{$vb}_vss_{$gb}.raw s_1_1 s_1_2 s_2_1 s_2_2
  end
end
.endc

.end
