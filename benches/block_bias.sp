ELVON block_bias: start-up of lna_bias on power-down release, with its real stages
* ---------------------------------------------------------------------------
* block_bias.sp   start-up of the constant-gm bias
* ---------------------------------------------------------------------------

.include ../cells/lna_bias.spice
.include ../cells/lna_cg.spice
.include ../cells/lna_cascode.spice
.include ../cells/lna_follower.spice

* supplies ramped over 5 us in power-down, released at 10 us
* The bias has a source of its own, so its current is i(VDDB) alone. A
* slow ramp starts the loop through leakage even without the start-up
* branch, but a release from the clamped state does not, so the release is
* the case that proves the start-up.
VDDB  vddb 0 pwl(0 0 5u {vdd})
VDD   vdd  0 pwl(0 0 5u {vdd})
VPD   pd   0 pwl(0 {vdd} 10u {vdd} 10.1u 0)

* quiet source behind the pad
RS    0    port    50
CBLK  port rfin    10n
CPAD  rfin 0       150f

* stages with their inductors, as in elvon_lna
XLS   rfin 0       coil_ls
XL1   vdd  ld1     coil_l1
XL2   vdd  ld2     coil_l2
XCG   vdd 0 rfin d1 ld1 vb1        lna_cg
XCAS  vdd 0 d1 d3 ld2 vb2 vb3      lna_cascode
XFOL  vdd 0 d3 rfout vb4 vg4       lna_follower

* mixer input
XCL   rfout 0      cap_cmim w=10u l=10u
XRL   rfout 0 0    rppd w=0.5u l=3.6u b=0

* bias under test
XDUT  vddb 0 pd vb1 vb2 vb3 vb4 vg4 lna_bias

* wire estimates of elvon_lna on the bias lines
XWB1  vb1  0       cparasitic c=20f
XWB2  vb2  0       cparasitic c=20f
XWB3  vb3  0       cparasitic c=20f
XWB4  vb4  0       cparasitic c=20f
XWG4  vg4  0       cparasitic c=20f

* The constant-gm loop also has a zero-current state. These are the values
* read off the tt transient of the startup bench, under this deck's names.
.nodeset v(xdut.ng)=0.44 v(xdut.pg)=0.69 v(xdut.su)=0

* The default truncation tolerance stalls on the ramp of the stage gates.
.option method=gear reltol=1e-4 trtol=1

* The current is the mean of 14 to 15 us, read from the transient because
* an operating point can settle in the zero-current state without a word.
* A dead bias draws about 2 uA and prints no figure.
.control
save vddb#branch
tran 20n 15u 14u 50n
linearize vddb#branch
let ibias_ua = -1e6 * mean(vddb#branch)
if ibias_ua > 20
  echo "ibias_ua = $&ibias_ua"
else
  echo "dead bias, $&ibias_ua uA"
end
.endc

.end
