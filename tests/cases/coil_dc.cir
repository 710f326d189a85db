ELVON coil test: inductor2 DC resistance at 27 C
* ---------------------------------------------------------------------------
* coil_dc.cir   DC resistance of the reference coil at 27 C
* ---------------------------------------------------------------------------

.include ../../cells/inductor2.spice
.temp 27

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
