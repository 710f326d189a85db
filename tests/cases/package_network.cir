* ---------------------------------------------------------------------------
* package_network.cir   RL network with its source on a board behind a bond
* ---------------------------------------------------------------------------

* The network of rl_network.cir on a die whose ground is node 0, and the
* source on a board whose ground reaches the die through 0.3 nH and 0.1 ohm.
* Every resistor is at 290 K.
.options temp=16.85

* supply, 5 mA
vdd     vdd    0      dc 1.2
rbias   vdd    0      240

* board ground and bond
lbond   board  bond   0.3n
rbond   bond   0      0.1

* signal path
vs      vs     board  dc 0 ac 1
rs      vs     port   50
r1      port   a      20
r2      a      0      100
l1      a      rfout  2n
rload   rfout  0      50 noisy=0

* resistor under test for the noise ratio, 1 A AC into 1 kohm at 85 C
iin     0      rn     dc 0 ac 1
rtest   rn     0      1k dtemp=68.15

* twin of the source resistor, at the circuit's 290 K
its     0      ts     dc 0 ac 1
rts     ts     0      50

.control
set num_threads=1
set filetype=binary
op
write op.raw
ac lin 221 2e9 6.4e9
write ac.raw v(port) v(board) v(rfout)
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
.endc
.end
