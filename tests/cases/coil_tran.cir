ELVON coil test: inductor2 at 4 GHz, AC against transient
* ---------------------------------------------------------------------------
* coil_tran.cir   4 GHz sine into the reference coil, AC and transient
* ---------------------------------------------------------------------------

.include ../../cells/inductor2.spice

* 1 mA peak for the transient, 1 A for the AC impedance
iin     0      a      dc 0 ac 1 sin(0 1m 4g)
xl      a      0      inductor2 w=4u s=2.1u d=160u nr_r=6

.control
set num_threads=1
set filetype=binary
ac lin 1 4e9 4e9
write z.raw v(a)
tran 0.25p 12n 0 0.25p
write tran.raw v(a)
.endc
.end
