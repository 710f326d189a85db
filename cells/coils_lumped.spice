* ---------------------------------------------------------------------------
* coils_lumped.spice   Ls, L1 and L2 as lumped coils with a Q of 10
* ---------------------------------------------------------------------------

* Each coil carries the drawn coil's low-frequency inductance, DC
* resistance and shunt branches from cells/coils.spice. lscale, cscale and
* lq are tolerance parameters of the sweeps (cells/coil_nominal.spice).

* Ls path: the wires from the core's RFIN and VSS pins to Ls as drawn in
* the whole IP, lead and return, with the metal's coefficient. make layout
* stops when the drawn path is more than 5 percent off this value.
.param ls_path_r = 0.587

* L2's lead: the wire from the core's LD2 pin to L2 as drawn in the whole
* IP, which lowers the cascode's peak by some 4 percent. make layout stops
* when the drawn lead is more than 5 percent off these values.
.param l2_lead_r = 1.86
.param l2_lead_l = 0.313n

.subckt coil_ls RFIN VSS
RPATH RFIN LSP  {ls_path_r}  tc1=3.8e-3
XL    LSP  VSS  inductor_q10 l={ls_l * lscale} rdc={ls_rdc} q={lq}
+     cox={ls_cox * cscale} rsub={ls_rsub} csub={ls_csub * cscale} cacross={ls_cacross * cscale}
.ends coil_ls

.subckt coil_l1 VDD LD1
XL    VDD LD1   inductor_q10 l={l1_l * lscale} rdc={l1_rdc} q={lq}
+     cox={l1_cox * cscale} rsub={l1_rsub} csub={l1_csub * cscale} cacross={l1_cacross * cscale}
.ends coil_l1

.subckt coil_l2 VDD LD2
RLEAD LD2 LEADM {l2_lead_r}  tc1=3.8e-3
LLEAD LEADM LEADE {l2_lead_l}
XL    VDD LEADE  inductor_q10 l={l2_l * lscale} rdc={l2_rdc} q={lq}
+     cox={l2_cox * cscale} rsub={l2_rsub} csub={l2_csub * cscale} cacross={l2_cacross * cscale}
.ends coil_l2

* RFOUT wire between the IP's pin and the mixer input
* None is drawn with the lumped coils, so the pin meets the mixer input
* through a milliohm, which stands for a joint.
.subckt rfout_wire RFOUT LOAD
RJOIN RFOUT LOAD 1m
.ends rfout_wire
