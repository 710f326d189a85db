ELVON coil test: impedance of three inductor2 geometries
* ---------------------------------------------------------------------------
* coil_reference.cir   impedance of inductor2 coils, one end grounded
* ---------------------------------------------------------------------------

.include ../../cells/inductor2.spice

* reference coil, 6 turns
iref    0      ref    dc 0 ac 1
xref    ref    0      inductor2 w=4u s=2.1u d=160u nr_r=6

* one turn more
iturns  0      turns  dc 0 ac 1
xturns  turns  0      inductor2 w=4u s=2.1u d=160u nr_r=7

* wider strip
iwide   0      wide   dc 0 ac 1
xwide   wide   0      inductor2 w=6u s=2.1u d=160u nr_r=6

.control
set num_threads=1
set filetype=binary
ac lin 400 0.05e9 20e9
write z.raw v(ref) v(turns) v(wide)
.endc
.end
