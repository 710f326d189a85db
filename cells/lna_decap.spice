* ---------------------------------------------------------------------------
* lna_decap.spice   damped die decoupling between VDD and VSS
* ---------------------------------------------------------------------------

.subckt lna_decap VDD VSS

* ten units of 4.0 pF and 15 ohm, 40.1 pF and 1.5 ohm in parallel
* The bonds (1 nH on VDD, 0.3 nH on VSS) against 40 pF have a characteristic
* impedance of 5.7 ohm. 1.5 ohm of series loss holds their resonance to a Q
* near 4 and keeps the decap at 2 ohm or less from 3.1 to 5.0 GHz at tt.
* cap_cmim adds 5.5 mohm of its own.
* The units carry only RF current, bounded here by the stages' 15.6 mA of
* bias at ff, 85 C, 1.32 V. A 5.2 um rsil head is rated as 15 contacts at
* 0.11 mA each, 1.65 mA against a tenth of that bound.
XC1   VDD B1  cap_cmim w=38.4u l=69.4u
XR1   B1  VSS VSS      rsil     w=5.2u  l=9.88u b=0
XC2   VDD B2  cap_cmim w=38.4u l=69.4u
XR2   B2  VSS VSS      rsil     w=5.2u  l=9.88u b=0
XC3   VDD B3  cap_cmim w=38.4u l=69.4u
XR3   B3  VSS VSS      rsil     w=5.2u  l=9.88u b=0
XC4   VDD B4  cap_cmim w=38.4u l=69.4u
XR4   B4  VSS VSS      rsil     w=5.2u  l=9.88u b=0
XC5   VDD B5  cap_cmim w=38.4u l=69.4u
XR5   B5  VSS VSS      rsil     w=5.2u  l=9.88u b=0
XC6   VDD B6  cap_cmim w=38.4u l=69.4u
XR6   B6  VSS VSS      rsil     w=5.2u  l=9.88u b=0
XC7   VDD B7  cap_cmim w=38.4u l=69.4u
XR7   B7  VSS VSS      rsil     w=5.2u  l=9.88u b=0
XC8   VDD B8  cap_cmim w=38.4u l=69.4u
XR8   B8  VSS VSS      rsil     w=5.2u  l=9.88u b=0
XC9   VDD B9  cap_cmim w=38.4u l=69.4u
XR9   B9  VSS VSS      rsil     w=5.2u  l=9.88u b=0
XC10  VDD B10 cap_cmim w=38.4u l=69.4u
XR10  B10 VSS VSS      rsil     w=5.2u  l=9.88u b=0

.ends lna_decap
