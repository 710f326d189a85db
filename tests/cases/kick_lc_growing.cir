ELVON kick test: 4 GHz tank with a net negative conductance
* ---------------------------------------------------------------------------
* kick_lc_growing.cir   kicked tank that grows slowly, and its twin
* ---------------------------------------------------------------------------

* The tank of kick_lc.cir with gneg across it. The net conductance is
* 1/630 - 1.788m = -0.2007 mS, so the envelope grows with 2 C / 0.2007 mS
* = 15.7 ns.
.param kick_charge = 5f

vbias   bias   0      exp(0 10m 0 50n 1u 50n)
ltank   bias   tank   1n
ctank   tank   0      1.58p
rtank   tank   0      630
gneg    tank   0      tank   0      -1.788m

* charge in a 20 ps pulse at 1 ns
ikick   0      tank   pulse(0 {kick_charge / 20p} 1n 5p 5p 15p)

.options method=trap
.control
set num_threads=1
set filetype=binary
tran 2p 12n 0 2p
write kick.raw v(tank)

alterparam kick_charge = 0
reset
tran 2p 12n 0 2p
write twin.raw v(tank)
.endc
.end
