* ---------------------------------------------------------------------------
* inductor_q10.spice   lumped coil, Q of 10, drawn coil's branches
* ---------------------------------------------------------------------------

* The series branch carries the drawn coil's DC resistance, with the metal's
* temperature coefficient, and a parallel loss that brings its Q to q at
* 4 GHz. The oxide and substrate branches at each end and the capacitance
* across the coil are the drawn coil's own, so the lumped coil resonates
* where the drawn one does. Ideal elements are used on purpose: the coils
* stay outside the drawn core.
.subckt inductor_q10 A B l=1n rdc=1 cox=1f rsub=1k csub=1f cacross=1f q=10

* parallel loss for a Q of q at 4 GHz
.param wl    = {25.1327412e9 * l}
.param rpar  = {wl / (1 / q - rdc / wl)}

* A coil whose DC loss alone holds its Q under q cannot be brought to q.
Iinductor_q10_dc_loss_above_q A A dc {rpar > 0 ? 0 : sqrt(-1)}

* series branch
Lmain   A   n1   {l}
Rpar    A   n1   {rpar}
Rdc     n1  B    {rdc}  tc1=3.8e-3

* shunt branches
Cacross A   B    {cacross}
CoxA    A   sa   {cox}
RsubA   sa  0    {rsub}
CsubA   sa  0    {csub}
CoxB    B   sb   {cox}
RsubB   sb  0    {rsub}
CsubB   sb  0    {csub}

.ends inductor_q10
