======================================================
ELVON wideband LNA for MB-OFDM band group 1, datasheet
======================================================

1 Description
=============

ELVON is a low-noise amplifier IP in IHP SG13G2 for band group 1 of an MB-OFDM ultra-wideband receiver. It gives at least 11 dB of flat gain from 3.1 to 5.0 GHz (2 Vout/Vs from a 50 ohm source into the mixer input) on one 1.2 V supply. Two stages are tuned apart. A common-gate input stage (lna_cg) with a shunt-peaked load peaks at the low end of the band and sets the 50 ohm input match. A cascode stage (lna_cascode) peaks at the high end, so the product of the two is flat. A source follower (lna_follower) drives the mixer input, and a constant-gm bias (lna_bias) with start-up and power-down sets every stage current.

The drawn core (elvon_core) holds the four blocks and the wires between them. The three inductors (Ls, L1, L2) stay outside the core and are the integrator's, as are the pad and its ESD.

::

            Ls (7 nH)         L1 (26 nH) to VDD       L2 (4.4 nH) to VDD
               |                   | LD1                     | LD2
   RFIN --+----+--[ lna_cg ]-------+ D1 --[ lna_cascode ]----+ D3 --[ lna_follower ]-- RFOUT
          |          | VB1                   | VB2 VB3                  | VB4 VG4
        pad          +-----------------------+--------------------------+
       150 fF                         [ lna_bias ] <-- PD
                      '--------------------- elvon_core ----------------------'

The top level elvon_lna (cells/elvon_lna.spice) is elvon_core with the three inductor models, and the Verilog-A model (model/elvon_lna.va, section 6) stands for it between RFIN and RFOUT.

2 Pins
======

The pins of the top level and of the drawn core are given below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 60

   * - Pin
     - elvon_lna
     - elvon_core
     - Function
   * - VDD
     - yes
     - yes (TopMetal1, top edge)
     - Supply, 1.2 V nominal. It also feeds L1 and L2.
   * - VSS
     - yes
     - yes (Metal5, left edge)
     - Ground and substrate.
   * - RFIN
     - yes
     - yes (TopMetal1, left edge)
     - RF input from the pad. Ls goes from RFIN to VSS and carries the input stage's 4 mA.
   * - RFOUT
     - yes
     - yes (TopMetal1, left edge)
     - RF output to the mixer input, DC-coupled from the follower's source.
   * - PD
     - yes
     - yes (Metal3, right edge)
     - Power-down, active high. With PD low the LNA runs, and with PD high every current stops and VB3 and VG4 are pulled low.
   * - LD1
     - no
     - yes (TopMetal1, left edge)
     - Load of the input stage. L1 goes from VDD to LD1.
   * - LD2
     - no
     - yes (Metal2, 1.2 um, left edge)
     - Load of the cascode stage. L2 goes from VDD to LD2.

3 Operating conditions
======================

Every figure of section 4 holds over the conditions below, which are the corners of the specification.

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Source impedance
     -
     - 50
     -
     - ohm
   * - Pad and ESD at RFIN
     -
     - 150
     -
     - fF
   * - Mixer input at RFOUT (kit devices, 150 fF parallel with 2 kohm)
     -
     - 150, 2
     -
     - fF, kohm
   * - PD low level, high level
     - 0, VDD
     -
     -
     - V

The four corners are tt (1.2 V, 27 C), ss_hot_low (ss, 1.08 V, 85 C, resistors, capacitors and HBT wcs), ss_cold_low (ss, 1.08 V, -40 C, wcs) and ff_cold_high (ff, 1.32 V, -40 C, bcs). The mismatch row runs 30 fixed-seed process-and-mismatch samples at ss_hot_low.

4 Electrical characteristics
============================

The table gives every row of the specification and the project's own rows, with the least, typical (tt) and greatest figure over the corners where the row runs. Rows marked stretch gate nothing, and rows marked own are the project's. The source column says which netlist made the figure: the extracted core is elvon_core extracted from its layout with the inductor models attached, and the model is the Verilog-A model of section 6, fitted at each corner. Every figure comes from the runs named below the table, made by ``make datasheet``.

.. include:: datasheet_rows.rst

5 Typical curves
================

The curves below come from the same runs as section 4 (``make figures``), on the extracted core. Each figure's footer names its run.

.. figure:: figures/gain_corners.png

   Gain and S11 at the four corners, extracted core.

.. figure:: figures/noise_corners.png

   Noise figure over the band at the four corners, extracted core.

.. figure:: figures/stages.png

   The two staggered stages (RFIN to D1, D1 to D3) and their product at tt, extracted core.

.. figure:: figures/stability.png

   Rollett K and the size of delta from 0.1 to 20 GHz at the four corners, extracted core.

.. figure:: figures/startup.png

   Supply current through the 100 us supply ramp, power-down and its release at tt, extracted core.

.. figure:: figures/mismatch.png

   Gain at 4 GHz in the 30 fixed-seed process-and-mismatch samples at ss_hot_low, extracted core.

.. figure:: figures/model_two_tone.png

   Output tone and IM3 against input power at 3.95 and 4.05 GHz at tt: the model as lines, the extracted core as points (``make model-sweeps``).

6 Model
=======

6.1 Equations
-------------

model/elvon_lna.va is one Verilog-A module for OpenVAF with the ports rfin and rfout. Its supply current is not modelled. It is continuous in time and uses no event functions. Each stage is a transconductance behind a pole, built from an internal node, into a load of its own. With x the voltage of a stage's internal node and v its input,

.. math::

   x + \tau \frac{dx}{dt} = v

   i_\mathrm{out} = -g_m \, f(x) - \frac{d}{dt} \left[ \frac{g_m b}{\omega_\mathrm{fit}} \, h(x) \right]

   f(x) = s \tanh\left( \frac{p(x)}{s} \right), \quad a_i = a + \frac{1}{3 s^2}

   p(x) = \begin{cases} x_l \tanh(x / x_l), \; x_l = 1/\sqrt{-3 a_i} & a_i < 0 \\ (x + a_i x^3) / \sqrt{1 + a_i^2 x^4} & a_i \ge 0 \end{cases}

   h(x) = \left[ x_c \tanh(x / x_c) \right]^3, \quad x_c = 1/\sqrt{3 \sqrt{a^2 + b^2}}

so that for a small signal each stage's current is gm (x + (a + jb) x^3) at the fitting frequency of 4 GHz: a is the conductive and b the reactive part of the stage's cubic. The outer tanh saturates the stage at s, and the inner part p carries the cubic less what the outer tanh adds, so for a small signal the whole has the cubic a. An expanding inner part returns to the small-signal slope at large drive instead of growing without bound.

The loads of stage 1 (D1) and stage 2 (D3) are each a conductance g and capacitance c in parallel with the stage inductor l in series with its resistance r. The follower drives its own go and co at RFOUT, and the mixer input is outside the model. The input is the admittance gin + j omega cin in parallel with a branch rls + j omega lin (Ls and its loss), less gds1 times V(D1) (the input device's output conductance, which joins RFIN to D1). White noise currents nin, nd1, nd3 and nout are injected at RFIN, D1, D3 and RFOUT.

6.2 Fit
-------

The model bench (``signoff sim signoff/elvon.toml model``, and in CI every ``signoff run``) fits every parameter at each corner from block runs alone, never from the whole-LNA runs that it compares the model with.

- The small-signal run drives the four blocks in a chain with their real neighbours as loads, and senses the input current and each node. Each stage's gain from its input node to its output node is fitted from 2 to 7 GHz to gm / (1 + j omega tau) over its load, with l held at the drawn inductor value (the gain alone fixes only the ratios of the load). The input admittance gives gin, cin, rls, lin and gds1. The follower's gain, its output admittance (from a test current into RFOUT with the source off) and the load's own admittance give gm3, tau3, go3 and co3.
- The two-tone run (3.95 and 4.05 GHz, -35 dBm each) gives the tones and IM3 sidebands at every node. Each stage's cubic a + jb is the IM3 that the stage adds, after the IM3 at its input is passed on linearly, referred to its internal node. The IM3 of the first cut is made in the cascode stage and the follower, and each stage's term is fitted from its own products.
- The one-tone run at 4 GHz and -15 dBm, near the transistors' 1 dB compression point, gives each stage's large-signal gain against its fitted small-signal gain. Each stage's saturation s is the weakest that gives the stage that compression at the tone on its internal node, and its cubic a is refitted with it, so that the model gives both the measured IM3 at the two-tone drive and the measured compression at the large tone. A stage that compresses no more than its cubic alone gets no saturation (s of 100 V).
- The noise runs give the output noise at D1, D3 and RFOUT. The four white densities are fitted one stage after another from the input, with the 50 ohm source (at 290 K) and the thermal noise of the mixer input counted as known.

The block runs use each block's own extraction, because the core's extraction is flat and has no node between the blocks where a stage can be driven or sensed alone. The wire between the blocks is taken from the core's extraction: the capacitance on each net between blocks in the core less the same net in the blocks' own extractions is placed from that net to ground in the block runs, so the block runs carry the drawn wires and no estimate. The tables below list these wire capacitances.

The bench then builds the model with OpenVAF in its own run folder, runs it (AC, noise, two-tone at 4 GHz), runs the whole extracted core the same way, and prints the model's peak gain against the transistors' (row model_agreement), the model's IIP3 (stretch row iip3), the model's least gain (row model_gain) and the size of the model's IIP3 less the transistors' (row model_iip3), with both noise figures at 3.1 and 5.0 GHz. The fit code (elvon/fit.py, elvon/model.py) has its cases in tests/test_fit.py.

6.3 Parameters
--------------

.. include:: datasheet_model.rst

6.4 Across the band
-------------------

``make model-sweeps`` runs the fitted model of each corner from 3.1 to 5.0 GHz for the IIP3 and the one-tone 1 dB compression point, and checks both against the extracted core at 4 GHz and tt. The record is doc/model_sweeps.rst. The saturations are fitted at 4 GHz only, so the model's compression elsewhere in the band is an extrapolation, and the record gives the transistors' own at 4 GHz and tt beside it. At 4 GHz and tt the model's input P1dB is -17.5 dBm against the transistors' -17.0 dBm, and its IM3 at -20 dBm per tone is within 1.0 dB of theirs. Across the band the model's least IIP3 is -5.91, -10.48, -9.59 and -9.20 dBm at tt, ss_hot_low, ss_cold_low and ff_cold_high, each at 3.1 GHz, and its least input P1dB -18.2, -20.7, -17.9 and -17.0 dBm. At ss_hot_low the model's IIP3 is under -10 dBm from 3.1 to 3.6 GHz, while the stretch row iip3 judges it at 4 GHz alone.

7 Power-down and start-up
=========================

With PD low the constant-gm loop starts from its start-up circuit and sets every stage current. With PD high the bias loop and every mirror are off, and VB3 and VG4 are pulled low, so the cascode and the follower draw no current either. The start-up rows of section 4 give the supply current after a 100 us supply ramp and after PD release, the settling time from the release, the power and the current with PD high. At tt the LNA draws 8.35 mA (10.02 mW) and settles within 2 percent 0.71 us after PD is released (0.95 us at ss_cold_low), and with PD high it draws 8.4 nA (15.4 nA at ss_hot_low), from the runs of section 4 on the extracted core. The curves of section 5 show the start-up from the ramp, the power-down and the release. Every bench except the start-up bench begins from an operating point with a node set on the bias loop, because the loop also has a zero-current state. The start-up bench shows that the circuit leaves that state by itself, from the supply ramp and from the release of PD.

8 Layout
========

Each block is drawn by a KLayout script in layout/ from the kit's parametric cells and has its own configuration in signoff/ (DRC clean, LVS matched, one row on its own bench). The core places the four blocks and draws the wires between them. The areas below are the bounding boxes that ``signoff run`` reports.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - lna_cg
     - 140.2 by 107.3
     - 15046
   * - lna_cascode
     - 95.7 by 63.2
     - 6048
   * - lna_follower
     - 41.9 by 70.1
     - 2940
   * - lna_bias
     - 102.2 by 110.6
     - 11308
   * - elvon_core
     - 203.3 by 226.1
     - 45966

Most of each block is MIM capacitance for decoupling. The pictures are doc/figures/layout_{cell}.png (``make layout-figures``).

.. figure:: figures/layout_elvon_core.png

   The drawn core.

9 Integration
=============

The three inductors are not part of the IP. The design and every figure of this datasheet assume the values below, each with a Q near 10 over the band (cells/inductor_q10.spice: 508 ohm/nH in parallel, 1.20 ohm/nH in series).

.. list-table::
   :header-rows: 1

   * - Inductor
     - Between
     - Value (nH)
     - DC current (mA, tt)
   * - Ls
     - RFIN and VSS
     - 7
     - 4.0
   * - L1
     - VDD and LD1
     - 26
     - 4.0
   * - L2
     - VDD and LD2
     - 4.4
     - 0.9

The VB1 replica of lna_bias copies the 8.4 ohm of Ls's DC resistance, so Ls should keep a DC resistance near that value. ``make inductor-sweep`` runs the function, ac, noise, stability and linearity benches on the extracted core at the four corners with the three inductors together at 0.9 and 1.1 times their value and with a self-resonance at 10 and 7 GHz (a shunt capacitance across each coil), 24 cases in all. The record is doc/inductors.rst. Its outcome sets the requirements below.

.. list-table::
   :header-rows: 1

   * - Requirement on Ls, L1 and L2
     - Value
     - What the sweep shows
   * - Tolerance of the value
     - within 10 percent
     - Every row of the specification holds at 0.9 and 1.1 times. The project's own IIP3 row falls to -10.25 dBm at ss_cold_low with 0.9 times.
   * - Q in band
     - 10 or more
     - The design and every figure assume a Q near 10.
   * - Self-resonance
     - 10 GHz or above
     - Every row of the specification holds with a self-resonance at 10 GHz, also at 0.9 and 1.1 times. At 7 GHz the ripple reaches 4.05 to 5.20 dB at every corner, against the specification's 3 dB. The project's own IIP3 row falls to -10.52 dBm at ss_hot_low with 1.1 times and 10 GHz.

A self-resonance at 10 GHz is a shunt capacitance of 9.7 fF across L1, 36 fF across Ls and 58 fF across L2.

The pad and ESD should stay near 150 fF, because they are part of the input match with Ls. The mixer input should look like 150 fF in parallel with 2 kohm, and the follower drives it DC-coupled.

10 Verification state
=====================

Every row of section 4 is met at every corner where it runs, in the runs named there. In CI, ``.ci/run`` runs the pytest cases, builds the layouts and runs ``signoff run`` on signoff/elvon.toml, signoff/elvon_core.toml and the four block configurations. signoff/elvon.toml holds every row of section 4, the DRC and LVS of the drawn core, and the planted fault coupling_cap_tenth, which must fail row model_gain. The block and core configurations hold DRC, LVS and one row each, and lna_cg and lna_bias a planted fault of their own.

The items below are open and stand in signoff/pending, which CI prints. Each is a case outside the corners of the specification, run by a make target outside CI, where the project's own IIP3 row (-10 dBm on the transistors) misses.

.. list-table::
   :header-rows: 1

   * - Item
     - Case
     - Figure
     - Record
   * - crossing_iip3_rc_bcs
     - ss, 85 C, 1.08 V, res and cap bcs, schematic
     - -11.51 dBm
     - doc/crossings.rst
   * - crossing_iip3_ff_rc_wcs
     - ff, -40 C, 1.32 V, res and cap wcs, schematic
     - -10.37 dBm
     - doc/crossings.rst
   * - inductor_sweep_iip3
     - ss_cold_low with the inductors at 0.9 times, and ss_hot_low at 1.1 times with a self-resonance at 10 GHz, extracted core
     - -10.25 and -10.52 dBm
     - doc/inductors.rst

No row judges the IIP3 away from 4 GHz. On the model, ``make model-sweeps`` puts it under -10 dBm at ss_hot_low from 3.1 to 3.6 GHz (-10.48 dBm at 3.1 GHz), and the transistors were not run there.

The following are not checked by any run of the project: the kit's density and antenna rules (signoff runs them only on cells marked for density), electromigration and IR drop, and the supply current of the model, which the model does not have. The mismatch row gain_mismatch runs on the extracted core like every row of signoff/elvon.toml, where the specification names the schematic. The one-tone compression of the transistors is run only at 4 GHz and tt (doc/model_sweeps.rst), and the model's compression elsewhere is an extrapolation of saturations fitted at 4 GHz.
