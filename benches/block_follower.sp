ELVON block_follower: gain of lna_follower between the cascode and the mixer input
* ---------------------------------------------------------------------------
* block_follower.sp   gain of the source follower at 4 GHz
* ---------------------------------------------------------------------------

.include ../cells/lna_bias.spice
.include ../cells/lna_cg.spice
.include ../cells/lna_cascode.spice

* supply and power-down
VDD   vdd 0 {vdd}
VPD   pd  0 0

* source: 1 V AC behind 50 ohm, DC block, pad
VS    vs   0       dc 0 ac 1
RS    vs   port    50
CBLK  port rfin    10n
CPAD  rfin 0       150f

* stages 1 and 2 with their inductors, as in elvon_lna
XLS   rfin 0       coil_ls
XL1   vdd  ld1     coil_l1
XL2   vdd  ld2     coil_l2
XCG   vdd 0 rfin d1 ld1 vb1        lna_cg
XCAS  vdd 0 d1 d3 ld2 vb2 vb3      lna_cascode

* follower
XDUT  vdd 0 d3 rfout vb4 vg4       lna_follower

* mixer input
XCL   rfout 0      cap_cmim w=10u l=10u
XRL   rfout 0 0    rppd w=0.5u l=3.6u b=0

* bias
XBIAS vdd 0 pd vb1 vb2 vb3 vb4 vg4 lna_bias

* wire estimates of elvon_lna on the follower nets
XWD3  d3    0      cparasitic c=15f
XWOUT rfout 0      cparasitic c=10f
XWB4  vb4   0      cparasitic c=20f
XWG4  vg4   0      cparasitic c=20f

* The constant-gm loop also has a zero-current state. These are the values
* read off the tt transient of the startup bench, under this deck's names.
.nodeset v(xbias.ng)=0.44 v(xbias.pg)=0.69 v(xbias.su)=0

* A dead bias prints the supply current and no gain.
.control
op
let idd_ma = -1000 * vdd#branch
echo "idd_ma = $&idd_ma"
if idd_ma > 2
  ac lin 1 4e9 4e9
  let gain_db = db(v(rfout) / v(d3))
  echo "gain_db = $&gain_db"
end
.endc

.end
