* ---------------------------------------------------------------------------
* inductor_q.cir   impedance of the 5 nH inductor model
* ---------------------------------------------------------------------------

.include ../../cells/inductor_q10.spice

iin     0      a      dc 0 ac 1
xl      a      0      inductor_q10 l=5n

.control
set num_threads=1
set filetype=binary
ac lin 20 3.1e9 5.0e9
write zq.raw v(a)
.endc
.end
