* ---------------------------------------------------------------------------
* amplifier_sp.cir   feedback transconductance stage for the sp analysis
* ---------------------------------------------------------------------------

* supply, 5 mA
vdd     vdd    0      dc 1.2
rbias   vdd    0      240

* ports
vport1  in  0      dc 0 ac 1 portnum 1 z0 50
vport2  out  0      dc 0 ac 0 portnum 2 z0 50

* stage, 50 mS into 200 ohm with a parallel RC feedback arm
rin     in     0      100
gm      out    0      in 0 50m
rout    out    0      200
rfb     in     out    2k
cfb     in     out    20f

.control
set num_threads=1
set filetype=binary
op
write op.raw
sp lin 200 100e6 20e9
write sp.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
