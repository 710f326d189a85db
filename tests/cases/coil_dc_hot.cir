ELVON coil test: inductor2 DC resistance at 85 C
* ---------------------------------------------------------------------------
* coil_dc_hot.cir   DC resistance of the reference coil at 85 C
* ---------------------------------------------------------------------------

.include ../../cells/inductor2.spice
.temp 85

* 1 A, so v(a) reads the resistance
idc     0      a      dc 1
xl      a      0      inductor2 w=4u s=2.1u d=160u nr_r=6

.control
set num_threads=1
set filetype=binary
op
write op.raw
.endc
.end
