* ---------------------------------------------------------------------------
* inductor_q.cir   impedance of the lumped 5 nH coil
* ---------------------------------------------------------------------------

.include ../../cells/inductor_q10.spice

* shunt branches left out, so the node reads the series branch alone
iin     0      a      dc 0 ac 1
xl      a      0      inductor_q10 l=5n rdc=3 cox=1e-21 csub=1e-21 cacross=1e-21

* the same coil at a Q of 8
ib      0      b      dc 0 ac 1
xlb     b      0      inductor_q10 l=5n rdc=3 q=8 cox=1e-21 csub=1e-21 cacross=1e-21

.control
set num_threads=1
set filetype=binary
ac lin 20 3.1e9 5.0e9
write zq.raw v(a) v(b)
.endc
.end
