ELVON coil test: inductor2 with nr_r = 0
* ---------------------------------------------------------------------------
* coil_turns_zero.cir   inductor2 with no turns must stop the run
* ---------------------------------------------------------------------------

.include ../../cells/inductor2.spice

idc     0      a      dc 1
xl      a      0      inductor2 w=4u s=2.1u d=160u nr_r=0

.control
set num_threads=1
set filetype=binary
op
print v(a)
write op.raw
.endc
.end
