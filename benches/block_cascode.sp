ELVON block_cascode: stagger peak of lna_cascode between its real bias, first stage and follower
* ---------------------------------------------------------------------------
* block_cascode.sp   gain peak of the cascode stage
* ---------------------------------------------------------------------------

.include ../cells/lna_bias.spice
.include ../cells/lna_cg.spice
.include ../cells/lna_follower.spice

* supply and power-down
VDD   vdd 0 {vdd}
VPD   pd  0 0

* source: 1 V AC behind 50 ohm, DC block, pad
VS    vs   0       dc 0 ac 1
RS    vs   port    50
CBLK  port rfin    10n
CPAD  rfin 0       150f

* stage 1 with its source inductor and load, as in elvon_lna
XLS   rfin 0       coil_ls
XL1   vdd  ld1     coil_l1
XCG   vdd 0 rfin d1 ld1 vb1        lna_cg

* stage under test
XL2   vdd  ld2     coil_l2
XDUT  vdd 0 d1 d3 ld2 vb2 vb3      lna_cascode

* follower and mixer input
XFOL  vdd 0 d3 rfout vb4 vg4       lna_follower
XCL   rfout 0      cap_cmim w=10u l=10u
XRL   rfout 0 0    rppd w=0.5u l=3.6u b=0

* bias
XBIAS vdd 0 pd vb1 vb2 vb3 vb4 vg4 lna_bias

* wire estimates of elvon_lna on the nets of the stage
XWD1  d1   0       cparasitic c=20f
XWD3  d3   0       cparasitic c=15f
XWLD2 ld2  0       cparasitic c=10f
XWB2  vb2  0       cparasitic c=20f
XWB3  vb3  0       cparasitic c=20f

* The constant-gm loop also has a zero-current state. These are the values
* read off the tt transient of the startup bench, under this deck's names.
.nodeset v(xbias.ng)=0.44 v(xbias.pg)=0.69 v(xbias.su)=0

* A dead bias prints the supply current and no peak. A peak at either end
* of the 10 MHz sweep is no peak and is not printed either.
.control
op
let idd_ma = -1000 * vdd#branch
echo "idd_ma = $&idd_ma"
if idd_ma > 2
  ac lin 701 2e9 9e9
  let stage_db = db(v(d3) / v(d1))
  let peak_db = vecmax(stage_db)
  let last = length(stage_db) - 1
  let top = 0
  let index = 0
  while index <= last
    if stage_db[index] >= peak_db
      let top = index
    end
    let index = index + 1
  end
  if top > 0 and top < last
    let peak_ghz = real(frequency[top]) / 1e9
    echo "peak_db = $&peak_db"
    echo "peak_ghz = $&peak_ghz"
  end
end
.endc

.end
