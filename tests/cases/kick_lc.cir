ELVON kick test: 4 GHz parallel RLC rung by a charge pulse
* ---------------------------------------------------------------------------
* kick_lc.cir   kicked 4 GHz tank, a weak kick and the twin without one
* ---------------------------------------------------------------------------

* f0 = 1/(2 pi sqrt(LC)) = 4.00 GHz and Q = R sqrt(C/L) = 25.0, so the
* envelope decays with 2 R C = 1.99 ns. The bias source drifts the tank's
* node by 10 mV over some 50 ns, like an operating point still settling,
* and its turn-on at zero rings the tank a little in every run.
.param kick_charge = 5f

vbias   bias   0      exp(0 10m 0 50n 1u 50n)
ltank   bias   tank   1n
ctank   tank   0      1.58p
rtank   tank   0      630

* charge in a 20 ps pulse at 1 ns
ikick   0      tank   pulse(0 {kick_charge / 20p} 1n 5p 5p 15p)

.options method=trap
.control
set num_threads=1
set filetype=binary
tran 2p 12n 0 2p
write kick.raw v(tank)

* a kick too weak to stand 20 dB over the twin's floor
alterparam kick_charge = 0.03f
reset
tran 2p 12n 0 2p
write kick_weak.raw v(tank)

alterparam kick_charge = 0
reset
tran 2p 12n 0 2p
write twin.raw v(tank)
.endc
.end
