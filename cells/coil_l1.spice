* ---------------------------------------------------------------------------
* coil_l1.spice   L1 coil from VDD to LD1
* ---------------------------------------------------------------------------

.include coils.spice

* The kit's LVS deck gives inductor2 a third terminal on the substrate under
* its PWell block, and $SUB names that net for it. ngspice reads the $ as
* the start of a comment, so $SUB must stay last on the line. The model ties
* its substrate to ground inside. The cold end is the PCell's LA, as drawn.
.subckt coil_l1 VDD LD1
XL1   VDD LD1   inductor2 w={l1_w} s={l1_s} d={l1_d} nr_r={l1_nr} $SUB=sub
.ends coil_l1
