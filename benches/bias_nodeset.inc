* bias_nodeset.inc   starting guess for the constant-gm loop of lna_bias
*
* The loop has a second, zero-current solution; these node voltages put the
* operating-point solver near the working one (a .nodeset only guides the
* first Newton steps, it does not force a node). Values read off the tt
* transient of the startup bench after settling.
.nodeset v(xdut.xbias.ng)=0.44 v(xdut.xbias.pg)=0.69 v(xdut.xbias.su)=0
