ELVON model: small-signal and noise runs of the four blocks in a chain
* ---------------------------------------------------------------------------
* blocks_small.sp   block responses and noise for the model fit
* ---------------------------------------------------------------------------

* Run by the model bench in its own run folder, beside signoff's header and
* the blocks' netlists.
.include header.spice
.include cells.spice
.include wires.spice

* supply and power-down
VDD   vdd 0 {vdd}
VPD   pd  0 0

* source at 290 K, DC block, pad, input current sense
VS    vs   0    dc 0 ac 1
RS    vs   port 50 temp=-10.15
CBLK  port pad  10n
CPAD  pad  0    150f
VIN   pad  rfin 0

* blocks and coils, as in elvon_lna
XLS   rfin 0    coil_ls
XL1   vdd  ld1  coil_l1
XL2   vdd  ld2  coil_l2
XCG   vdd 0 rfin d1 ld1 vb1        lna_cg
XCAS  vdd 0 d1 d3 ld2 vb2 vb3      lna_cascode
XFOL  vdd 0 d3 rfout vb4 vg4       lna_follower
XBIAS vdd 0 pd vb1 vb2 vb3 vb4 vg4 lna_bias

* mixer input behind a current sense, and a test current into RFOUT
VML   rfout load 0
XCL   load  0   cap_cmim w=10u l=10u
XRL   load  0 0 rppd w=0.5u l=3.6u b=0
IOUT  0     rfout dc 0 ac 0

.nodeset v(xbias.ng)=0.44 v(xbias.pg)=0.69 v(xbias.su)=0

.control
op
write blocks_op.raw vdd#branch

* forward responses from the source
ac lin 181 1e9 10e9
write blocks_ac.raw v(rfin) v(d1) v(d3) v(rfout) i(vin) i(vml)

* follower output admittance, source off
alter @vs[acmag] = 0
alter @iout[acmag] = 1
ac lin 181 1e9 10e9
write blocks_out.raw v(rfout) i(vml)
alter @iout[acmag] = 0
alter @vs[acmag] = 1

* output noise of each stage
* Each noise run leaves its spectrum in the plot before the integrated one.
noise v(d1) vs lin 77 2.1e9 5.9e9
setplot previous
write blocks_noise_d1.raw onoise_spectrum
noise v(d3) vs lin 77 2.1e9 5.9e9
setplot previous
write blocks_noise_d3.raw onoise_spectrum
noise v(rfout) vs lin 77 2.1e9 5.9e9
setplot previous
write blocks_noise_out.raw onoise_spectrum
.endc

.end
