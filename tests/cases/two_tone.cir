* ---------------------------------------------------------------------------
* two_tone.cir   two tones through a chain with one cubic stage
* ---------------------------------------------------------------------------

* The source is matched, so rfin carries half the open-circuit tones. d1 is
* a linear gain of 8, d3 a cubic 1.0 x - 0.5 x^3 of d1, and rfout 0.7 times
* d3. Input intercept: x = sqrt(4/3 * 1.0/0.5) at d1, so 0.2041 V peak at
* rfin and -3.80 dBm from 50 ohm. Tests add a fifth-order term by editing
* the d3 line.

* supply, 5 mA
vdd     vdd    0      dc 1.2
rbias   vdd    0      240

* two tones, -40 dBm available each, then -30 dBm
vs1     vs     mid    dc 0 sin(0 6.3246m 3.95e9)
vs2     mid    0      dc 0 sin(0 6.3246m 4.05e9)
rs      vs     rfin   50
rin     rfin   0      50

xdut    rfin   rfout  chain

.subckt chain rfin rfout
bd1     d1     0      v = 8 * v(rfin)
bd3     d3     0      v = v(d1) - 0.5 * v(d1) * v(d1) * v(d1)
bout    rfout  0      v = 0.7 * v(d3)
.ends chain

.control
set num_threads=1
set filetype=binary
op
write op.raw
tran 2p 30n 0 2p
write lin_low.raw v(vs) v(rfout) v(xdut.d1) v(xdut.d3)
alter @vs1[sin] = [ 0 20m 3.95e9 ]
alter @vs2[sin] = [ 0 20m 4.05e9 ]
tran 2p 30n 0 2p
write lin_high.raw v(vs) v(rfout) v(xdut.d1) v(xdut.d3)
.endc
.end
