* ---------------------------------------------------------------------------
* op_dead.cir   operating point of a bias stuck at zero current
* ---------------------------------------------------------------------------

vdd     vdd    0      dc 1.2
rleak   vdd    0      1.2meg

.control
set num_threads=1
set filetype=binary
op
write op.raw
.endc
.end
