* ---------------------------------------------------------------------------
* inductor_q.cir   impedance of the 5 nH inductor model
* ---------------------------------------------------------------------------

.include ../../cells/inductor_q10.spice

iin     0      a      dc 0 ac 1
xl      a      0      inductor_q10 l=5n

* the same inductor at a Q of 8
ib      0      b      dc 0 ac 1
xlb     b      0      inductor_q10 l=5n q=8

.control
set num_threads=1
set filetype=binary
ac lin 20 3.1e9 5.0e9
write zq.raw v(a) v(b)
.endc
.end
