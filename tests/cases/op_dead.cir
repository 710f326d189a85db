* ---------------------------------------------------------------------------
* op_dead.cir   operating point of a bias stuck at zero current
* ---------------------------------------------------------------------------

vdd     vdd    0      dc 1.2
rleak   vdd    0      1.2meg

* a dead bias leaves the source coil without current
xdut    s      dead_stage

.subckt dead_stage s
rpull   s      0      1k
xls     s      0      source_coil
.ends dead_stage

.subckt source_coil a b
xl      a      b      coil_core
.ends source_coil

.subckt coil_core a b
lmain   a      b      1n
.ends coil_core

.control
set num_threads=1
set filetype=binary
op
write op.raw
.endc
.end
