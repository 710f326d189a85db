ELVON headroom: saturation margin of every stage device, schematic only
* ---------------------------------------------------------------------------
* headroom.sp   VDS less VDSAT of the RF devices and the VB3 source
* ---------------------------------------------------------------------------

* Device probes name schematic instances, which an extracted netlist
* renumbers, so this deck runs with --schematic only and no row of the
* sign-off configuration reads it.

.include ../cells/elvon_core.spice
.include ../cells/elvon_lna.spice

* supply and power-down
VDD   vdd 0 {vdd}
VPD   pd  0 0

* quiet source
RS    0    port 50
CBLK  port rfin 10n
CPAD  rfin 0    150f

XDUT  vdd 0 rfin rfpin pd elvon_lna

* RFOUT wire from the IP's pin to the mixer input, as the configuration has it
XOUTW rfpin rfout rfout_wire

* mixer input
XCL   rfout 0   cap_cmim w=10u l=10u
XRL   rfout 0 0 rppd w=0.5u l=3.6u b=0

* The constant-gm loop also has a zero-current state, so its nodes start
* near the working one. This bench runs on the schematic only, where the
* loop nodes keep their hierarchical names.
.nodeset v(xdut.xcore.xbias.ng)=0.44 v(xdut.xcore.xbias.pg)=0.69 v(xdut.xcore.xbias.su)=0

.control
op
write op.raw vdd#branch
let m1_margin_mv = 1e3 * (@n.xdut.xcore.xcg.xm1a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xcg.xm1a.nsg13_lv_nmos[vdss])
let m2_margin_mv = 1e3 * (@n.xdut.xcore.xcas.xm2a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xcas.xm2a.nsg13_lv_nmos[vdss])
let m3_margin_mv = 1e3 * (@n.xdut.xcore.xcas.xm3a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xcas.xm3a.nsg13_lv_nmos[vdss])
let m4_margin_mv = 1e3 * (@n.xdut.xcore.xfol.xm4a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xfol.xm4a.nsg13_lv_nmos[vdss])
let m5_margin_mv = 1e3 * (@n.xdut.xcore.xfol.xm5a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xfol.xm5a.nsg13_lv_nmos[vdss])
let vb3_drop_mv = 1e3 * (v(vdd) - v(xdut.xcore.vb3))
let s3_v = v(xdut.xcore.xcas.s3)
let d3_v = v(xdut.xcore.d3)
let rfout_v = v(rfout)
print m1_margin_mv m2_margin_mv m3_margin_mv m4_margin_mv m5_margin_mv vb3_drop_mv s3_v d3_v rfout_v
.endc

.end
