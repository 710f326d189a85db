* ---------------------------------------------------------------------------
* coil_l2.spice   L2 coil from VDD to LD2
* ---------------------------------------------------------------------------

.include coils.spice

* The kit's LVS deck gives inductor2 a third terminal on the substrate under
* its PWell block, and $SUB names that net for it. ngspice reads the $ as
* the start of a comment, so $SUB must stay last on the line. The model ties
* its substrate to ground inside. The cold end is the PCell's LA, as drawn.
.subckt coil_l2 VDD LD2
XL2   VDD LD2   inductor2 w={l2_w} s={l2_s} d={l2_d} nr_r={l2_nr} $SUB=sub
.ends coil_l2
