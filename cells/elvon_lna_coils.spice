* ---------------------------------------------------------------------------
* elvon_lna_coils.spice   drawn coils of the whole IP for its LVS
* ---------------------------------------------------------------------------

.include coils.spice

* In the whole IP the coils' substrate terminal, which the kit's LVS deck
* gives inductor2 under its PWell block, is the substrate that the core's
* taps tie to VSS. The coils' own cells (cells/coil_*.spice) leave it open,
* as their GDS has no tap. Keep $SUB last on each line, since ngspice reads
* the $ as a comment.
.global VSS

.subckt coil_ls RFIN VSS
XLS   RFIN VSS  inductor2 w={ls_w} s={ls_s} d={ls_d} nr_r={ls_nr} $SUB=VSS
.ends coil_ls

.subckt coil_l1 VDD LD1
XL1   VDD LD1   inductor2 w={l1_w} s={l1_s} d={l1_d} nr_r={l1_nr} $SUB=VSS
.ends coil_l1

.subckt coil_l2 VDD LD2
XL2   VDD LD2   inductor2 w={l2_w} s={l2_s} d={l2_d} nr_r={l2_nr} $SUB=VSS
.ends coil_l2
