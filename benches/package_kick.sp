ELVON package kick: decay of a charge kicked into D1, in the package
* ---------------------------------------------------------------------------
* package_kick.sp   kicks at the grid's extremes and at its least K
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

* ports of the grid's S-parameter runs, as in package_stability.sp
VP1   p1   board dc 0 ac 1 portnum 1 z0 50
CB1   p1   rfin  10n
CPAD  rfin 0     150f

XDUT  vdd 0 rfin rfpin pd elvon_lna

* RFOUT wire from the IP's pin to the mixer input, as the configuration has it
XOUTW rfpin rfout rfout_wire

VP2   p2   0     dc 0 ac 1 portnum 2 z0 50
CB2   p2   rfout 10n
XCL   rfout 0    cap_cmim w=10u l=10u
XRL   rfout 0 0  rppd w=0.5u l=3.6u b=0

* kick: 2 fC into D1 at 1 ns, a 20 ps triangle
* Some 4 mV of first peak at RFOUT, far above the numerical floor and far
* below anything that moves the bias. kick_q = 0 is the twin run.
.param kick_q = 2f
IKICK 0 xdut.xcore.d1 pwl(0 0 1n 0 1.01n {kick_q / 10p} 1.02n 0)

* Trap does not damp the mode that it judges. Gear takes some 4 dB in
* 10 ns off a lossless 4 GHz ring at an 8 ps step.
.options method=trap

.control
op
write op.raw vdd#branch

* least K over the grid, as package_stability.sp finds it
set least_vdd = none
set least_vss = none
set least_k = 1e30
foreach vb 0 0.25n 0.5n 1n
  foreach gb 0 0.15n 0.3n
    alterparam bond_vdd = $vb
    alterparam bond_vss = $gb
    reset
    sp dec 40 100e6 20e9
    write sp_vdd_{$vb}_vss_{$gb}.raw s_1_1 s_1_2 s_2_1 s_2_2
    let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
    let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1))
    let least = vecmin(rollett)
    if least < $least_k
      set least_k = "$&least"
      set least_vdd = "$vb"
      set least_vss = "$gb"
    end
  end
end
echo least K $least_k at bond_vdd $least_vdd bond_vss $least_vss

* kick and twin at each extreme and at the least K
save v(rfout)
foreach vb 0 1n
  foreach gb 0 0.3n
    alterparam bond_vdd = $vb
    alterparam bond_vss = $gb
    alterparam kick_q = 2f
    reset
    tran 4p 12n 0 4p
    write kick_vdd_{$vb}_vss_{$gb}.raw v(rfout)
    alterparam kick_q = 0
    reset
    tran 4p 12n 0 4p
    write twin_vdd_{$vb}_vss_{$gb}.raw v(rfout)
  end
end
alterparam bond_vdd = $least_vdd
alterparam bond_vss = $least_vss
alterparam kick_q = 2f
reset
tran 4p 12n 0 4p
write kick_least_vdd_{$least_vdd}_vss_{$least_vss}.raw v(rfout)
alterparam kick_q = 0
reset
tran 4p 12n 0 4p
write twin_least_vdd_{$least_vdd}_vss_{$least_vss}.raw v(rfout)
.endc

.end
