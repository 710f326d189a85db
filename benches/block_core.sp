ELVON block_core: least gain of the drawn core with its inductors, pad and mixer input
* ---------------------------------------------------------------------------
* block_core.sp   band gain of elvon_core
* ---------------------------------------------------------------------------


* supply and power-down
VDD   vdd 0 {vdd}
VPD   pd  0 0

* source: 1 V AC behind 50 ohm, DC block, pad
VS    vs   0       dc 0 ac 1
RS    vs   port    50
CBLK  port rfin    10n
CPAD  rfin 0       150f

* coils outside the core
XLS   rfin 0       coil_ls
XL1   vdd  ld1     coil_l1
XL2   vdd  ld2     coil_l2

XDUT  vdd 0 rfin rfout pd ld1 ld2  elvon_core

* mixer input
XCL   rfout 0      cap_cmim w=10u l=10u
XRL   rfout 0 0    rppd w=0.5u l=3.6u b=0

* The constant-gm loop also has a zero-current state. The core is always
* the flat extraction in this bench, so the loop nodes carry its names.
.nodeset v(xdut.xbias_ng)=0.44 v(xdut.xbias_pg)=0.69 v(xdut.xbias_su)=0

* A dead bias prints the supply current and no gain.
.control
op
let idd_ma = -1000 * vdd#branch
echo "idd_ma = $&idd_ma"
if idd_ma > 2
  ac lin 191 3.1e9 5.0e9
  let gain_db = db(2 * v(rfout))
  let gain_min_db = vecmin(gain_db)
  echo "gain_min_db = $&gain_min_db"
end
.endc

.end
