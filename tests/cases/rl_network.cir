* ---------------------------------------------------------------------------
* rl_network.cir   lossy RL two-port with closed-form gain and noise
* ---------------------------------------------------------------------------

* Every resistor is at 290 K, so the noise figure is the available loss.
* The load is noiseless because the figure is defined with a noise-free
* receiver.
.options temp=16.85

* supply, 5 mA
vdd     vdd    0      dc 1.2
rbias   vdd    0      240

* signal path
vs      vs     0      dc 0 ac 1 sin(0 6.32456m 4g)
rs      vs     port   50
r1      port   a      20
r2      a      0      100
l1      a      rfout  2n
rload   rfout  0      50 noisy=0

* resistor under test for the noise ratio, 1 A AC into 1 kohm at 85 C
* ngspice 45 runs the noise of a resistor with instance temp=T at T + 27 C,
* so the offset from the circuit temperature is given with dtemp instead.
iin     0      rn     dc 0 ac 1
rtest   rn     0      1k dtemp=68.15

* staggered pair for the stage peaks, transconductors into parallel RLC
* tanks; each stage gain peaks exactly at its tank's resonance
vst     rfin   0      dc 0 ac 1
xdut    rfin   stages

.subckt stages rfin
g1      0      d1     rfin   0    10m
r1      d1     0      500    noisy=0
l1      d1     0      2n
c1      d1     0      1.163p
g2      0      d3     d1     0    10m
r2      d3     0      300    noisy=0
l2      d3     0      1n
c2      d3     0      1.147p

* source coil carrying a 4 mA stand-in for M1, as the benches read it
im1     0      s      dc 4m
xls     s      0      source_coil
.ends stages

.subckt source_coil a b
xl      a      b      coil_core
.ends source_coil

.subckt coil_core a b
lmain   a      b      1n
.ends coil_core

* twin of the source resistor, at the circuit's 290 K
its     0      ts     dc 0 ac 1
rts     ts     0      50

.control
set num_threads=1
set filetype=binary
op
write op.raw
ac lin 221 2e9 6.4e9
write ac.raw v(port) v(rfout) v(rfin) v(xdut.d1) v(xdut.d3)
noise v(rfout) vs lin 221 2e9 6.4e9
setplot previous
write noise.raw
ac lin 3 1e6 3e6
write rac.raw v(rn)
noise v(rn) iin lin 3 1e6 3e6
setplot previous
write rnoise.raw
noise v(ts) its lin 3 1e6 3e6
setplot previous
write snoise.raw
tran 2p 20n 0 2p
write fn.raw v(vs) v(rfout)
.endc
.end
