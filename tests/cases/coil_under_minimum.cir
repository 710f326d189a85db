ELVON coil test: inductor2 with d under the PCell minimum
* ---------------------------------------------------------------------------
* coil_under_minimum.cir   inductor2 inside the PCell's minimum diameter
* ---------------------------------------------------------------------------

.include ../../cells/inductor2.spice

* the PCell's minimum is 71.7 um at this width and space
idc     0      a      dc 1
xl      a      0      inductor2 w=4u s=2.1u d=40u nr_r=6

.control
set num_threads=1
set filetype=binary
op
print v(a)
write op.raw
.endc
.end
