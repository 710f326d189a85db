* ---------------------------------------------------------------------------
* elvon_lna.spice   ELVON wideband LNA top level
* ---------------------------------------------------------------------------

.subckt elvon_lna VDD VSS RFIN RFOUT PD

* source inductor, 7 nH
* Resonates the pad, M1 and wiring near 4 GHz; its 8.4 ohm of DC
* resistance is copied into the VB1 replica.
XLS   RFIN VSS       inductor_q10 l={7n * lscale}  q={lq} srf={lsrf}

* stage loads
* L1 with the D1 capacitance peaks stage 1 near 2.75 GHz and L2 with the D3
* capacitance peaks the cascode near 5.3 GHz at tt, so the product is flat.
* Both sit higher than the gain alone asks: the lower swing at 4 GHz and
* the cascode's output compression keep the IIP3 over -10 dBm at the slow
* corners on the drawn wires.
XL1   VDD LD1        inductor_q10 l={26n * lscale} q={lq} srf={lsrf}
XL2   VDD LD2        inductor_q10 l={4.4n * lscale} q={lq} srf={lsrf}

* drawn core
* The wires between the blocks come from the core's extraction, so no
* estimates are added here.
XCORE VDD VSS RFIN RFOUT PD LD1 LD2   elvon_core

.ends elvon_lna
