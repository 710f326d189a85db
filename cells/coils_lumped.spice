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
XL    VDD LD2   inductor_q10 l={l2_l * lscale} rdc={l2_rdc} q={lq}
+     cox={l2_cox * cscale} rsub={l2_rsub} csub={l2_csub * cscale} cacross={l2_cacross * cscale}
.ends coil_l2
