* ---------------------------------------------------------------------------
* coil_nominal.spice   coil tolerance parameters at their nominal values
* ---------------------------------------------------------------------------

* The coils' inductance is scaled by lscale and their shunt capacitance by
* cscale, and the lumped coils' Q is lq. The sign-off corners hold them
* here; the coil sweep and the crossing runs move them as corner
* parameters.
.param lscale = 1.0
.param cscale = 1.0
.param lq     = 10
