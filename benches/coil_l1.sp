ELVON coil_l1: inductance and self-resonance of the drawn L1 coil
* ---------------------------------------------------------------------------
* coil_l1.sp   L1 impedance from its hot end, cold end grounded
* ---------------------------------------------------------------------------

* 1 A into LD1, VDD grounded
XDUT  0 ld1   coil_l1
IDRV  0 ld1   dc 0 ac 1

* cells/coils.spice values as AC sources, for the control block
VLREF lref 0  dc 0 ac {l1_l}
VFREF fref 0  dc 0 ac {l1_srf}

* A failed meas keeps the value set before it, so each figure starts at -1
* and is printed only once measured.
.control
ac dec 400 10e6 100e9

let z_imag = -1
let l_ref = -1
let f_ref = -1
let f_cross = -1
meas ac z_imag  find vi(ld1) at=100e6
meas ac l_ref   find vr(lref) at=100e6
meas ac f_ref   find vr(fref) at=100e6
meas ac f_cross when vi(ld1)=0 cross=1

if z_imag > 0 and l_ref > 0
  let inductance_ratio = z_imag / (2 * pi * 100e6) / l_ref
  echo "inductance_ratio = $&inductance_ratio"
end
if f_cross > 0 and f_ref > 0
  let resonance_ratio = f_cross / f_ref
  echo "resonance_ratio = $&resonance_ratio"
end
.endc

.end
