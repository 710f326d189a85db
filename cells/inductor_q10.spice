* ---------------------------------------------------------------------------
* inductor_q10.spice   lumped spiral inductor, Q near 10 in band
* ---------------------------------------------------------------------------

* A parallel loss of 508 ohm/nH against a series loss of 1.20 ohm/nH holds Q
* between 10.0 and 10.3 from 3.1 to 5.0 GHz, and keeps the DC resistance low
* enough that the VB1 replica can copy it. Ideal elements are used here on
* purpose: the inductors stay outside the drawn core. The crossing runs set
* q below 10, which scales both losses by 10/q. srf places a self-resonance
* with a shunt capacitance across the coil; 0 leaves it out.
.subckt inductor_q10 A B l=1n q=10 srf=0
Lcore   A    mid  {l}
Rpar    A    mid  {508 * l / 1n * q / 10}
Rser    mid  B    {1.20 * l / 1n * 10 / q}
Cself   A    B    {srf > 0 ? 1 / (39.4784176 * srf * srf * l) : 0}
.ends inductor_q10
