ELVON coil test: inductor2 output noise against 4kT Re(Z)
* ---------------------------------------------------------------------------
* coil_noise.cir   output noise and impedance of the reference coil
* ---------------------------------------------------------------------------

.include ../../cells/inductor2.spice

iin     0      a      dc 0 ac 1
xl      a      0      inductor2 w=4u s=2.1u d=160u nr_r=6

.control
set num_threads=1
set filetype=binary
ac lin 20 3.1e9 5.0e9
write z.raw v(a)
noise v(a) iin lin 20 3.1e9 5.0e9
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
