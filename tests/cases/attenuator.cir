* ---------------------------------------------------------------------------
* attenuator.cir   matched 6 dB pi pad at 290 K
* ---------------------------------------------------------------------------

* A pi pad with a voltage ratio of 2 on 50 ohm has shunt arms of 150 ohm and
* a series arm of 37.5 ohm. At 290 K its noise figure equals its loss.
.options temp=16.85

vs      vs     0      dc 0 ac 1
rs      vs     port   50
rshunt1 port   0      150
rseries port   rfout  37.5
rshunt2 rfout  0      150
rload   rfout  0      50 noisy=0

.control
set num_threads=1
set filetype=binary
ac lin 20 3e9 5.2e9
write ac.raw v(port) v(rfout)
noise v(rfout) vs lin 20 3e9 5.2e9
setplot previous
write noise.raw
.endc
.end
