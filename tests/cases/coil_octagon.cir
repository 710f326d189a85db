ELVON coil test: kit 2-turn octagon, differential port
* ---------------------------------------------------------------------------
* coil_octagon.cir   2-turn octagon as a floating differential one-port
* ---------------------------------------------------------------------------

.include ../../cells/inductor2.spice

* 1 A into A and out of B, so v(a) - v(b) reads the port impedance
ia      0      a      dc 0 ac 1
ib      b      0      dc 0 ac 1
xl      a      b      inductor2 w=12u s=3u d=200u nr_r=2

.control
set num_threads=1
set filetype=binary
ac lin 4000 10e6 40e9
write z.raw v(a) v(b)
.endc
.end
