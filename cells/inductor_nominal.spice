* ---------------------------------------------------------------------------
* inductor_nominal.spice   off-core inductors at their drawn values
* ---------------------------------------------------------------------------

* elvon_lna scales its three inductors by lscale, sets their Q to lq and
* their self-resonance to lsrf (0 for none). The sign-off corners hold them
* here; the inductor sweep moves them as corner parameters.
.param lscale = 1.0
.param lq     = 10
.param lsrf   = 0
