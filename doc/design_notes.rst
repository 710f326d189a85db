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

7 Follower on in power-down
===========================

The fix of note 6 is in place. lna_bias drives a new line VG4 from the power-down inverter through an RC filter (10 kohm, 0.6 pF), and the follower's gate resistor now ends on VG4 instead of VDD. With PD high the follower gate goes to VSS with the sink gate, and the supply current in power-down falls from 229 to 438 uA to under 0.02 uA at the four corners (startup bench, schematic). The row pd_current holds it to 10 uA at every corner.

8 Startup transient stalled at the power-down edge
==================================================

After the VG4 and VB3 lines were tied to the power-down inverter, the startup bench stopped at 150.08 us with 'timestep too small' (trouble at the cascode's coupling capacitor at tt, at the follower gate at ss_cold_low). Both gates now fall together within the 100 ns PD edge, and the default truncation tolerance stalled on a 1e-20 s step. The deck now sets ``trtol=1`` beside ``method=gear`` and ``reltol=1e-4``, and runs at every corner in about 18 s. A maximum step of 5 ns or tighter charge and absolute tolerances also cleared it, at higher cost.

9 Linearity of the cascode stage
================================

The first cut gave an IIP3 of -12.77 dBm at tt (linearity bench, two tones at 3.95 and 4.05 GHz, -35 dBm each). The IM3 per tone was -69.0 dBc at D1, -55.8 dBc at S3, -46.7 dBc at D3 and -44.5 dBc at RFOUT, so the cascode stage made it. S3 swung 39 mV per tone against 42 mV at G2, because M3 carried the same current as M2 at a similar density, and M2 kept only 161 mV of VDS over VDSAT at tt and 53 mV at ss_hot_low. A sweep of one 8 um M2 instance (drain at 0.4 V) shows that the third-order term of its transconductance expands below about 30 uA/um and compresses above it at every corner. The first cut ran M2 at 55 uA/um, where it compressed together with the cascode's triode edge.

The attempts below were made on the schematic, one ``signoff sim`` run per corner of the linearity, ac and headroom benches. Each missed the target of -10 dBm at every corner for the reason given, before the next was tried.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 10 10 36

   * - Attempt
     - tt
     - ss_hot_low
     - ss_cold_low
     - ff_cold_high
     - Why it missed
   * - 1, stage-2 current halved (1.25 mA, 31 uA/um)
     - -7.35
     - -11.38
     - -10.65
     - -4.10
     - M2 kept 167 mV at ss_hot_low and the VB3 stack still ran out of supply there. IM3 at D3 was -51.0 dBc at ss_hot_low.
   * - 2, VB3 at VDD from the power-down line, stage-2 current at 3/8 (21 uA/um)
     - -7.12
     - -8.80
     - -10.37
     - -8.09
     - M2's margin rose to 254 mV at ss_hot_low, but at ss_cold_low D3 reached -48.8 dBc. The 80 um M3 ran in weak inversion, so S3 carried -44.8 dBc of distortion, and M3's large source capacitance passed it on as current into D3.
   * - 3, as 2 with M3 halved to 40 um
     - -4.54
     - -10.17
     - -8.85
     - -6.80
     - D3 improved to -55.8 dBc at ss_cold_low, but M2's margin at ss_hot_low fell to 192 mV and D3 there rose to -53.3 dBc.

Ways that moved the figure the wrong way or cost too much gain were tried at tt alone or at the four corners and are not attempts at the target. Resistive degeneration of M2 (about 25 ohm) at the first cut's current, with VB3 at VDD, gave -11.02 dBm at tt. M2 narrowed to 24 um at 55 uA/um gave -10.65 dBm at tt and -12.65 dBm at ss_hot_low. R2 halved lifted the ripple to 4.12 dB. M2 at L of 0.2 um cost 1 dB of least gain. A narrower follower, a 1.5 times follower current and a 1.5 times sink moved the worst corner by 0.5 dB or less.

On attempt 3 the follower adds 3 to 5 dB to the IM3 of D3 at the slow corners, although the follower alone, driven with the same 50 mV per tone, gives -64 dBc at ss_hot_low. M2's square law leaves 2.8 to 3.8 mV at 100 MHz and 5 to 8 mV at 8 GHz on D3, and the follower mixes these second-order products with the tones. A single-ended stage cannot cancel them, and this sets the floor of the present topology.

The circuit kept is attempt 3 with M3 at 48 um and XCT at 7 um squares, which put the cascode peak back at 5.25 GHz at tt on the schematic. After extraction XCT went to 6.5 um squares (section 14). The VB2 replica takes two unit mirror devices (31 uA) into a 1.49 um replica, and M2 runs near 23 uA/um at tt (0.93 mA, review finding V3). The figures of the final schematic are in the README.

10 Cascode headroom
===================

With VB3 at VDD, S3 sits at VDD less M3's VGS, which is the most that the supply allows. M2's margin over its saturation voltage is now 355 mV at tt, 220 mV at ss_hot_low, 251 mV at ss_cold_low and 490 mV at ff_cold_high (headroom bench, schematic), against 53 mV at ss_hot_low before. M3 keeps at least 388 mV. The VB3 diode stack and its PMOS source, which ran in triode at tt and ss_hot_low, are gone. The crossings are in doc/crossings.rst.

11 Linearity at the passives-against-transistors crossing
=========================================================

``make crossings`` gave an IIP3 of -11.06 dBm (-10.99 dBm after the XCT change of section 14) at ss, 85 C and 1.08 V with res and cap bcs, against the -10 dBm of row iip3_transistors, while every locked corner holds. The low RB of res bcs and the high temperature both raise the current of the constant-gm bias, so M2 runs at about 1.4 times its typical density, past the point where its expanding third-order term offsets the cascode's compression. IM3 at D3 rises to -51.5 dBc there, against -57.6 dBc at ss_hot_low, and the sink M5 keeps only 72 mV over its saturation voltage, so the follower adds 3.6 dB more.

Three attempts were run at this crossing and at tt, ss_hot_low and ss_cold_low (linearity and ac benches, crossing configuration, schematic). None is kept.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Attempt
     - crossing
     - tt
     - ss_hot_low
     - ss_cold_low
     - Why it missed
   * - 1, sink M5 1.5 times wider (18 instances, replica 3 um)
     - -10.62
     - -5.04
     - -8.85
     - -9.26
     - M5's margin rose to 115 mV, but D3 stayed at -51.6 dBc.
   * - 2, follower current at 0.75 times (three mirror units)
     - -10.47
     - -5.14
     - -8.94
     - -9.37
     - As attempt 1. The stage-2 distortion at D3 is untouched.
   * - 3, attempts 1 and 2 together
     - -10.34
     - -5.33
     - -9.26
     - -9.90
     - Still short at the crossing, and ss_cold_low loses 0.8 dB.

M2 at a lower density (18 instead of 21 uA/um) reaches -9.46 dBm at the crossing, but gives -11.37 dBm and a least gain of 13.81 dB at ss_cold_low, so it moves the miss to the cold corner. The crossing stands in signoff/pending with the figure of the circuit as kept. A bias for stage 2 that holds M2's overdrive rather than its transconductance would keep it at its IM3 minimum over temperature and resistor spread.

After the core was drawn and L1 and L2 retuned (sections 15 and 16), ``make crossings`` gave -11.51 dBm at this crossing and -10.37 dBm at ff, -40 C, 1.32 V with res and cap wcs, while the cascode peak at ff_cold_high with the inductors at 0.9 times came back inside its row (5.60 GHz). The retune that lifts the slow locked corners lowers both crossings, so both stand in signoff/pending.

12 Start-up proof of the bias
=============================

A slow supply ramp brings the constant-gm loop up through leakage even without its start-up branch. With XMS1's gate on VSS in a copy of the schematic, the 20 us ramp of the first block_bias bench still gave 192 uA at tt and 114 uA at ss_cold_low, the same as with the start-up branch, so that row proved nothing about the branch. A release from power-down is different, because the clamps hold the loop exactly in its zero state. Without the branch, the loop stayed dead after release at tt, ss_cold_low and ff_cold_high in the block bench, and the whole LNA's startup bench gave 0.23 mA at ss_cold_low and settling times of 3.8 to 37 us elsewhere. The block_bias bench now ramps the supply in power-down and reads the current 4 to 5 us after release, and the planted fault startup_gate_grounded (XMS1's gate on VSS, in the schematic and the layout script) fails its row.

13 Layout failures
==================

The four blocks were drawn by scripts in layout/ and checked with ``signoff run`` on their own configurations. The table gives each failure met on the way and its fix.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Block
     - Failure
     - Fix
   * - lna_cg
     - Cnt.g, gate contacts of the outer fingers outside the poly bar.
     - The bar runs 0.09 um past the outer fingers.
   * - lna_cg
     - M2.c1, the source bus ended short of the last strip's vias.
     - The bus runs past the device.
   * - lna_cg
     - M1.b and Pin.e, ptap1 insets its Metal1 from its Activ, which left notches at the ring's corners and a pin outside metal.
     - The ring gets its own full-width Metal1.
   * - lna_cascode
     - Cnt.b, 28 errors at the ring corners, because ptap1 centres its contacts and a 5.4 um side put them too close to the corner rows.
     - The sides are 5.5 um.
   * - lna_cascode
     - TM1.a, thin TopMetal1 slivers where two links met the plate edges.
     - The links are aligned with their plates.
   * - lna_follower
     - LVS, XRS drawn at 0.5 um. The kit's PCell raises an rppd length under 0.5 um without a word, and a hand-drawn 0.35 um body fails Sal.a, Rppd.a and Rppd.e.
     - XRS is 2.5 by 0.5 um in the schematic and the layout, which gives the same 80 ohm.
   * - lna_follower
     - V1.b, ring vias 0.16 um apart.
     - 0.45 um pitch.
   * - lna_bias
     - The first build stopped, because the shared layer table had no NWell.
     - The script draws the well on 31/0 itself.

14 Schematic against extracted blocks
=====================================

The four blocks are drawn and every row of signoff/elvon.toml runs on their extractions, with the inductor models and elvon_lna's wire estimates between the blocks. The table compares the figures at tt (``signoff sim signoff/elvon.toml BENCH --schematic`` against ``signoff run signoff/elvon.toml``, the same circuit).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Extracted blocks
   * - Tone gain, function bench (dB)
     - 19.22
     - 19.32
   * - Least gain, 3.1 to 5.0 GHz (dB)
     - 17.87
     - 18.14
   * - Ripple (dB)
     - 1.41
     - 1.22
   * - Greatest S11 (dB)
     - -14.50
     - -14.12
   * - Greatest NF (dB)
     - 3.87
     - 3.67
   * - Least Rollett K
     - 1140
     - 918
   * - Greatest delta
     - 0.304
     - 0.347
   * - IIP3 (dBm)
     - -5.40
     - -5.67
   * - Stage-1 peak, RFIN to D1 (GHz)
     - 3.15
     - 3.10
   * - Stage-2 peak, D1 to D3 (GHz)
     - 5.40
     - 5.25
   * - Supply current (mA), power (mW)
     - 8.39, 10.06
     - 8.39, 10.06

The extracted capacitance on D1 and D3 moves the stagger down. With XCT at 7 um squares, the stage-2 peak fell from 5.25 to 5.15 GHz at tt and to 4.90 GHz at ss_cold_low, and the least gain there fell from 14.98 dB on the schematic to 14.57 dB, 0.57 dB over the row gain_floor. XCT was cut to 6.5 um squares in the schematic and the layout script, which puts the extracted peak back at 5.25 GHz at tt and 5.0 GHz at ss_cold_low, and the least gain at ss_cold_low at 14.92 dB. The lower NF of the extraction comes from M1's gate resistance. Each drawn finger is simulated on its own, so the kit's fixed outer gate resistance is shared by 32 fingers instead of 8 instances. The wire estimates of elvon_lna stay until the assembled core is extracted.

15 Assembled core
=================

layout/elvon_core.py places the four drawn blocks and draws the wires between them. The signal chain is one column, with lna_cascode over the drain of lna_cg and the follower turned over above it, so D1 is a TopMetal1 strip 5 um wide and about 10 um long from the R1 plate of lna_cg to the top plate of XCC, and D3 a TopMetal1 bridge of about 10.5 by 2.6 um from XCT to the follower's input. The five bias lines run on TopMetal2, 2 um wide, and none crosses D1 or D3. They are matched in metal and width only (73.5 to 157 um long), which is enough because they carry no DC current and each ends in picofarads of decoupling. The core is 203.3 by 226.1 um. signoff/elvon_core.toml gives zero DRC errors, an LVS match of 97 devices and 7 ports, and row core_gain (the least gain with the inductor models) of 15.85 dB at ss_cold_low, its worst corner, with L1 at 18 nH and L2 at 4 nH (16.71 dB with the retuned inductors of section 16).

The table compares the wire capacitance of each net between the blocks with the estimate that elvon_lna carried until now. Each figure sums every extracted capacitor on the net, couplings counted in full, in the core's extraction less the same nets in the four blocks' own extractions.

.. list-table::
   :header-rows: 1

   * - Net
     - Core (fF)
     - Blocks (fF)
     - Wire (fF)
     - Estimate (fF)
   * - RFIN
     - 19.35
     - 14.14
     - 5.21
     - 10
   * - D1
     - 23.29
     - 21.86
     - 1.43
     - 20
   * - D3
     - 21.46
     - 21.12
     - 0.34
     - 15
   * - RFOUT
     - 39.34
     - 35.88
     - 3.46
     - 10
   * - LD1
     - 10.24
     - 1.76
     - 8.48
     - 10
   * - LD2
     - 8.55
     - 1.77
     - 6.78
     - 10
   * - VB1
     - 88.88
     - 77.67
     - 11.20
     - 20
   * - VB2
     - 71.19
     - 54.72
     - 16.47
     - 20
   * - VB3
     - 81.32
     - 63.40
     - 17.92
     - 20
   * - VB4
     - 82.59
     - 61.44
     - 21.15
     - 20
   * - VG4
     - 31.71
     - 10.57
     - 21.14
     - 20

The estimates on D1 and D3 were planned for routes between blocks placed apart. Abutting the blocks left 1.4 and 0.3 fF, so the stagger moved up and the gain at 4 GHz rose by some 2 dB, which section 16 takes back.

16 Linearity on the assembled core
==================================

With the estimates gone and every row on the extracted core, the linearity bench gave an IIP3 of -10.86 dBm at ss_cold_low and -10.06 dBm at ss_hot_low, against the -10 dBm of row iip3_transistors (-9.13 and -8.89 dBm with the estimates). Less capacitance on D1 moved the stage-1 peak up, so the tone at 4 GHz reached M2 about 2 dB larger and the IM3 at D1 rose from -62.5 to -58.4 dBc at ss_cold_low. At ss_hot_low the follower makes most of the IM3 (-55.2 dBc at D3, -49.9 dBc at RFOUT), and it grows with the swing on D3.

The three off-core inductors were retuned instead of a block, because they are not drawn and the gain stood 1.85 dB over row gain_floor. Each attempt below ran the linearity bench on the extracted core (``signoff sim signoff/elvon.toml linearity`` in a copy of the project with the changed elvon_lna), first at ss_cold_low alone and then at the four corners for the promising ones. The figures are IIP3 in dBm, and a dash marks a corner not run.

.. list-table::
   :header-rows: 1
   :widths: 18 11 11 11 11 38

   * - L1, L2 (nH)
     - tt
     - ss_hot_low
     - ss_cold_low
     - ff_cold_high
     - Why it missed
   * - 18, 4 (as drawn)
     - -7.14
     - -10.06
     - -10.86
     - -9.31
     - Stage 1 tuned too high on the drawn wires.
   * - 20, 4
     -
     -
     - -10.62
     -
     - A lower stage-1 peak takes 0.6 dB off the IM3 at D1, not enough.
   * - 22, 4
     -
     -
     - -10.37
     -
     - As above.
   * - 20, 3.6
     -
     -
     - -10.84
     -
     - A higher stage-2 peak makes the IM3 at D3 worse, not better.
   * - 22, 4.4
     - -6.13
     - -9.88
     - -10.02
     - -8.57
     - A larger L2 lowers the IM3 at D3, because the cascode's output compression offsets more of M2's expansion. Still 0.02 dB short at ss_cold_low.
   * - 24, 4
     -
     -
     - -10.11
     -
     - Short at ss_cold_low.
   * - 20, 4.4
     -
     -
     - -10.29
     -
     - Short at ss_cold_low.
   * - 24, 4.8
     - -4.95
     - -10.11
     - -9.29
     - -7.77
     - The higher gain drives the follower harder, so ss_hot_low misses.
   * - 22, 4.8
     -
     -
     - -9.56
     -
     - Met at ss_cold_low; 24, 4.8 was run at every corner in its place.
   * - 18, 4.8
     - -5.64
     - -10.77
     - -10.10
     - -8.28
     - Both slow corners miss.
   * - 20, 4.8
     - -5.43
     - -10.56
     - -9.84
     - -8.13
     - ss_hot_low misses.
   * - 23, 4.6
     - -5.60
     - -9.98
     - -9.67
     - -8.20
     - Met with 0.02 dB at ss_hot_low, too thin.
   * - 24, 4.4
     - -5.91
     - -9.66
     - -9.76
     - -8.38
     - Met with 0.24 dB.
   * - 26, 4.4
     - -5.70
     - -9.45
     - -9.52
     - -8.19
     - Kept, see below.

L1 at 26 nH puts the stage-1 peak lower in the band, which lowers the swing at D1 and D3 at 4 GHz, and L2 at 4.4 nH keeps the cascode's offset of M2's expansion. The rows of the other benches with these values are given in section 17.


17 Rows with the retuned inductors
==================================

With L1 at 26 nH and L2 at 4.4 nH every row of signoff/elvon.toml holds at the four corners on the extracted core (runs of ``make figures``). The table compares the worst corner of each with the extracted blocks and their estimates before the core was drawn (L1 18 nH, L2 4 nH).

.. list-table::
   :header-rows: 1

   * - Row
     - Extracted blocks with estimates
     - Extracted core, retuned
     - Worst corner now
   * - gain (dB)
     - 14.92
     - 16.71
     - ss_cold_low
   * - ripple (dB)
     - 1.69
     - 1.80
     - ff_cold_high
   * - s11 (dB)
     - -13.05
     - -13.29
     - ff_cold_high
   * - noise_figure (dB)
     - 4.79
     - 4.47
     - ss_hot_low
   * - rollett_k
     - 801
     - 585
     - ff_cold_high
   * - delta
     - 0.405
     - 0.399
     - ss_cold_low
   * - gain_mismatch, least sample (dB)
     - 16.41
     - 17.69
     - ss_hot_low
   * - iip3_transistors (dBm)
     - -9.13
     - -9.52
     - ss_cold_low
   * - power at tt (mW)
     - 10.06
     - 10.02
     - tt

The larger L1 adds 9.6 ohm of DC resistance (1.2 ohm/nH) to the path of the input stage's 4 mA, which lowers D1 by about 38 mV. The stage-1 peak now sits at 2.75 GHz at tt, below the band, and the stage-2 peak at 5.3 GHz, so the product is flat with 1.23 dB of ripple at tt. The crossing runs of doc/crossings.rst were made again with these values (section 11 and signoff/pending give their misses).

18 Model failures
=================

The model bench and its fit met the failures below on the way. Each is fixed in elvon/fit.py, elvon/model.py or the model's decks.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - A stage response tuned high (4 nH) fitted with 18 nH held as its inductor failed with an rms error of 0.48, although the same response scaled in impedance fits exactly.
     - The least-squares columns (1, j omega, 1/(r + j omega l)) differ by some 13 decades, and numpy's lstsq cut off the inductor column as singular. Each column is now scaled to unit norm before the solve. tests/test_fit.py holds the case.
   * - The model's peak gain stood 1.11 dB over elvon_lna's at tt, and its IIP3 1.71 dB under (run of the model bench on the four block extractions, before the core was drawn).
     - The block runs had no wires between the blocks, while elvon_lna still carried its estimates (20 fF on D1, 15 fF on D3). The model followed the block chain within 0.11 dB of IIP3. With the core drawn, the block runs carry the wire capacitance from the core's extraction, and elvon_lna has no estimate, so the two see the same circuit (peak error 0.05 dB and IIP3 difference 0.02 dB at tt).
   * - The model's input P1dB at 4 GHz and tt came out at -8.9 dBm against the transistors' -17.0 dBm (``make model-sweeps``), and at -20 dBm per tone its IM3 stood 9.6 dB under the transistors'.
     - The cubics, fitted at -35 dBm per tone, hold the small-signal IM3 but not the clipping of the cascode's output at D3, which swings 0.77 V at -13 dBm. A one-tone block run at -15 dBm now fits a saturation s to each stage. The first cut held the cubic's small-signal value under the saturation, which moved the IM3 at -35 dBm by the saturation's higher orders, and the model's IIP3 at ff_cold_high came out 0.95 dB over the transistors', against the 1 dB of row model_iip3. The cubic is now refitted with the saturation, so that the model gives the measured IM3 at the two-tone drive and the measured compression at the large tone (s2 of 0.38 V and s3 of 0.82 V at tt, none on stage 1). In ``make model-sweeps`` the model's gain against input power at 4 GHz and tt follows the transistors' within 0.32 dB from -40 to -7 dBm, with an input P1dB of -17.5 dBm against -17.0 dBm, and the IIP3 difference is 0.51 dB at most, at ff_cold_high.

19 Current-carrying wires
=========================

Every wire that carries a stage's DC current is sized for 1.2 times its current at ff, 85 C and 1.32 V (the schematic's operating point, with room for the retune of the stage currents), at no more than 1 mA per um of width on Metal1 to Metal5, 0.3 mA per contact and 0.4 mA per Via1 to Via4 cut (SG13G2 process specification, section 2.15). TopMetal1 and TopVia1 are held to the specification's own 15 mA/um and 1.4 mA per cut. The stage currents are kept in layout/kit/__init__.py, and each script computes its widths and cut counts from them and stops if a drawn wire falls short.

The table gives each wire with its current at that crossing (without the factor of 1.2) and the density that results. A current given per stack is the most that one stack collects from the strips nearest to it.

.. list-table::
   :header-rows: 1
   :widths: 12 8 22 12 8 14 10 14

   * - Block
     - Net
     - Wire
     - Layer
     - Width (um)
     - Cuts
     - Current (mA)
     - Density (mA/um)
   * - lna_cg
     - IN
     - source strips past their vias
     - Metal1
     - 0.26, then 0.16
     - 6 contacts
     - 0.21
     - 0.81
   * - lna_cg
     - IN
     - source bus between stacks
     - Metal2
     - 0.75
     - 2 Via1 a strip
     - 0.37
     - 0.49
   * - lna_cg
     - IN
     - 9 stacks to the IN bar
     - Via2 to TopVia1
     -
     - 4 and 1 each
     - 0.73 a stack
     - 0.18 a via, 0.73 a TopVia1
   * - lna_cg
     - IN
     - IN bar
     - TopMetal1
     - 1.64
     -
     - 5.89
     - 3.59
   * - lna_cg
     - D1
     - drain strips past their vias
     - Metal1
     - 0.27, then 0.16
     - 6 contacts
     - 0.22
     - 0.81
   * - lna_cg
     - D1
     - drain bus beyond R1
     - Metal2
     - 1.33
     - 2 Via1 a strip
     - 1.10
     - 0.83
   * - lna_cg
     - D1
     - plate to R1
     - Metal2
     - 10.0
     - 24 Via1
     - 5.89
     - 0.59
   * - elvon_core
     - RFIN
     - IN bar to the edge
     - TopMetal1
     - 3.0
     -
     - 5.89
     - 1.96
   * - elvon_core
     - LD1
     - strap from R1, on each layer
     - Metal2 and Metal3
     - 3.54
     - 24 Via1, 24 Via2
     - 2.95
     - 0.83
   * - elvon_core
     - LD1
     - stack to TopMetal1
     - Via2 to TopVia1
     -
     - 18 and 6
     - 5.89
     - 0.33 a via, 0.98 a TopVia1
   * - elvon_core
     - LD1
     - line to the edge
     - TopMetal1
     - 2.4
     -
     - 5.89
     - 2.45
   * - lna_cascode
     - VSS
     - V stubs
     - Metal2
     - 0.26
     - 2 and 2 Via1
     - 0.15
     - 0.57
   * - lna_cascode
     - VSS
     - bus over the ring
     - Metal2
     - 1.79
     -
     - 1.49
     - 0.83
   * - lna_cascode
     - VSS
     - corner stacks and bars to the columns
     - Via1 to Via4, Metal5
     - 1.79
     - 6 each level
     - 1.49
     - 0.25 a via, 0.83
   * - lna_cascode
     - S3
     - bus
     - Metal3
     - 0.30
     - 1 Via2 a strip
     - 0.11
     - 0.37
   * - lna_cascode
     - D3
     - O stubs
     - Metal2
     - 0.26
     - 2 Via1
     - 0.12
     - 0.48
   * - lna_cascode
     - D3
     - OUT bus beyond R2
     - Metal2
     - 0.70
     -
     - 0.37
     - 0.53
   * - lna_cascode
     - D3
     - plate to R2
     - Metal2
     - 10.0
     - 24 Via1
     - 1.49
     - 0.15
   * - elvon_core
     - LD2
     - strap from R2
     - Metal2
     - 1.79
     - 24 Via1
     - 1.49
     - 0.83
   * - lna_follower
     - VDD
     - band between stacks
     - Metal2
     - 0.75
     - 2 Via1 a strip
     - 0.43
     - 0.57
   * - lna_follower
     - VDD
     - 7 stacks to the VDD bar
     - Via2 to TopVia1
     -
     - 4 and 1 each
     - 0.85 a stack
     - 0.21 a via, 0.85 a TopVia1
   * - lna_follower
     - VDD
     - VDD bar
     - TopMetal1
     - 1.64
     -
     - 5.11
     - 3.12
   * - lna_follower
     - VSS
     - band between stacks
     - Metal2
     - 0.75
     - 2 Via1 a strip
     - 0.59
     - 0.79
   * - lna_follower
     - VSS
     - 5 stacks to the VSS bar
     - Via2 to TopVia1
     -
     - 4 and 1 each
     - 0.99 a stack
     - 0.25 a via, 0.99 a TopVia1
   * - lna_follower
     - VSS
     - VSS bar and its landing
     - TopMetal1
     - 1.64
     - 5 TopVia1
     - 4.76
     - 2.90, 0.95 a TopVia1
   * - lna_follower
     - OUT
     - band beyond M4
     - Metal2
     - 0.75
     - 2 Via1 a strip
     - 0.60
     - 0.79
   * - lna_follower
     - VDD, OUT
     - strips past their vias
     - Metal1
     - 0.16
     - 6 contacts
     - 0.13
     - 0.79
   * - elvon_core
     - RFOUT
     - OUT bus to its stack
     - Metal2
     - 0.75
     - 4 Via2 to Via4, 1 TopVia1
     - 0.35
     - 0.47
   * - elvon_core
     - VDD
     - follower's tie
     - TopMetal1
     - 1.64
     -
     - 5.11
     - 3.12
   * - elvon_core
     - VDD
     - trunk
     - TopMetal1
     - 3.0
     -
     - 5.40
     - 1.80
   * - elvon_core
     - VSS
     - follower's landing to the VB3 column
     - Metal5
     - 5.72
     -
     - 4.76
     - 0.83
   * - elvon_core
     - VSS
     - VB3 column to the bias block
     - Metal5
     - 10.0
     -
     - 4.76
     - 0.48
   * - elvon_core
     - VSS
     - strap at the pin
     - Metal5
     - 7.85
     -
     - 6.54
     - 0.83
   * - lna_bias
     - VDD, VSS
     - rails
     - Metal1
     - 1.54
     -
     - 0.29
     - 0.19
   * - lna_bias
     - R4
     - rail drop of XMR4
     - Metal1
     - 0.16
     -
     - 0.10
     - 0.61
   * - lna_bias
     - R4
     - stubs
     - Metal2, Metal4
     - 0.22
     - 1 a level
     - 0.10
     - 0.45
   * - lna_bias
     - VSS
     - track from XRB and XRS1, and its tie
     - Metal3
     - 0.30
     - 1 Via1
     - 0.12
     - 0.40
   * - elvon_core
     - VDD
     - bias block's rail tie
     - Via1 to TopVia1
     -
     - 4 and 1
     - 0.29
     - 0.07 a via

M1's current is too large for any Metal2 bus over 2 um fingers, so lna_cg takes IN up to a TopMetal1 bar over the source half of the device. The VB1 gate line goes down on Metal5 and meets its TopMetal1 below that bar. The follower lifts both supply bands to TopMetal1 bars in the same way, and the VSS bar ends in a row of TopVia1 left of the ring, from which a Metal5 strap of the core runs to the cascode's VB3 column. The cascode's VSS runs on a Metal2 bus over the lower side of its ring to a stack at each corner, and each side is sized for the whole stage current. That bus also carries a part of the follower's current between the two columns, about 7 percent by the kit's sheet and via resistances, which the one-sided sizing covers. The rppd heads of R1 and R2 are contact bars 9.86 um long, the equivalent of 29 contacts each.

The narrowest current-carrying wire of each block is given below.

.. list-table::
   :header-rows: 1

   * - Block
     - Wire
     - Width (um)
     - Current (mA)
   * - lna_cg
     - Metal1 strip of the PCell, where the widened part ends
     - 0.16
     - 0.13
   * - lna_cascode
     - Metal1 strip of the PCell beside a VSS via pad
     - 0.16
     - 0.09
   * - lna_follower
     - Metal1 strip of the PCell beside an M4 via pad
     - 0.16
     - 0.13
   * - lna_bias
     - Metal1 rail drop of XMR4
     - 0.16
     - 0.10
   * - elvon_core
     - RFOUT on Metal2 from the OUT bus
     - 0.75
     - 0.35

The wider wires add capacitance to the signal nets of the core. Summed as in section 15, RFIN rose from 19.35 to 24.54 fF, D1 from 23.29 to 26.05 fF, D3 from 21.46 to 21.55 fF and RFOUT from 39.34 to 40.24 fF. Most of the rise on RFIN and D1 is their mutual capacitance (10.46 to 12.83 fF), of which the widened strips of M1 give 1.3 fF, and the IN bar adds 1.8 fF towards VB1. With the same bias block, row core_gain falls by 0.16 dB at ss_cold_low, its worst corner, to 16.54 dB, and moves by less than 0.01 dB at the other corners.


20 Coil model
=============

The coils are the kit's inductor2 PCell, and cells/inductor2.spice models them from the drawn geometry and the SG13G2 stack of the kit vendor's EM set-up. The choices below are the ones that an engineer would not expect.

The inductance is the current-sheet expression for an octagon (Mohan, Hershenson, Boyd and Lee, "Simple Accurate Expressions for Planar Spiral Inductances", 1999). It reads 6.6 percent over the vendor's EM run and 8.3 percent over the measured dies of its 2-turn coil (w 12 um, s 3 um, d 200 um), which tests/test_coil.py holds to 10 percent.

The rise of resistance with frequency is a skin layer around all four faces of the strip, with the layer thickness delta (1 - exp(-t/(2 delta))). A layer on one face only, as in Yue and Wong's model, gives the vendor's coil a peak Q of 13.0 against the EM run's 21.5, and one on the top and bottom faces gives 19.1. The four-face layer gives 21.2. Kuhn and Ibrahim's low-frequency crowding term, 1 + 0.1 (omega/omega_crit)^2, is left out: for 12 um of TopMetal2 its omega_crit is 450 MHz, and even clipped there it raises the resistance 10 percent below 1 GHz, which a causal ladder pays with some 6 percent of inductance below 2 GHz, where the EM run and the measurement stay flat within 0.3 percent.

The rise is built from four R-L sections with corners at 0.25, 1, 4 and 16 GHz, each taking the rise of the two octaves around its corner. They stay within 0 to 6 percent of the skin-layer value from 0.5 to 20 GHz for widths of 2 to 12 um. A resistance written as a function of frequency was not used, because ngspice gives it almost no noise. The ladder's .noise equals 4kT Re(Z) within 1e-6, and its transient matches AC at 4 GHz within 5 ppm (tests/test_coil.py).

The oxide capacitance takes Sakurai and Tamaru's area and edge terms with the edge on the coil's inner and outer rims only, which for the L1 geometry gives 2.1 times the parallel plate, as the kit's stack predicts for turns 6 to 12 um wide. The substrate under each half is the spreading resistance of a disc of the coil's area on 2 S/m, with the substrate's relaxation time setting its capacitance. The self-resonance of the vendor's coil (floating, differential) comes out at 25.7 GHz against 22.8 GHz by EM and 25.4 GHz measured, so the model's capacitance may be 10 to 26 percent low. The coil sweep moves the capacitance by 0.9 and 1.35 times for that reason.

The guard accepted a space of 2.099 um or more at first. The kit's LVS deck reads a space drawn at 2.1 um as 2.097 um on the 45 degree sides (2.093 um at w 6 um), so every netlist written from the GDS stopped at the guard. The guard now accepts 2.09 um.


21 Amplifier on the drawn coils
===============================

The lumped coils of the previous retune (Ls 7 nH, L1 26 nH, L2 4.4 nH) cannot be drawn with a self-resonance above the band. The amplifier was tuned again with the models of the drawn coils, first on the extracted core with the coils alone moved (``signoff sim signoff/elvon_coils.toml ac noise`` at the four corners, scratch copies of the project), then with the blocks moved on the schematic.

Placeholder coils near the old values (L1 of 4 um, 6 turns, 11.2 nH) put the stage-1 peak at 3.95 GHz with the coil's own capacitance, and the ripple at 5.25 dB at tt and 5.95 dB at ff_cold_high. L1 was then swept from 11.5 to 19.5 nH. At 15 to 16 nH the ripple at ff_cold_high stayed at 2.9 to 3.2 dB, and at 19 nH the noise figure at ss_hot_low rose to 4.87 dB as the coil's Q at 4 GHz fell to 3.8. L2 of w 4 um (Q 8.8 at 4 GHz) flattens the cascode's rise against w 6 or 8 um (Q 11 to 12), which took the ripple at ff_cold_high from 3.55 to 2.5 dB. Ls of w 8 um (Q 9.8) gains 0.07 dB of noise figure over w 6 um. The chosen coils are in the table.

.. list-table::
   :header-rows: 1

   * - Coil
     - w, s, d (um), turns
     - L (nH)
     - Q at 4 GHz
     - Self-resonance (GHz)
   * - Ls
     - 8, 2.1, 140, 5
     - 6.94
     - 9.8
     - 10.33
   * - L1
     - 4, 2.1, 110, 9
     - 17.44
     - 4.9
     - 7.65
   * - L2
     - 4, 2.1, 130, 4
     - 4.49
     - 8.8
     - 17.56

L1's capacitance is part of the stage-1 tank, which now peaks at 3.1 to 3.2 GHz, and Ls's is part of the input match.

The retune's targets were a least gain of 14 dB, a noise figure of at most 3.5 dB at tt and 4.5 dB at every corner, an IIP3 of at least -8 dBm at every corner and -5 dBm at tt, and at most 12 mW at tt. The gain and power targets are met. The noise and IIP3 targets were tried three times each, as recorded below, and both stay open in signoff/pending.

A noise breakdown of the schematic at ss_hot_low and 5.0 GHz (.noise with per-device output) gives 33.7 percent of the output noise from the source, 31.4 percent from M1's channel, 8.9 percent from XRB (the cascode's 700 ohm gate feed, which also damps the stage-1 tank), 8.5 percent from M2, 4.9 percent from R2 and 3.9 percent from the three coils. The IM3 at the slow corners comes from the cascode's input and output (IM3 at D3 -50.6 dBc against -61.3 dBc at D1 at ss_cold_low), so it falls with the swing that stage 1 gives M2's gate.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Figures (schematic, drawn coils, four corners)
     - Why it missed
   * - 1, noise: XRB from 700 ohm to 1.23 kohm
     - NF 3.37 dB at tt and 4.38 dB at ss_hot_low, least gain 18.2 dB, ripple 1.71 dB at most. IIP3 -7.62, -10.88, -11.93 and -9.96 dBm.
     - Less damping of the stage-1 tank adds 1.8 dB of stage-1 gain, which the cascode turns into IM3. The IIP3 falls under the -10 dBm of row iip3_transistors at two corners.
   * - 2, noise: XRB 2.1 kohm with R1 from 72 to 145 ohm
     - NF 3.40 and 4.48 dB, least gain 17.6 dB. IIP3 -7.67, -10.23, -11.33 and -9.78 dBm.
     - R1 takes back part of the damping, but the stage-1 gain at 4 GHz still rises, and the IIP3 row fails.
   * - 3, noise and IIP3: XRB 1.23 kohm with R2 from 80 to 57 ohm, or with L2 at 3.32 nH
     - R2: NF 4.31 dB, IIP3 -8.51 to -12.43 dBm, ripple 3.32 dB at ff_cold_high. L2: NF 4.68 dB, IIP3 -8.51 to -12.29 dBm.
     - Less cascode gain does not lower its IM3, which comes from M2's gate swing, and it costs ripple or noise.
   * - 1, IIP3: L2 at 3.32 nH (stage-2 peak 6 GHz) with XRB at 700 ohm
     - IIP3 unchanged at the slow corners within 0.2 dB, least gain 15.1 dB at ss_cold_low.
     - Same cause as above.
   * - 2, IIP3: R2 at 57 ohm with XRB at 700 ohm
     - Ripple up to 3.3 dB at ff_cold_high, IIP3 within 0.3 dB.
     - Same cause.
   * - 3, IIP3: XRB 1.04 kohm (l 3.3 um)
     - IIP3 -6.84, -10.38, -11.25 and -9.26 dBm, NF 4.50 dB.
     - Between attempts 1 and the kept value, it trades the IIP3 for the noise at the same rate.

The kept design holds XRB at 700 ohm and R1 at 72 ohm, so the stage-1 gain into M2 at 4 GHz is what it was. The trade between the two targets is the stage-1 gain itself: every change that lowers the noise figure at 5 GHz by raising it also lowers the IIP3 at the slow corners by about as many dB.


22 VB1 replica and the drawn Ls
===============================

The replica's source resistor was rppd, 535 ohm, for the 8.4 ohm of the lumped Ls. The drawn Ls has 5.33 ohm at 27 C on TopMetal2, which moves by 3800 ppm/K, against rppd's 170 ppm/K. At 85 C and some 6 mA the drop across Ls would then stand 7 mV over the replica's and starve M1 by some 7 percent. XRS1 is now rsil (3100 ppm/K), 1 by 48.4 um for 64 times 5.33 ohm. Both configurations carry the same DC resistance of the drawn Ls, with the metal's coefficient, so M1 draws the same current in both. Row m1_current holds M1's drain current (read from the source coil's inductor branch) within 8 percent of 64 times the replica's current at every corner. On the schematic the ratio is 1.014 at tt, 0.990 at ss_hot_low, 1.068 at ss_cold_low and 1.040 at ff_cold_high, where the replica's VDS of VGS against M1's larger VDS sets the remaining difference.


23 Coil sign-off
================

Each coil has a configuration of kind analog (signoff/coil_l1.toml and the others) with zero DRC errors and an LVS match by the kit's KLayout deck, which signoff runs for inductor2 and which compares the turns that it reads from the drawn metal. The coil's netlist for simulation is written from the GDS by layout/kit/coil_netlist.py, with w, s and d from the kit's deck and the turns counted on the drawn TopMetal2.

signoff counts only plain R and C lines in such a netlist and takes inductor2 for a kit device, so it finds 0 fF where Magic finds 67 fF (L1), and its pex check refuses the netlist. The coil rows run on that netlist and get no value. Both stand in signoff/pending with a reason that starts with 'tool:'. ``make coil-check``, which make test runs, stands in: it holds the model's capacitance at the drawn sizes (117, 70.7 and 147 fF) to at least half of Magic's and runs each coil's bench on its own netlist against the rows' 0.97 to 1.03 (L1 1.0019 and 0.9986). The planted one-turn-short L1 is caught by signoff's lvs, because the coil rows cannot run under signoff.


24 Nodesets
===========

The whole-LNA benches carried a .nodeset on the bias loop under its hierarchical names, with a comment saying that signoff renames them for the extracted core. signoff does not, so ngspice ignored the line in every extracted run. The line and its comment are gone from the benches that run on the extracted core, whose operating point starts the loop through its start-up branch at every corner, and op_idd_ma still voids a run under 2 mA. block_core names the flat extraction's nodes (xbias_ng), and headroom, which runs on the schematic only, keeps the hierarchical ones.

In the 30 mismatch samples of the ac bench at ss_hot_low (``make figures``, drawn coils), M1's current lies between 0.879 and 1.123 of the design value of that corner, because the samples move the replica and M1 apart and the design value is the corner's nominal one. Row m1_current judges the four corners only.


25 Resistance extraction of the core
====================================

The core is extracted for capacitance only. One run of signoff/elvon.toml's ac, linearity and startup benches at tt with parasitics = "rc" on elvon_core (1511 resistors in the netlist, scratch copy of the project) took 266 s for linearity against 126 s and 216 s for startup against 96 s. The clean-clone CI took 1247 s on eight cores and 2599 s on two (``taskset -c 0,1``), so the same factor on the extracted runs would bring the two-core run to some 80 to 90 minutes, past the 80 minutes allowed for it, and resistance extraction was not adopted.

The same run shows what the wires' resistance costs: least gain 18.01 dB against 18.97 dB at tt, IIP3 -4.85 against -3.96 dBm, 9.80 against 10.11 mW, and M1 at 1.023 of its design value against 1.014. These rows keep their margins at tt, and the other corners were not run with resistance.


26 Where the slow corners' distortion is made
=============================================

Two tones at 3.95 and 4.05 GHz, -35 dBm each, were run on the schematic with the drawn coils' models at the four corners and at ss, 85 C, 1.08 V with res and cap bcs, with the tones, IM3 and second-order products read at D1, G2, S3, D3, G4 and RFOUT (probe runs outside the project's benches, the same source, load and window as the linearity bench). The IM3 of each step was then split off as a phasor: the IM3 at a node less the IM3 of the node before it carried over by that step's own tone gain. The figures of the circuit before this work are given below as IM3 against the tone of its node.

.. list-table::
   :header-rows: 1

   * - Corner
     - D1
     - D3
     - RFOUT
     - IIP3
     - Added by the follower
   * - tt
     - -64.1 dBc
     - -58.4 dBc
     - -59.1 dBc
     - -5.45 dBm
     - -63.7 dBc
   * - ss_hot_low
     - -64.7 dBc
     - -56.3 dBc
     - -50.9 dBc
     - -9.53 dBm
     - -58.0 dBc
   * - ss_cold_low
     - -58.3 dBc
     - -50.4 dBc
     - -49.9 dBc
     - -10.03 dBm
     - -57.3 dBc
   * - ff_cold_high
     - -64.0 dBc
     - -53.5 dBc
     - -54.0 dBc
     - -7.99 dBm
     - -67.0 dBc
   * - ss, 85 C, 1.08 V, res and cap bcs
     - -67.0 dBc
     - -51.1 dBc
     - -47.4 dBc
     - -11.28 dBm
     - -57.0 dBc

Three mechanisms were found.

1. The follower mixes M2's second-order products. M2's square law leaves 4 mV at 100 MHz and 6 to 9 mV at 8 GHz on D3, and both reach the follower's gate through its coupling network. The follower's own second-order term mixes them with the tones into the IM3 sidebands. A lossless series trap at 8 GHz on G4 and a gate feed of 2 kohm (high-pass at 133 MHz) together took the follower's added IM3 at ss_hot_low from -58.0 to -66.4 dBc, which proves the mechanism; neither is kept, because the trap is an ideal coil and each costs 1 to 3 dB of gain. The follower adds most at 1.08 V, where RFOUT sits lowest (0.38 V at ss_hot_low) and the sink M5 keeps 120 mV over its saturation voltage. A narrower M4 (64 um, RFOUT 40 mV lower) made it worse (-54.3 dBc), and a wider one at the same current made it better (-63.8 dBc at 192 um), while the sink's width moved it by 1 dB either way.
2. M2 is biased past its IM3 null at 1.2 V and short of it at 1.08 V. M2's VDS is VDD less M3's VGS, so the density at which its expanding third-order term offsets the cascode's compression moves with the supply, not the temperature: some 18 uA/um at 1.08 V (at 85 and -40 C alike), 27 uA/um at 1.2 V and above 32 uA/um at 1.32 V, found by sweeping the VB2 replica's width at each corner. The constant-gm bias puts M2 at 13.7 uA/um at ss_cold_low, deep in the expanding region, and 21.5 uA/um at ss_hot_low.
3. M1's own IM3 at -40 C comes from its source junction at IN, which sits near 0 V, not from its overdrive. M1 narrowed to 48 or 56 um at the same current made D1 0.5 to 1 dB worse, M1's current raised by a quarter moved it by 0.5 dB, and M1's source area shrunk in a probe improved D1 by some 5 dB.

The fixes kept are the following.

1. lna_follower: M4 is twice as wide at the same current (192 um, 48 fingers of 4 um), so its VGS falls by some 50 mV, RFOUT rises and the sink keeps its headroom. M4's larger gate takes the place of the 65 fF equaliser capacitor XCT on D3, which is removed, and the coupling capacitor grows from 0.6 to 1.0 pF, so the follower keeps -3.0 dB from D3 (row follower_gain).
2. lna_bias: the VB2 replica takes one mirror unit (was two) and a branch from the supply through 32 kohm (XRV2, with XMV2 opening it in power-down), so M2's current follows the supply more than the temperature: 25, 20, 15 and 30 uA/um at tt, ss_hot_low, ss_cold_low and ff_cold_high. The branch goes as 1/R where the constant-gm loop goes as 1/R squared, so M2 also moves less at the res-bcs crossing. The branch was 27 kohm at first, which put M2 on its null at every corner, but at ff_cold_high the IM3 then came from fifth-order products and row im3_slope failed (section 27).

The circuit after this work gives the following on the schematic with the drawn coils' models, at the same level and by the same probe runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - D1
     - D3
     - RFOUT
     - IIP3
     - Added by the follower
   * - tt
     - -64.1 dBc
     - -58.4 dBc
     - -59.1 dBc
     - -5.46 dBm
     - -64.9 dBc
   * - ss_hot_low
     - -63.6 dBc
     - -59.1 dBc
     - -55.3 dBc
     - -7.37 dBm
     - -62.7 dBc
   * - ss_cold_low
     - -59.0 dBc
     - -52.3 dBc
     - -51.1 dBc
     - -9.43 dBm
     - -57.7 dBc
   * - ff_cold_high
     - -65.5 dBc
     - -58.2 dBc
     - -60.4 dBc
     - -4.78 dBm
     - -66.6 dBc
   * - ss, 85 C, 1.08 V, res and cap bcs
     - -66.1 dBc
     - -55.5 dBc
     - -52.8 dBc
     - -8.60 dBm
     - -64.9 dBc

The IIP3 rose by 2.2 dB at ss_hot_low, 0.6 dB at ss_cold_low, 3.2 dB at ff_cold_high and 2.7 dB at the res-and-cap-bcs crossing, and it stays at -5.5 dBm at tt. What is left at ss_cold_low is the follower (-58 dBc) and M1's IM3 at D1, carried through the cascode, which arrive at RFOUT close to in phase.

The headroom bench of ``make crossings`` (schematic) gives M1 at least 312 mV, M2 204 mV, M3 279 mV, M4 357 mV and M5 152 mV of VDS over VDSAT at every corner and crossing, the least of M2 and M5 at ss, 85 C, 1.08 V with res and cap bcs.


27 Targets of the linearity work
================================

The targets were a transistor IIP3 of at least -8 dBm at every corner and -5 dBm at tt, a noise figure of at most 3.5 dB at tt and 4.5 dB at every corner, a ripple of at most 2.5 dB and at most 12 mW at tt, in both configurations, with every binding limit held. The IIP3 is now the lower of the intercepts at -40 and -30 dBm a tone (linearity bench), and row im3_slope holds the slope of the IM3 between them to 2.5 to 3.5 dB per dB.

Each attempt below was run on the schematic with the drawn coils' models at the four corners (``signoff sim signoff/elvon_coils.toml BENCH --schematic``, and the probe runs of section 26 at -35 dBm a tone where so marked). Each missed for the reason given before the next was tried.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Figures (tt, ss_hot_low, ss_cold_low, ff_cold_high)
     - Why it missed
   * - 1, IIP3: the VB2 replica fed from the supply alone through an rppd of 1 by 55 um, the mirror units removed, with a power-down switch
     - IIP3 at -35 dBm -4.73, -8.29, -8.85 and -3.69 dBm. IM3 at D3 -70.0, -59.6, -59.1 and -66.8 dBc. Least gain 16.28 dB, ripple at most 2.67 dB, NF 3.63 and 4.88 dB.
     - The cascode reaches its null, but the follower (-56.5 dBc) and M1 (-60.6 dBc) add up at ss_cold_low. M2's current at ss_hot_low fell from 172 to 153 uA an instance, which cost 0.12 dB of NF there.
   * - 2, IIP3: attempt 1 with M1's drain and source swapped, the smaller diffusion on IN
     - IIP3 at -35 dBm -4.40, -7.97, -8.52 and -3.26 dBm, D1 at ss_cold_low -62.0 dBc. Ripple at most 2.47 dB. NF 3.68 and 4.97 dB.
     - Still 0.5 dB short at ss_cold_low, and M1's drain junction on D1 loads the stage-1 tank, which raises the NF at 5 GHz against its own open target.
   * - 3, IIP3: kept. One mirror unit and a supply branch for VB2 (32 kohm), M4 twice as wide, XCT removed and the follower's coupling capacitor at 1.0 pF
     - Extracted core, lower intercept, lumped coils: -4.33, -7.11, -8.39 and -3.43 dBm, slope 3.02, 3.03, 3.03 and 2.73. Drawn coils: -5.37, -7.53, -9.16 and -4.85 dBm, slope 3.01, 3.03, 3.02 and 2.84 (``make figures``).
     - Met at ss_hot_low and ff_cold_high in both configurations and at tt with the lumped coils. At ss_cold_low the follower's -58 dBc and M1's IM3 at D1, which comes from its source junction, arrive at RFOUT in phase, and neither moves with the bias of stage 2. With the drawn coils tt stays 0.37 dB short, because the bias that holds the slope at ff_cold_high leaves M2 below its null at 1.2 V.
   * - 1, noise: M1 at 80 um (ten instances), the replica's source resistor at 80 times the drawn Ls's resistance, on the follower change alone
     - NF 3.60, 4.64, 3.82 and 2.69 dB. IIP3 at -35 dBm -5.72, -8.41, -9.83 and -8.17 dBm. S11 -10.4 dB at ff_cold_high. 1.1 mW more at tt.
     - k = gm Rs rises from 1.25 to 1.55 and takes 0.27 dB off the NF at 5 GHz, short of 3.5 and 4.5 dB.
   * - 2, noise: XRB from 700 ohm to 1.23 kohm on the kept design
     - NF 3.44, 4.59, 3.56 and 2.51 dB. IIP3 -6.58, -10.07, -11.02 and -4.46 dBm. Least gain 16.94 dB, ripple at most 2.35 dB.
     - Less damping of the stage-1 tank raises the stage-1 gain by some 1.5 dB, which the follower and M1's IM3 turn into 1.7 dB less IIP3, under row iip3_transistors at ss_hot_low and ss_cold_low.
   * - 3, noise: attempts 1 and 2 together
     - NF 3.20, 4.35, 3.32 and 2.29 dB. IIP3 -5.90, -9.61, -10.61 and -2.70 dBm. S11 -9.9 dB at ff_cold_high, 11.5 mW at tt.
     - The noise targets are met, but the IIP3 falls under row iip3_transistors at ss_cold_low and under -5 dBm at tt.

Row im3_slope failed at ff_cold_high with the supply branch at 27 kohm. M2 then sat on its null at 1.32 V (33 uA/um), the IM3 at -40 dBm a tone fell to -79 to -94 dBc, and the IM3 at -30 dBm came from fifth-order products: the slope was 1.96 on the extracted core with the lumped coils, 2.55 with the drawn coils, and 4.59 and 3.57 on the schematic. The branch was then moved, with the figures below (lower intercept, slope at ff_cold_high).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Branch
     - Figures
     - Outcome
   * - The branch as a PMOS of 1 by 0.5 or 1 by 1 um in triode with 18 or 8 kohm of rppd, whose current rises at -40 C
     - Schematic: slope at ff_cold_high 3.66 and 3.81 (lumped, drawn) and 3.53 and 3.59. IIP3 at ss_cold_low -9.18 and -9.65 dBm.
     - M2 passes its null at ff_cold_high, and the compressing fifth order adds to the cubic there.
   * - 34 or 42 kohm of rppd (65 or 80 um)
     - Schematic: slope 2.52 and 2.68, or 2.89 and 2.91. IIP3 at tt -4.06 and -4.99 dBm, or -6.02 and -6.75 dBm.
     - 42 kohm fails row iip3_target_typical at tt, and 34 kohm leaves the slope 0.02 over its floor.
   * - 36 kohm (70 um)
     - Extracted: slope 2.89 and 2.92, IIP3 at tt -5.30 and -6.24 dBm.
     - Row iip3_target_typical fails at tt with the lumped coils.
   * - 32 kohm (62 um), kept
     - Extracted: slope 2.73 and 2.84, IIP3 at tt -4.33 and -5.37 dBm.
     - Both the slope and row iip3_target_typical hold.

The kept design holds the stage-1 gain where it was. Against the circuit before this work (extracted core, one level of -35 dBm a tone), the lower intercept rose by 1.7 to 2.0 dB at ss_hot_low and 3.3 to 3.8 dB at ff_cold_high, moved by 0.2 dB or less at ss_cold_low and fell by 0.1 to 0.4 dB at tt. The follower's added IM3 at 1.08 V and M1's junction at -40 C still tie the noise figure to the IIP3 through the stage-1 gain, so the noise target and the IIP3 target at ss_cold_low stay open.

The follower's gate network was also tried, at the four corners with the probe runs and not as attempts at the targets: a gate feed of 1 or 2 kohm instead of 10 kohm (high-pass above 100 MHz), a coupling capacitor of 0.3 pF with a 2 kohm feed, and a gate stopper of 300 or 500 ohm (low-pass against 8 GHz). Each moved the follower's added IM3 by 1 to 2.5 dB and cost 0.6 to 3 dB of gain at 4 GHz. A follower current of 1.25 times moved it by 2 dB for 1 mW. A sink M5 of 1.5 times or twice the width at the same current made the follower 5 dB worse at ss_cold_low, and one of two thirds moved it by 1.5 dB.


28 Cascode peak with the coils at 1.1 times
===========================================

Row cascode_peak of lna_cascode holds the peak of the cascode's own response between 4.7 and 5.7 GHz. With the coils at 1.1 times their inductance, ``make crossings`` gave 4.60 and 4.59 GHz at ss_hot_low and ss_cold_low before this work. The window was set for the ideal 4.4 nH coil, and L2's own capacitance lowers the peak by some 0.2 GHz. The three attempts below were run with block_cascode of crossings/elvon_crossings.toml on the schematic, and each was checked against the whole LNA's gain and noise figure at the slow corners (signoff/elvon_coils.toml, schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Figures
     - Why it missed
   * - 1, the 65 fF equaliser capacitor XCT removed, with the larger M4 of section 26 in its place
     - Peak at ss_hot_low, ss_cold_low and tt with the coils at 1.1 times: 4.61, 4.56 and 4.72 GHz, and 4.68 GHz at ss_cold_low with a coil Q of 8 (``make crossings``, doc/crossings.rst). At the nominal coils 4.80, 4.74 and 4.93 GHz.
     - M4's gate puts as much capacitance on D3 as XCT took off, so the peak stays where it was.
   * - 2, L2 drawn at d 118 um (4.01 nH) instead of 130 um (4.49 nH)
     - Peak with the coils at 1.1 times 4.84, 4.78 and 4.97 GHz. Least gain 14.89 dB at ss_cold_low, NF 3.98 dB at tt and 5.26 dB at ss_hot_low, IIP3 at tt -5.22 dBm with the lumped coils.
     - The peak row is met, but the gain at 4 GHz falls by 1 dB, the least gain comes within 0.9 dB of the 14 dB floor, the NF at ss_hot_low rises by 0.14 dB and row iip3_target_typical fails.
   * - 3, L2 drawn at d 124 um (4.25 nH)
     - Peak with the coils at 1.1 times 4.72, 4.66 and 4.84 GHz. Least gain 15.42 dB, NF 5.19 dB at ss_hot_low.
     - Still 0.04 GHz short at ss_cold_low, and it costs 0.5 dB of least gain and 0.07 dB of NF.

L2 stays at 4.49 nH. The whole LNA with the coils at 1.1 times keeps its small-signal rows (``make inductor-sweep``, doc/inductors.rst), so the miss is one of the block row's window, which stands in signoff/pending with these attempts, together with the case of a coil Q of 8 at ss_cold_low (4.68 GHz).


29 The whole IP drawn
=====================

layout/elvon_lna.py places elvon_core, the three coil cells and the wires between them. The core's RFIN, VSS, LD1, LD2 and RFOUT pins all sit on its left edge, with LD1 8 um above RFIN, so L1 is placed left of the core facing LD1 across a 41 um channel (the LD1 wire is 41 um of 8 um TopMetal1, 6.2 fF). Ls hangs under L1 and the core, and L2 sits over the core, so Ls and L2 are on opposite sides of it, with L1 between them in the signal's order. The channel carries RFIN and VSS down to Ls on 12 um of TopMetal2, LD2 and RFOUT up on 3 um of TopMetal2, and L1's VDD lead up to a 16 um TopMetal1 bus over the core's top edge, which also takes the core's VDD pin and L2's cold end. The outline is 531.6 by 863.6 um.

The kit's KLayout deck, which signoff runs on any cell that holds inductor2, extracted elvon_core alone first: MOS, the bent rsil and rppd and every cap_cmim came out with the schematic's sizes. On the whole GDS it matched 113 devices and 5 ports once the coils' substrate terminal was tied to VSS in the whole IP's schematic (cells/elvon_lna_coils.spice with a global VSS), because the deck joins the substrate under the coils' PWell block to the core's taps.

Every wire to a coil is listed, shape by shape, in build/gds/elvon_lna.routes.json, which the layout script writes beside the GDS. layout/kit/lna_include.py checks that each listed box is drawn in the top cell, and takes R from the sheet resistance and the vias of the kit's ITF (11 and 18 mohm per square on TopMetal2 and TopMetal1, 88 on Metal2 to Metal5, 1.1 ohm per TopVia2, 2.2 per TopVia1, 9 per lower cut), C to the substrate from the coil model's area and fringe terms (a shape over a lower one of the same wire counted only beyond it), the overlap and sidewall capacitance between wires, and L from the bars' partial self-inductance and their mutual terms. It writes build/layout/elvon_lna_coils.spice, which signoff/elvon_coils.toml includes, and, as ``make lna-netlist``, the whole IP's own netlist for signoff/elvon_lna.toml. The own netlist first ran inside ``make layout``, and the first clean-clone CI failed on it: lna_cg's planted fault cg_source_open builds with ``make layout``, and the core's extraction that the own netlist needs refuses the faulted core, so the fault's build failed instead of its LVS. The own netlist is now a step of its own, which make test runs before the sign-off.

The Ls path (lead and return) has 0.586 ohm at 27 C, mostly the 12 um TopMetal2 lanes and 24 um of Metal5 from the core's VSS strap. Drawing it under 0.1 ohm would need lanes some 70 um wide, so the path is carried instead: in the include, and in the lumped coil_ls of cells/coils_lumped.spice as RPATH (ls_path_r = 0.587 ohm, 3800 ppm/K), and make lna-check, which make test runs, stops when the drawn path moves more than 5 percent from that value. The VB1 replica does not copy it, and M1 runs 1.5 percent under 64 times the replica's current for it. Row m1_current holds in both configurations (0.975 to 1.058 with the lumped coils, ac bench at the four corners).

The LD2 wire is the longest (123 um up the channel and 45 um over the core), with 1.31 ohm, 145 pH and 20 fF. Its cuts are drawn at the least pitch on a 6 by 6 um stack next to the pin, because a handful of 9 ohm cuts would have added some 6 ohm to L2.


30 Coupling of the placed coils
===============================

layout/kit/coupling.py measures each placed coil from its drawn metal: the centre, the rings along the eight flats, and the leads on TopMetal1. It checks the winding sense that the drawn metal shows against the one that the labelled lead order and the instance's rotation and mirror give, and then sums the Neumann integral over the coils' filaments. Its tests hold two coaxial loops to Maxwell's formula within 1e-4, two parallel filaments to Grover's within 1e-9, the antiparallel case to the negative, and each coil's own inductance to cells/coils.spice within 10 percent (6.65, 16.86 and 4.20 nH against 6.94, 17.44 and 4.49 nH). The pairs as placed:

.. list-table::
   :header-rows: 1

   * - Pair
     - M (pH)
     - k on the main inductors
   * - Ls, L1
     - +80.07
     - +0.00761
   * - Ls, L2
     - +2.98
     - +0.00057
   * - L1, L2
     - -38.24
     - -0.00455

The factors are smaller than the 0.018 to 0.033 of coils 20 to 50 um apart edge to edge, because each coil's PWell-block marker keeps 30 um around its metal, so the metal of the closest pair (Ls and L1) is some 90 um apart. The sign is for currents from each coil's first terminal (Ls from RFIN, L1 and L2 from VDD).

The K lines stand at the deck's top level and name each coil's main inductor by its flattened name (L.xdut.xls.xl.lmain). Two coils' signal wires that run side by side (LD1 and RFIN, 0.39 fF) meet there as well, by the flattened names of their nodes.

Two faults in ngspice were found with the include in place, and both are handled in the project's files:

- The wires' tens of pH against their few fF resonate near 100 GHz, and the startup bench stopped at ff_cold_high with 'timestep too small' at the bias. Each wire's inductance is shunted by its reactance at 50 GHz, which moves it by 1 percent in the band.
- With K lines in the deck, the second tran of the linearity benches (the -30 dBm level, set by alter) gave IM3 that no fresh run gives: -45.7 dBc at D3 at tt, and -19 dBc at RFOUT with the coupling doubled at the other sign, where a run of the -30 dBm level alone gives -52.0 and -52.6 dBc. Row im3_slope caught it (3.63 at ff_cold_high). Both linearity benches now reset the circuit before the second level, and then agree with the fresh runs to 0.02 dB.

With the wires and the coupling, and the wires alone, the gain at tt rises by 0.6 dB because the stage-2 peak moves from 5.5 to 5.2 GHz with L2's 145 pH lead and 20 fF, and the ripple moves from 1.35 to 1.43 dB (ac bench at tt). No retune was needed: every row that held before holds in both configurations (section 31).

``make coupling-sweep`` runs the ac and stability benches at the four corners with every coupling factor doubled, at its own sign and at the other (ELVON doubled coupling). Every row holds: least gain 17.58 and 17.31 dB, ripple at most 1.73 and 2.36 dB, S11 at most -12.21 and -12.18 dB, Rollett K at least 181 and 518, |delta| at most 0.48, the first figure of each pair with the coupling's own sign.


31 Rows with the wires and the coupling
=======================================

``signoff run signoff/elvon_coils.toml`` on the present design, with the include of section 29 in every run, ends open only on row iip3_mismatch, which stands in signoff/pending. The worst figures are given below against the same run before the whole IP was drawn.

.. list-table::
   :header-rows: 1

   * - Row
     - With wires and coupling
     - Before
   * - gain (ss_hot_low)
     - 17.51 dB
     - 16.85 dB
   * - ripple (ff_cold_high)
     - 1.87 dB
     - 1.74 dB
   * - s11 (ff_cold_high)
     - -12.21 dB
     - -12.65 dB
   * - noise_figure (ss_hot_low), at tt
     - 4.86 dB, 3.64 dB
     - 4.84 dB, 3.61 dB
   * - rollett_k (ff_cold_high)
     - 259
     - 450
   * - m1_current
     - 0.975 to 1.058
     - 0.990 to 1.068
   * - iip3_transistors (ss_cold_low), at tt
     - -8.03 dBm, -3.78 dBm
     - -9.16 dBm, -5.37 dBm
   * - im3_slope (ff_cold_high)
     - 2.57
     - 2.84
   * - iip3_mismatch, least of 30
     - -10.35 dBm, 2 under -10 dBm
     - -11.13 dBm, 4 under -10 dBm

With the drawn coils the IIP3 target of -8 dBm at every corner is now met. The linearity bench without the K lines gives the same figures at tt (-3.76 dBm), so the gain is in the wires, whose Ls path adds 0.59 ohm of degeneration to M1 and whose L2 lead moves the cascode's peak. With the lumped coils, whose coil_ls carries the Ls path's resistance but no lead inductance, the IIP3 at ss_cold_low is -8.37 dBm (linearity bench at the four corners), so the target stays pending for that configuration. The noise figure target stays missed in both.

No retune was made. The stage-2 peak at 5.2 GHz keeps the ripple under 1.9 dB at every corner, and the gain rose, so the tanks were left as they are.


32 In the package
=================

The benches of sections 1 to 31 hold VDD and VSS on ideal sources. With the die's ground reached from the board through a bond, the input's return and every stage's signal current shared that ground, and a bond of 0.2 nH with VDD stiff made ELVON oscillate near 3.95 GHz (review of the whole IP as drawn, H1). The package benches now put a bond of L in series with 0.1 ohm on VDD and on VSS between the board and the die (benches/package.spice), after the IP's own trunks from each pin to its farthest stage, which ``make layout`` measures from the drawn metal and writes into the include. The deck's node 0 is the die's tapped ground, and the 50 ohm source and the supply sit on the board's ground. With the trunks estimated at 0.1 nH each, the design before this work gave a least K of -0.01 over the grid at tt, and 9 of its 12 points under 1 (schematic, drawn coils with their wires, held-out runs outside the project's benches).

Probe runs of the same kind, with one stage's supply at a time made ideal and local, showed which loops the bonds close. With L1's cold end on a local supply the least K over the grid rose to 1.51, with the core's VDD (the follower and the bias) on it to 8.31, and with L2's alone it stayed at -0.35. The follower's drain current, which reaches the mixer input on the die's ground, and stage 1's tank current return to the board through both bonds and lift the die's ground under the common-gate input.

Two levers were tried. The first split the grounds: Ls's return and M1's gate decoupling on a second, metal-only ground pin (VSSIN), the stages on VSS. It made the least K worse, -0.18 at tt alone, -2.77 with 100 pF of die decoupling behind 0.5 ohm between VDD and VSS, -0.80 behind 2 ohm, and 0.42 with lna_cg's own VDD decoupling moved onto VSSIN, because every stage shares one VDD and stage 1's signal current then had to cross both ground bonds to reach its source. The second, die decoupling with a series loss on one ground, held the whole grid: 100 pF behind 0.5 ohm gave a least K of 5.5 at tt and 4.4 at ff_cold_high. The grounds stay one net, and no pin is added.

The decoupling was sized on the same schematic runs with the trunks at 0.2 nH on VDD and on VSS. The least K always fell at the stiffest VDD and 0.3 nH on VSS, where the bond and the capacitor resonate near 0.8 GHz. At ff_cold_high it was 1.53 with 30 pF, 2.14 with 40 pF and 2.80 with 50 pF behind 1 ohm, and with 50 pF it rose from 1.54 behind 0.3 ohm to 3.08 behind 1.2 ohm and then fell, to 2.03 behind 2.5 ohm. 40 pF behind 1.5 ohm, with the rsil's resistance at each corner's temperature, 0.1 nH of trunk on VDD, 0.2 nH on VSS and 30 pH in series with the capacitor, gave 2.26 to 5.56 at the four corners, and it fits over the core. An inductance in series with the capacitor, as a distant decap would have, undid it: with 50 pF behind 1.5 ohm, which gave 3.23 alone, 0.1 nH gave 1.52 at ff_cold_high and 0.2 nH 0.16. lna_decap (ten units of 4.0 pF, each behind its own rsil of 15 ohm) is therefore drawn on top of the core, over the follower and the bias block, with its VDD rails at both edges. L1's cold end comes onto the lower rail's left end and L2's onto the upper rail, the IP's VDD pin sits at the lower rail's right end, and the core's VDD trunk and VSS plates tie into the rails from below.

On the extracted core with the include's trunks (0.64 ohm and 139 pH on VDD, 1.59 ohm and 252 pH on VSS), the least K over the grid is 3.21 at ff_cold_high and 4.85 to 9.64 at the other corners, always at the stiffest VDD with 0.3 nH on VSS, and |delta| is at most 0.29 (``signoff sim signoff/elvon_coils.toml package_stability --samples 0``). The kicks into D1 decay with time constants of 0.12 to 0.14 ns at every extreme and at the least K, with the twin's floor 72 to 79 dB under the first peak (package_kick). In the nominal package the least gain is 17.20 dB, the ripple at most 2.10 dB, S11 at most -13.47 dB and the noise figure at most 4.87 dB (package_ac). The series loss turned out not to be what K rests on: with every rsil shorted the least K at ff_cold_high is 3.10 against 3.21, because the trunks' own resistance damps the bond loop. With the units drawn at a tenth of their length (4 pF) it falls to 0.17 at ff_cold_high and under 1 at two corners, so the planted fault decap_tenth of signoff/elvon_coils.toml removes the capacitance, and the fault decap_loss_out, which shorts the rsil, is caught by the block's own ESR row in signoff/lna_decap.toml.


33 RFOUT wire and L2 retuned for the decap
==========================================

The decap on top of the core moved L2 up by 172 um, and its lead (the LD2 wire up the channel and over to the coil) grew from 145 to 313 pH, which moved the cascode's peak from 5.2 to 5.0 GHz. The RFOUT wire, up the channel and over the top of the decap to the right edge, was 423 um long, and the include first carried it as a stub on RFOUT with the mixer input at the core's pin. With the mixer input at the wire's far end, where it is joined, the ripple at ff_cold_high was 2.79 dB against 2.54 dB with the stub, against row ripple_target's 2.5 dB (ac bench, extracted core, drawn coils).

The RFOUT wire now crosses the core to the right edge in the gap between the bias block and the decap, on TopMetal2 with a TopMetal1 bridge under the decap's VDD tie, 247 um long (3.0 ohm, 241 pH, 24.7 fF), and every bench that holds the whole IP places it between the IP's pin and the mixer input (XOUTW, rfout_wire). The lumped and drawn-coil configurations without the whole IP's include join the two through 1 mohm. The ripple at ff_cold_high fell to 2.61 dB. L2's inner diameter then went from 130 to 120 um, 4.49 to 4.09 nH at low frequency, which gives 2.25 dB (124 um gave 2.40 dB and 118 um 2.16 dB, ac bench at the four corners). The lumped configuration's IIP3 at tt fell to -5.13 dBm with the shorter L2, under the -5 dBm of row iip3_target_typical, because its coil_l2 carried no lead, so the lumped coil_l2 now carries the drawn LD2 lead (1.86 ohm, 0.313 nH) and gives -4.61 dBm. ``make lna-check`` holds both lumped wires, the Ls path and the L2 lead, to 5 percent of the drawn ones.


34 Layout and flow failures of the package work
===============================================

- The decap's VDD tie to the core's trunk sat 1.5 um from the VB2 line on TopMetal2, against TM2.b's 2.0 um, and the RFOUT wire's TopVia2 cuts had less than TV2.d's 0.5 um of TopMetal2 around them. Both were moved (signoff run --only drc of elvon_core and elvon_lna).
- The include writer's first VDD trunk listed the IP's pin and the decap's rail as two runs over the same metal. Their filaments coincide, and the Neumann integral split without end until the process was killed at 24 GB. trunk_figures now refuses two runs of one metal that overlap.
- ngspice's ``set`` took the least K's bond (0.3n) as a number and named the kick's files 3E-10, which the post could not match to its grid. The deck quotes the value.
- The kit's antenna deck found, beside the two NMOS dummies of lna_bias of the review's H6, every gate of M1 in lna_cg and of M3 in the cascode on their blocks' own runs: their gates reached the TopMetal1 of the decoupling plates while the diode on VB1 and VB3 (the drains of lna_bias's clamps) joined them only through the core's TopMetal2 lines. Each dummy gate of lna_bias now goes to its own substrate tap through Metal1, and each gate's TopMetal1 of lna_cg and lna_cascode stops short of its plate and joins it on a TopMetal2 bridge. ``make antenna`` runs the kit's antenna deck on every drawn GDS, one thread, and its planted dummy gate on the VSS rail must fail it.


35 Run times of the package benches
===================================

The CPU time of each package bench at tt, on one core, is given below (``/usr/bin/time signoff sim signoff/elvon_coils.toml BENCH --corner tt --samples 0``, extracted core).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in one deck
     - CPU time at tt
   * - package_ac
     - ac and noise in the nominal package
     - 7.4 s
   * - package_stability
     - 12 S-parameter runs, the whole grid
     - 19.9 s
   * - package_kick
     - the grid's 12 S-parameter runs, then 5 kicks and 5 twins of 12 ns, trap at 4 ps
     - 244 s

Each runs at the four corners in ``signoff run``, and the fault decap_tenth reruns package_stability at every corner.
