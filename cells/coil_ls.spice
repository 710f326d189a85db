* ---------------------------------------------------------------------------
* coil_ls.spice   Ls coil from RFIN to VSS
* ---------------------------------------------------------------------------

.include coils.spice

* The kit's LVS deck gives inductor2 a third terminal on the substrate under
* its PWell block, and $SUB names that net for it. ngspice reads the $ as
* the start of a comment, so $SUB must stay last on the line. The model ties
* its substrate to ground inside. The cold end is the PCell's LA, as drawn.
.subckt coil_ls RFIN VSS
XLS   VSS RFIN   inductor2 w={ls_w} s={ls_s} d={ls_d} nr_r={ls_nr} $SUB=sub
.ends coil_ls
