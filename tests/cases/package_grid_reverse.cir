* ---------------------------------------------------------------------------
* package_grid_reverse.cir   feedback stage stepped over the bond grid
* ---------------------------------------------------------------------------

* The stage of amplifier_sp.cir with its feedback capacitance set by the
* bonds. The capacitance shrinks with each bond, so K is least with no bonds.
.param bond_vdd = 0
.param bond_vss = 0

* supply, 5 mA
vdd     vdd    0      dc 1.2
rbias   vdd    0      240

* ports
vport1  in     0      dc 0 ac 1 portnum 1 z0 50
vport2  out    0      dc 0 ac 0 portnum 2 z0 50

* stage
rin     in     0      100
gm      out    0      in 0 50m
rout    out    0      200
rfb     in     out    2k
cfb     in     out    {20f * (1 + 0.8 * (1n - bond_vdd) / 1n + (0.3n - bond_vss) / 0.3n)}

.control
set num_threads=1
set filetype=binary
op
write op.raw
foreach vb 0 0.25n 0.5n 1n
  foreach gb 0 0.15n 0.3n
    alterparam bond_vdd = $vb
    alterparam bond_vss = $gb
    reset
    sp lin 100 100e6 20e9
    write sp_vdd_{$vb}_vss_{$gb}.raw s_1_1 s_1_2 s_2_1 s_2_2
  end
end
.endc
.end
