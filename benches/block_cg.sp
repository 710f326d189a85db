ELVON block_cg: input match of lna_cg between its real bias and next stage
* ---------------------------------------------------------------------------
* block_cg.sp   input match of the common-gate stage
* ---------------------------------------------------------------------------

.include ../cells/lna_bias.spice
.include ../cells/lna_cascode.spice

* supply and power-down
VDD   vdd 0 {vdd}
VPD   pd  0 0

* source: 1 V AC behind 50 ohm, DC block, pad
VS    vs   0       dc 0 ac 1
RS    vs   port    50
CBLK  port rfin    10n
CPAD  rfin 0       150f

* stage 1 with its source coil and load
XLS   rfin 0       coil_ls
XL1   vdd  ld1     coil_l1
XDUT  vdd 0 rfin d1 ld1 vb1        lna_cg

* next stage, as in elvon_lna
XL2   vdd  ld2     coil_l2
XCAS  vdd 0 d1 d3 ld2 vb2 vb3      lna_cascode

* bias
XBIAS vdd 0 pd vb1 vb2 vb3 vb4 vg4 lna_bias

* wire estimates of elvon_lna on the stage-1 nets
XWIN  rfin 0       cparasitic c=10f
XWD1  d1   0       cparasitic c=20f
XWLD1 ld1  0       cparasitic c=10f
XWB1  vb1  0       cparasitic c=20f

* The constant-gm loop also has a zero-current state. These are the values
* read off the tt transient of the startup bench, under this deck's names.
.nodeset v(xbias.ng)=0.44 v(xbias.pg)=0.69 v(xbias.su)=0

* A dead bias prints the supply current and no S11.
.control
op
let idd_ma = -1000 * vdd#branch
echo "idd_ma = $&idd_ma"
if idd_ma > 2
  ac lin 191 3.1e9 5.0e9
  let s11_db = db(2 * v(port) - 1)
  let s11_max_db = vecmax(s11_db)
  echo "s11_max_db = $&s11_max_db"
end
.endc

.end
