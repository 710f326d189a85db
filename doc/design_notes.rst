====================
ELVON design notes
====================

Each note gives a design failure met while bringing up the first cut, with its cause and fix. Figures are from the schematic, by ``signoff sim signoff/elvon.toml BENCH --corner CORNER --samples 0`` unless a note names another run.

1 Source resistor temperature in ngspice
========================================

The noise bench first gave the 50 ohm source resistor an instance ``temp=16.85``, meant as 290 K. A twin of that resistor, alone, showed a noise temperature of 317 K at the tt corner, so the noise figure was read against a source 27 K too hot. ngspice 45 adds 27 C to a resistor's instance temperature, whatever the circuit temperature is.

The source resistor now has ``temp=-10.15``, which gives 16.85 C. Because a corrected simulator would move this by 27 K, the noise bench keeps the twin (RTS) and the post script prints its noise temperature as ``source_noise_k`` and voids ``nf_max_db`` if it is more than 0.5 K away from 290 K. The test ``test_source_off_290_kelvin_fails`` covers the check. The machine's tool notes still give the uncorrected rule, and the finding stands in signoff/pending.

2 Cascode M2 at the edge of saturation
======================================

With M3 the same size as M2 (40 um), M2's VDS at ss_hot_low was 0.245 V against a saturation voltage of 0.276 V, and at ss_cold_low 0.224 V against 0.216 V. At ss_hot_low the VB3 stack asks for more than the 1.08 V supply, so VB3 is held 51 mV below VDD and S3 is simply VB3 less M3's VGS. At ss_cold_low the stack is not held, but the drop on its resistor was too small for the cold saturation voltage.

M3 was doubled to 80 um (ten instances), with its replicas in the VB2 and VB3 stacks doubled to keep the current density. Its lower VGS lifts S3 where VB3 is held. The VB3 resistor went from 5.2 to 6.5 kohm to give more VDS at the cold corner, where the stack is not held. M2's margin over its saturation voltage is now 53 mV at ss_hot_low, 56 mV at ss_cold_low, 161 mV at tt and 217 mV at ff_cold_high (operating points of the ac runs).

3 Equaliser peak after the M3 change
====================================

The doubled M3 added about 40 fF of drain capacitance to D3. The cascode peak fell from 5.1 to 4.75 GHz at tt and to 4.5 GHz at the slow corners, and the ripple rose to 1.93 dB at tt and 3.06 dB at ss_cold_low, over the 3 dB limit. The tank capacitor XCT went from 8 um to 6 um squares (0.1 pF to about 0.06 pF), which put the peak back at 5.2 GHz at tt and 5.0 GHz at the slow corners. The ripple is now 1.20 dB at tt and 1.65 dB at ss_cold_low.

4 Follower sink headroom
========================

At ss_hot_low RFOUT sat at 0.38 V while the 48 um sink M5 needed 0.34 V, a margin of 40 mV. The current rises with temperature under the constant-gm bias and the sink's overdrive rises with it. M5 was doubled to 96 um (twelve instances) with its VB4 replica doubled. The margin is now 120 mV at ss_hot_low, 200 mV at ss_cold_low and 265 mV at tt.

5 VB3 source in triode
======================

The PMOS XMP5 that feeds the VB3 stack is in triode at tt and ss_hot_low, where the stack reaches within 90 mV of VDD. The replica then gets up to 15 percent less than its share of M3's current, and VB3 sits 60 to 90 mV below VDD. M2 keeps the margins of section 2. This is left as it is for the first cut. A stack with a lower replica VGS, or VB3 taken from a level below VDD, is the next step when the corners are closed.

6 Supply current in power-down
==============================

With PD high the startup bench still draws 339 uA at tt, 229 to 438 uA over the corners. All of it flows from VDD through the follower M4 into the 2 kohm mixer load. The follower gate is tied to VDD through its bias resistor, and with VB4 pulled low the sink is off but M4 still drives RFOUT to one VGS below VDD. No specification row bounds this current. Pulling the follower gate low in power-down needs a power-down line into lna_follower, which changes its ports and goes through the plan review first. It stands in signoff/pending.
