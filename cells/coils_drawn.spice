* ---------------------------------------------------------------------------
* coils_drawn.spice   Ls, L1 and L2 as models of the drawn coils
* ---------------------------------------------------------------------------

* Each coil is the inductor2 model at its drawn geometry from
* cells/coils.spice. lscale and cscale are tolerance parameters of the
* sweeps (cells/coil_nominal.spice).

.subckt coil_ls RFIN VSS
XL    RFIN VSS  inductor2 w={ls_w} s={ls_s} d={ls_d} nr_r={ls_nr} lscale={lscale} cscale={cscale}
.ends coil_ls

.subckt coil_l1 VDD LD1
XL    VDD LD1   inductor2 w={l1_w} s={l1_s} d={l1_d} nr_r={l1_nr} lscale={lscale} cscale={cscale}
.ends coil_l1

.subckt coil_l2 VDD LD2
XL    VDD LD2   inductor2 w={l2_w} s={l2_s} d={l2_d} nr_r={l2_nr} lscale={lscale} cscale={cscale}
.ends coil_l2

* RFOUT wire between the IP's pin and the mixer input
* None is drawn with the drawn coils without the whole IP's include, so the pin meets the mixer input
* through a milliohm, which stands for a joint.
.subckt rfout_wire RFOUT LOAD
RJOIN RFOUT LOAD 1m
.ends rfout_wire
