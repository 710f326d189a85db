* ---------------------------------------------------------------------------
* elvon_lna.spice   ELVON wideband LNA top level
* ---------------------------------------------------------------------------

.subckt elvon_lna VDD VSS RFIN RFOUT PD

* coils
* Each configuration brings its own coil_ls, coil_l1 and coil_l2: the
* lumped coils of cells/coils_lumped.spice or the drawn coils' models of
* cells/coils_drawn.spice. Ls resonates the pad and M1 across the band,
* L1 with the D1 capacitance peaks stage 1 low, and L2 with the D3
* capacitance peaks the cascode high.
XLS   RFIN VSS                          coil_ls
XL1   VDD  LD1                          coil_l1
XL2   VDD  LD2                          coil_l2

* drawn core
XCORE VDD VSS RFIN RFOUT PD LD1 LD2     elvon_core

.ends elvon_lna
