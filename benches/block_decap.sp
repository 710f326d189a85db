ELVON block_decap: capacitance and series loss of lna_decap
* ---------------------------------------------------------------------------
* block_decap.sp   capacitance and ESR of the damped decap
* ---------------------------------------------------------------------------

* 1 A AC into VDD, so v(vdd) reads the impedance
* The feed resistor only gives the plates a DC path.
VDD   sup 0   {vdd}
RFEED sup vdd 1e9
IZ    0   vdd dc 0 ac 1
XDUT  vdd 0   lna_decap

* C from the reactance at 100 MHz, ESR from the resistance at 1 GHz
.control
ac lin 1 100e6 100e6
let c_pf = -1e12 / (2 * pi * 100e6 * imag(v(vdd)))
echo "c_pf = $&c_pf"
ac lin 1 1e9 1e9
let esr_ohm = real(v(vdd))
echo "esr_ohm = $&esr_ohm"
.endc

.end
