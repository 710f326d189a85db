* ---------------------------------------------------------------------------
* startup.cir   supply ramp and power-down pulse into a switched load
* ---------------------------------------------------------------------------

* The load draws vdd/240 ohm scaled by an enable that follows PD through a
* 1 us RC, plus 1 uA of leakage. After release the current settles to 2
* percent in ln(50) us.
vdd     vdd    0      pwl(0 0 100u 1.2)
vpd     pd     0      pwl(0 0 150u 0 150.01u 1.2 200u 1.2 200.01u 0)

benable target 0      v = 1 - v(pd) / 1.2
rrc     target en     1k
crc     en     0      1n
bload   vdd    0      i = v(en) * v(vdd) / 240
rleak   vdd    0      1.2meg

.control
set num_threads=1
set filetype=binary
tran 0.05u 260u 0 0.05u
write tran.raw i(vdd) v(vdd) v(pd)
.endc
.end
