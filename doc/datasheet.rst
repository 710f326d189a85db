======================================================
ELVON wideband LNA for MB-OFDM band group 1, datasheet
======================================================

1 Description
=============

ELVON is a low-noise amplifier IP in IHP SG13G2 for band group 1 of an MB-OFDM ultra-wideband receiver. It gives at least 11 dB of flat gain from 3.1 to 5.0 GHz (2 Vout/Vs from a 50 ohm source into the mixer input) on one 1.2 V supply. Two stages are tuned apart. A common-gate input stage (lna_cg) with a shunt-peaked load peaks at the low end of the band and sets the 50 ohm input match. A cascode stage (lna_cascode) peaks at the high end, so the product of the two is flat. A source follower (lna_follower) drives the mixer input, and a constant-gm bias (lna_bias) with start-up and power-down sets every stage current.

The drawn core (elvon_core) holds the four blocks, the wires between them and the die decoupling lna_decap, 40 pF behind 1.5 ohm between VDD and VSS, drawn over the follower and the bias block so that the stages' signal currents close on the die and not through the package's bonds (section 9.1). The three coils (Ls, L1, L2) are drawn as cells of their own, coil_ls, coil_l1 and coil_l2, each the kit's symmetric octagonal inductor2 PCell on TopMetal2. They are placed beside the core and wired to its pins at integration (section 9). The pad and its ESD are the integrator's.

::

            Ls (6.94 nH)      L1 (17.4 nH) to VDD     L2 (4.09 nH) to VDD
               |                   | LD1                     | LD2
   RFIN --+----+--[ lna_cg ]-------+ D1 --[ lna_cascode ]----+ D3 --[ lna_follower ]-- RFOUT
          |          | VB1                   | VB2 VB3                  | VB4 VG4
        pad          +-----------------------+--------------------------+
       150 fF                         [ lna_bias ] <-- PD
                         VDD --[ lna_decap ]-- VSS
                      '--------------------- elvon_core ----------------------'

The top level elvon_lna (cells/elvon_lna.spice) is elvon_core with the three coils. Each configuration brings its own coils: lumped coils with a Q of 10 (cells/coils_lumped.spice, with the drawn Ls path's resistance and L2's drawn lead) or the models of the drawn coils with their wires and coupling as placed in the whole IP (the include that ``make layout`` writes from the whole GDS, section 8.2), both from the geometry and values of cells/coils.spice. The Verilog-A model (model/elvon_lna.va, section 6) stands for the whole LNA between RFIN and RFOUT.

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
     - yes (TopMetal2, left edge, on lna_decap's lower rail)
     - Supply, 1.2 V nominal. It also feeds coil_l1 and coil_l2, whose cold ends come onto lna_decap's rails.
   * - VSS
     - yes
     - yes (Metal5, left edge)
     - Ground and substrate.
   * - RFIN
     - yes
     - yes (TopMetal1, left edge)
     - RF input from the pad. coil_ls joins RFIN to VSS and carries the input stage's 4.06 mA (tt).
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
     - Load of the input stage. coil_l1 joins VDD to LD1.
   * - LD2
     - no
     - yes (Metal2, 1.2 um, left edge)
     - Load of the cascode stage. coil_l2 joins VDD to LD2.

3 Operating conditions
======================

The figures of section 4 are taken at the four corners named below the table.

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

The four corners are tt (1.2 V, 27 C), ss_hot_low (ss, 1.08 V, 85 C, resistors, capacitors and HBT wcs), ss_cold_low (ss, 1.08 V, -40 C, wcs) and ff_cold_high (ff, 1.32 V, -40 C, bcs). The mismatch rows run 30 fixed-seed process-and-mismatch samples, the gain at ss_hot_low and the IIP3 (drawn coils only) at ss_cold_low, the corner of least IIP3. The coils are at their nominal geometry at every corner, and the drawn coils' models follow the temperature of the corner.

4 Electrical characteristics
============================

Two configurations hold the rows, and both simulate elvon_core extracted from its layout. signoff/elvon.toml, whose specification limits are locked, attaches lumped coils with a Q of 10 at 4 GHz that carry the drawn coils' low-frequency inductance, DC resistance and oxide and substrate branches. signoff/elvon_coils.toml runs the same benches with the models of the drawn coils and holds every binding limit of the specification as a row of the project's own, with the noise figure at tt at most 4.0 dB.

The table gives every row of both configurations, with the least, typical (tt) and greatest figure over the corners where the row runs. A row that both configurations hold is given from the one with the smaller margin to its limit, and the Coils column names it (worse). Where both give the same worst figure to the digits shown, the column reads both (equal) and the figures are the lumped coils'. A row held by one configuration alone is given from that one (only). Rows marked stretch gate nothing, and rows marked own are the project's. Row noise_figure_typical is a stretch row with the lumped coils and a binding row with the drawn coils. The Source column says which netlist made the figure: the extracted core with the coils of the configuration, or the Verilog-A model of section 6, fitted at each corner on signoff/elvon.toml. Every figure comes from the runs named below the table (``make figures`` and ``make model-sweeps``), and ``make datasheet`` writes the table. Those runs were made before the whole IP was drawn, so the drawn-coil figures of the table and of sections 4.1 and 5 are without the wires and the coupling, and before the decap and the retune of L2 of section 9.1. On the present design, with the wires, the coupling and the RFOUT wire, the ac, noise and linearity benches of signoff/elvon_coils.toml give a least gain of 17.40 dB (ss_hot_low), a ripple of at most 2.25 dB (ff_cold_high), a noise figure of 3.65 dB at tt and 4.88 dB at ss_hot_low, and an IIP3 of -3.90 dBm at tt and -8.13 dBm at ss_cold_low (``signoff sim``, ELVON design notes, section 33).

.. include:: datasheet_rows.rst

The IIP3 is taken from two tones at 3.95 and 4.05 GHz at -40 and -30 dBm each, and every IIP3 row takes the lower of the two intercepts. Row im3_slope holds the slope of the IM3 between the two levels to 2.5 to 3.5 dB per dB, so that an IIP3 cannot rest on a cancelled third-order term whose residue is of fifth order. The IIP3 at each level and the IM3 at D1, D3 and RFOUT are in section 4.1. With the drawn coils the IIP3 at tt is -5.37 dBm, against -4.33 dBm with the lumped coils. It misses the target of -5 dBm, which row iip3_target_typical holds on the lumped coils only, and the miss stands in signoff/pending (section 10). The drawn coils lower the noise figure by 0.12 to 0.14 dB at every corner, while the lumped coils give the better IIP3 at every corner.

4.1 Linearity by node
---------------------

The table below gives the IIP3 at each level, the slope, and the IM3 against its tone at -30 dBm a tone at D1 (stage 1), D3 (the cascode) and RFOUT, from the linearity runs of section 4 on the extracted core (``signoff sim signoff/elvon.toml linearity --samples 0`` and the same on signoff/elvon_coils.toml, ``make figures``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Coils
     - IIP3 at -40 dBm (dBm)
     - IIP3 at -30 dBm (dBm)
     - Slope (dB/dB)
     - IM3 at D1 (dBc)
     - IM3 at D3 (dBc)
     - IM3 at RFOUT (dBc)
   * - tt
     - lumped
     - -4.22
     - -4.33
     - 3.02
     - -58.0
     - -51.9
     - -51.3
   * - tt
     - drawn
     - -5.33
     - -5.37
     - 3.01
     - -56.6
     - -50.1
     - -49.3
   * - ss_hot_low
     - lumped
     - -6.90
     - -7.11
     - 3.03
     - -57.9
     - -50.4
     - -45.8
   * - ss_hot_low
     - drawn
     - -7.34
     - -7.53
     - 3.03
     - -56.6
     - -49.4
     - -44.9
   * - ss_cold_low
     - lumped
     - -8.23
     - -8.39
     - 3.03
     - -53.4
     - -45.1
     - -43.2
   * - ss_cold_low
     - drawn
     - -9.06
     - -9.16
     - 3.02
     - -51.9
     - -43.7
     - -41.7
   * - ff_cold_high
     - lumped
     - -3.43
     - -2.08
     - 2.73
     - -60.1
     - -52.0
     - -55.8
   * - ff_cold_high
     - drawn
     - -4.85
     - -4.03
     - 2.84
     - -58.4
     - -50.2
     - -51.9

At ss_cold_low the IM3 at RFOUT is that of M1's source junction at D1, carried through the cascode, and the follower's own, which arrive in phase. The cascode's own term is near its null at every corner, because M2's bias follows the supply (ELVON design notes, sections 26 and 27).

5 Typical curves
================

The curves below come from the runs of section 4 on signoff/elvon_coils.toml, the extracted core with the models of the drawn coils, which is the nearer of the two configurations to the coils as drawn. Each figure's footer names its run, and the curves of the lumped coils are not drawn.

.. figure:: figures/gain_corners.png

   Gain and S11 at the four corners, extracted core with the drawn coils (``signoff sim signoff/elvon_coils.toml ac --samples 30``).

.. figure:: figures/noise_corners.png

   Noise figure over the band at the four corners, extracted core with the drawn coils (``signoff sim signoff/elvon_coils.toml noise --samples 0``).

.. figure:: figures/stages.png

   The two staggered stages (RFIN to D1, D1 to D3) and their product at tt, extracted core with the drawn coils (``signoff sim signoff/elvon_coils.toml ac --samples 30``).

.. figure:: figures/stability.png

   Rollett K and the size of delta from 0.1 to 20 GHz at the four corners, extracted core with the drawn coils (``signoff sim signoff/elvon_coils.toml stability --samples 0``).

.. figure:: figures/startup.png

   Supply current through the 100 us supply ramp, power-down and its release at tt, extracted core with the drawn coils (``signoff sim signoff/elvon_coils.toml startup --samples 0``).

.. figure:: figures/mismatch.png

   Gain at 4 GHz in the 30 fixed-seed process-and-mismatch samples at ss_hot_low, extracted core with the drawn coils (``signoff sim signoff/elvon_coils.toml ac --samples 30``).

.. figure:: figures/model_two_tone.png

   Output tone and IM3 against input power at 3.95 and 4.05 GHz at tt, the model as lines and the extracted core with the lumped coils as points (``signoff sim signoff/elvon.toml model --samples 0`` and elvon/sweeps.py, ``make model-sweeps``).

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

The model bench (``signoff sim signoff/elvon.toml model``, and in CI every ``signoff run`` of signoff/elvon.toml) fits every parameter at each corner from block runs alone, never from the whole-LNA runs that it compares the model with.

- The small-signal run drives the four blocks in a chain with their real neighbours as loads, and senses the input current and each node. Each stage's gain from its input node to its output node is fitted from 2 to 7 GHz to gm / (1 + j omega tau) over its load, with l held at the coil's low-frequency value from cells/coils.spice (the gain alone fixes only the ratios of the load). The input admittance gives gin, cin, rls, lin and gds1. The follower's gain, its output admittance (from a test current into RFOUT with the source off) and the load's own admittance give gm3, tau3, go3 and co3.
- The two-tone runs (3.95 and 4.05 GHz, -40 and -30 dBm each) give the tones and IM3 sidebands at every node. Each stage's cubic a + jb is the IM3 that the stage adds, after the IM3 at its input is passed on linearly, referred to its internal node, fitted by least squares over both levels and both sidebands, so that the model's cubic carries no fifth-order residue that one level would hide. Each stage's term is fitted from its own products.
- The one-tone run at 4 GHz and -15 dBm, near the transistors' 1 dB compression point, gives each stage's large-signal gain against its fitted small-signal gain. Each stage's saturation s is the weakest that gives the stage that compression at the tone on its internal node, and its cubic a is refitted with it, so that the model gives both the measured IM3 at the two-tone drive and the measured compression at the large tone. A stage that compresses no more than its cubic alone gets no saturation (s of 100 V).
- The noise runs give the output noise at D1, D3 and RFOUT. The four white densities are fitted one stage after another from the input, with the 50 ohm source (at 290 K) and the thermal noise of the mixer input counted as known.

The block runs use each block's own extraction, because the core's extraction is flat and has no node between the blocks where a stage can be driven or sensed alone. The wire between the blocks is taken from the core's extraction: the capacitance on each net between blocks in the core less the same net in the blocks' own extractions is placed from that net to ground in the block runs, so the block runs carry the drawn wires and no estimate. The tables below list these wire capacitances.

The bench then builds the model with OpenVAF in its own run folder, runs it (AC, noise, two-tone at 4 GHz), runs the whole extracted core with the lumped coils the same way, and prints the model's peak gain against the transistors' (row model_agreement), the model's IIP3 (stretch row iip3), the model's least gain (row model_gain) and the size of the model's IIP3 less the transistors' (row model_iip3), with both noise figures at 3.1 and 5.0 GHz. The fit code (elvon/fit.py, elvon/model.py) has its cases in tests/test_fit.py.

6.3 Parameters
--------------

.. include:: datasheet_model.rst

6.4 Across the band
-------------------

``make model-sweeps`` runs the fitted model of each corner from 3.1 to 5.0 GHz for the IIP3 and the one-tone 1 dB compression point, and checks both against the extracted core with the lumped coils at 4 GHz and tt. Its record is titled Model sweeps across the band. The saturations are fitted at 4 GHz only, so the model's compression elsewhere in the band is an extrapolation, and the record gives the transistors' own at 4 GHz and tt beside it. At 4 GHz and tt the model's input P1dB is -16.8 dBm against the transistors' -16.5 dBm. Its IM3 output is within 0.6 dB of theirs at -45 and -35 dBm per tone, 4.6 dB over at -25 dBm and 1.6 dB under at -20 dBm. Across the band the model's least IIP3 is -4.16, -7.49, -7.82 and -4.77 dBm at tt, ss_hot_low, ss_cold_low and ff_cold_high, at 4.8, 3.2, 3.5 and 3.1 GHz, and its least input P1dB is -17.7, -18.6, -18.0 and -18.3 dBm. The sweeps use one level of -35 dBm a tone, and the model's cubic is fitted over -40 and -30 dBm. The stretch row iip3 judges the model at 4 GHz alone.

7 Power-down and start-up
=========================

With PD low the constant-gm loop starts from its start-up circuit and sets every stage current. With PD high the bias loop and every mirror are off, and VB3 and VG4 are pulled low, so the cascode and the follower draw no current either. The start-up rows of section 4 give the supply current after a 100 us supply ramp and after PD release, the settling time from the release, the power and the current with PD high. At tt the LNA draws 8.60 mA (10.32 mW) and settles within 2 percent 0.71 us after PD is released (0.95 us at ss_cold_low), and with PD high it draws 13.2 nA (21.2 nA at ss_hot_low), from the runs of section 4 on the extracted core. This current is leakage, which grows with temperature and with fast transistors, so it is higher at 85 C with typical or fast transistors, which none of the four corners combines. Both configurations give these figures to the digits shown, because the coils carry the same DC resistance in both. The curves of section 5 show the start-up from the ramp, the power-down and the release. Every bench except the start-up bench begins from an operating point with a node set on the bias loop, because the loop also has a zero-current state. The start-up bench shows that the circuit leaves that state by itself, from the supply ramp and from the release of PD.

8 Layout
========

Each block is drawn by a KLayout script in layout/ from the kit's parametric cells and has its own configuration in signoff/ (DRC clean, LVS matched, one row on its own bench). The core places the four blocks, draws the wires between them and places lna_decap on top. Each coil is one inductor2 PCell at the geometry of cells/coils.spice, drawn by layout/coil_ls.py, coil_l1.py and coil_l2.py, with its pins on the PCell's TopMetal1 lead ends. The areas below are the bounding boxes of the drawn cells, and the PCell's marker outline for the coils.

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
     - 42.3 by 86.1
     - 3639
   * - lna_bias
     - 112.5 by 110.6
     - 12438
   * - lna_decap
     - 212.0 by 169.0
     - 35828
   * - elvon_core
     - 213.5 by 414.1
     - 88419
   * - coil_ls
     - 296.9 by 297.9
     - 88447
   * - coil_l1
     - 275.8 by 276.8
     - 76330
   * - coil_l2
     - 224.7 by 225.7
     - 50706

The three coils take 215483 um2, over twice the core. Most of each block is MIM capacitance for decoupling. lna_decap is ten units of a 38.4 by 69.4 um cap_cmim, each behind its own rsil of 15 ohm (5.2 by 9.88 um) to VSS, in two rows on full-width VDD rails (TopMetal2) and VSS rails (Metal5) at its top and bottom edges. Its own bench gives 40.40 pF and 1.49 ohm at tt, 36.39 pF and 1.03 ohm at ff_cold_high and 44.40 pF and 1.97 ohm at ss_hot_low (``signoff run signoff/lna_decap.toml``, extracted block, capacitance from the reactance at 100 MHz and resistance at 1 GHz).

8.1 The whole IP
----------------

The integrator receives elvon_lna, drawn by layout/elvon_lna.py: the core with L1 to its left, facing the core's LD1 pin across a 41 um channel, Ls below L1 and the core, and L2 above the core and its decap, so that Ls and L2 sit on opposite sides of it. Each coil's leads face the core. The channel carries the wires of the core's other left-edge pins: RFIN and VSS down to Ls, and LD2 and RFOUT up. L1's VDD lead runs up the channel on TopMetal1 to the left end of lna_decap's lower VDD rail, and L2's comes down onto its upper rail. RFOUT crosses the core to the right edge between the bias block and the decap. signoff/elvon_lna.toml holds the whole GDS at zero DRC errors and an LVS match by the kit's KLayout deck, which extracts the MOS, rppd, rsil, cap_cmim and the three inductor2 coils in one pass (133 devices), and it catches both planted layout faults (L1 and L2 swapped between LD1 and LD2, and Ls on RFOUT's pin). Its row lna_function runs the function bench on the project's own netlist of the whole IP (Magic's core, the coils read from the GDS, the wires' R and C) with the coupling and the RFOUT wire of section 8.2.

The outline is 531.6 by 1025.6 um, 545239 um2. The pins are given in the table below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Place
   * - RFIN
     - TopMetal2
     - on the RFIN wire in the channel, 12 um wide, reached through the 28 um gap between L1 and Ls
   * - VSS
     - TopMetal2
     - on the VSS wire beside RFIN, in the same gap
   * - VDD
     - TopMetal2
     - right edge, the right end of lna_decap's lower VDD rail, 10 um
   * - RFOUT
     - TopMetal2
     - right edge, 4 um wide, between the bias block and the decap
   * - PD
     - Metal3
     - right edge, the core's own pin

Every wire that carries a stage's current is sized at 1 mA per um or less at ff, 85 C, 1.32 V, with M1's 7.07 mA in the LD1, RFIN, VSS and L1 VDD wires (8 to 12 um) and the cascode's 1.81 mA in the LD2 and L2 VDD wires (3 and 4 um). The two necks where the LD1 and RFIN wires meet the core's 2.4 and 3 um pins are held to TopMetal1's 15 mA per um, as the pins are, and so are the IP's VDD pin (15.6 mA on 10 um) and the core's VDD tie (7.3 mA).

.. figure:: figures/layout_elvon_lna.png

   The whole IP, elvon_lna: L2 above the core and its decap, L1 to its left and Ls below (``make layout-figures``, drawn layout).

8.2 Wires and coupling
----------------------

``make layout`` computes, from the whole GDS, the R, L and C of each wire between a core pin and a coil and of the RFOUT wire (layout/kit/lna_include.py), and the mutual inductance of each pair of placed coils by a Neumann sum over their drawn metal (layout/kit/coupling.py), and writes them into the include that signoff/elvon_coils.toml simulates. The figures are given in the two tables below, from the present layout (``make layout``). Resistance is at 27 C and rises with the metal's 3800 ppm/K.

.. list-table::
   :header-rows: 1

   * - Wire
     - R (mohm)
     - L (pH)
     - C (fF)
   * - LD1 to L1
     - 110.6
     - 24.0
     - 6.19
   * - RFIN to Ls
     - 244.6
     - 104.4
     - 22.37
   * - VSS to Ls
     - 341.8
     - 118.3
     - 31.39
   * - VDD to L1
     - 414.5
     - 115.8
     - 25.12
   * - VDD to L2
     - 738.1
     - 26.5
     - 5.32
   * - LD2 to L2
     - 1855.6
     - 313.2
     - 35.37
   * - RFOUT to the IP's edge
     - 3008.9
     - 241.4
     - 24.66

The RFIN and VSS wires have 11.88 fF between them, and the LD1 and RFIN wires 0.39 fF. The RFOUT wire lies between the IP's pin and the mixer input in every bench of the whole IP (rfout_wire). The coupling factor of each pair, for currents from each coil's first terminal (Ls from RFIN, L1 and L2 from VDD) to its second, is given below with k = M over the root of the two main inductors of the coil model.

.. list-table::
   :header-rows: 1

   * - Pair
     - M (pH)
     - k
   * - Ls, L1
     - +80.07
     - +0.00761
   * - Ls, L2
     - +0.97
     - +0.00019
   * - L1, L2
     - -9.60
     - -0.00120

The Neumann sum gives the coils' own inductance as 6.65, 16.86 and 3.83 nH, 3 to 7 percent under the model's 6.94, 17.44 and 4.09 nH (``$PYTHON_EXE layout/kit/coupling.py build/gds/elvon_lna.gds elvon_lna``). The small-signal rows held at every corner with every coupling factor doubled, with either sign (``make coupling-sweep``, ELVON doubled coupling, run before the decap and the retune of L2 and not run since). The pictures below are drawn from the GDS of each cell by ``make layout-figures`` (doc/figures/layout_{cell}.png), and they show the drawn layout, not a simulation.

.. figure:: figures/layout_elvon_core.png

   The drawn core, elvon_core (``make layout-figures``, drawn layout).

.. figure:: figures/layout_coil_ls.png

   The drawn Ls, coil_ls, 5 turns of 8 um (``make layout-figures``, drawn layout).

.. figure:: figures/layout_coil_l1.png

   The drawn L1, coil_l1, 9 turns of 4 um (``make layout-figures``, drawn layout).

.. figure:: figures/layout_coil_l2.png

   The drawn L2, coil_l2, 4 turns of 4 um (``make layout-figures``, drawn layout).

.. figure:: figures/layout_lna_decap.png

   The die decoupling, lna_decap (``make layout-figures``, drawn layout).

9 Integration
=============

The IP is elvon_core and the three drawn coils, which are placed beside the core and wired to its pins as the table below gives. Each coil is the kit's inductor2 with TopMetal2 turns and TopMetal1 crossings, and the figures are at 27 C with the coil's cold end grounded.

.. list-table::
   :header-rows: 1

   * - Coil
     - Cell
     - Between
     - w, s (um)
     - Inner d (um)
     - Turns
     - Low-frequency L (nH)
     - DC resistance (ohm)
     - Self-resonance (GHz)
     - Area (um2)
   * - Ls
     - coil_ls
     - RFIN and VSS
     - 8, 2.1
     - 140
     - 5
     - 6.94
     - 5.33
     - 10.33
     - 88447
   * - L1
     - coil_l1
     - VDD and LD1
     - 4, 2.1
     - 110
     - 9
     - 17.44
     - 19.05
     - 7.65
     - 76330
   * - L2
     - coil_l2
     - VDD and LD2
     - 4, 2.1
     - 120
     - 4
     - 4.09
     - 7.86
     - 18.94
     - 50706

The effective inductance (Im Z / omega) and Q in the band are given below.

.. list-table::
   :header-rows: 1

   * - Coil
     - L at 3.1, 4, 5 GHz (nH)
     - Q at 3.1, 4, 5 GHz
   * - Ls
     - 7.36, 7.85, 8.66
     - 10.5, 9.8, 8.4
   * - L1
     - 20.26, 22.93, 27.95
     - 6.0, 4.9, 3.5
   * - L2
     - 4.01, 4.08, 4.18
     - 7.5, 8.7, 9.7

Every coil figure comes from the coil model (cells/inductor2.spice) at the drawn geometry, written by ``make coils``, and no EM run of the drawn coils was made. The model is a physical pi model computed from the geometry and the SG13G2 stack. Against the kit vendor's 2-turn coil (w 12 um, s 3 um, d 200 um) it reads the inductance 6.6 percent over the vendor's EM run and 8.3 percent over the measured dies, the peak Q 1.4 and 9.0 percent under, and the self-resonance 12.7 and 1.2 percent over. Its capacitance may therefore be up to 26 percent low.

L1 resonates at 7.65 GHz, under twice the band edge, because its own capacitance is part of the stage-1 tank, which peaks at 3.1 GHz with the drawn coils. Ls's capacitance is likewise part of the input match. A coil that is redrawn at another geometry moves the stagger and the match, so the coils must be used as drawn.

The VB1 replica of lna_bias copies the DC drop of the drawn Ls (an rsil resistor of 64 times 5.33 ohm, whose 3100 ppm/K follows the 3800 ppm/K of TopMetal2), so that M1 draws 64 times the replica's current. The drawn wires between the coils and the core are in every run of signoff/elvon_coils.toml (section 8.2), and the lumped coils carry the drawn Ls path's 0.587 ohm and L2's drawn lead (1.86 ohm, 0.313 nH), which ``make lna-check`` holds to 5 percent of the drawn wires. Resistance added in series with Ls moves M1's current away from the replica's, and row m1_current stands at 1.058 at ss_cold_low against its limit of 1.08 (ac bench, both configurations), so the RFIN and VSS wires to coil_ls must stay as drawn. L2 was drawn at 120 um for the lead that the decap gives it. A redrawn lead moves the cascode's peak.

``make inductor-sweep`` runs the function, ac, noise, stability and linearity benches on the extracted core with the drawn coils' models at the four corners, with the three coils' inductance at 0.9 and 1.1 times and their shunt capacitance at 0.9 and 1.35 times, which covers the model's stated error. In its record, ELVON coil sweep, run before the decap and the retune of L2 and not run since, every row of signoff/elvon_coils.toml that the coils bear on holds in all 16 cases. The least IIP3 is -9.93 dBm at ss_cold_low with the inductance at 0.9 times, 0.07 dB over the -10 dBm of row iip3_transistors, the least gain 15.72 dB and the greatest noise figure 4.95 dB, both at ss_hot_low.

The pad and ESD should stay near 150 fF, because they are part of the input match with Ls. The mixer input should look like 150 fF in parallel with 2 kohm, and the follower drives it DC-coupled.

9.1 Package
-----------

A chip's supply and ground reach the die through bond wires or bumps. ELVON holds its rows with a bond of L in series with 0.1 ohm between the board and the die on VDD and on VSS, from none up to 1.0 nH on VDD and 0.3 nH on VSS. The die's tapped ground is the ground of the mixer input and the pad, and the 50 ohm source and the supply sit on the board's ground. The grounds are one net and the IP has one VSS pin, because a second, metal-only input ground made the stability worse (ELVON design notes, section 32). lna_decap returns the stages' signal currents on the die, so the bonds close no loop around the gain.

Every figure below comes from ``signoff sim signoff/elvon_coils.toml package_ac package_stability package_kick --samples 0`` at the four corners (extracted core with the drawn coils, their wires, the RFOUT wire and the coils' coupling). The trunks from the IP's pins to the farthest stage, which capacitance-only extraction leaves out, are measured from the drawn metal by ``make layout`` and lie in series with each bond: 0.64 ohm and 139 pH on VDD, 1.59 ohm and 252 pH on VSS at 27 C. A bond of 0 in the tables is the trunk alone.

The least Rollett K from 0.1 to 20 GHz, with port 1 on the board's ground and port 2 across the mixer input on the die's ground, is given below for each pair of bonds at each corner's worst. K stays above 1, and |delta| under 0.30, at every point of the grid at every corner, so the largest bonds of the grid, 1.0 nH on VDD with 0.3 nH on VSS, hold. No bond beyond the grid was run.

.. list-table::
   :header-rows: 1

   * - VDD bond (nH)
     - VSS bond 0
     - VSS bond 0.15 nH
     - VSS bond 0.3 nH
   * - 0
     - 3.85
     - 3.41
     - 3.21
   * - 0.25
     - 6.61
     - 5.36
     - 4.58
   * - 0.5
     - 7.06
     - 5.76
     - 4.88
   * - 1.0
     - 7.27
     - 6.11
     - 5.24

The least K falls at ff_cold_high at every point, and the least of each corner is 3.21 (ff_cold_high), 4.85 (tt), 7.01 (ss_hot_low) and 9.64 (ss_cold_low), each at the stiffest VDD with 0.3 nH on VSS.

A charge of 2 fC kicked into D1 gives a first peak of 3.3 to 5.7 mV at RFOUT and decays. The decay time constant of RFOUT's envelope above 100 MHz, fitted from the first peak down to 40 dB under it, is given below at the grid's four extremes and at its least K, from trap integration at a 4 ps step against a twin run without the kick whose floor lies 72 to 79 dB under the peak.

.. list-table::
   :header-rows: 1

   * - Bonds (VDD, VSS)
     - tt
     - ss_hot_low
     - ss_cold_low
     - ff_cold_high
   * - 0, 0
     - 0.120 ns
     - 0.119 ns
     - 0.140 ns
     - 0.127 ns
   * - 0, 0.3 nH (least K)
     - 0.121 ns
     - 0.120 ns
     - 0.139 ns
     - 0.128 ns
   * - 1.0 nH, 0
     - 0.117 ns
     - 0.117 ns
     - 0.131 ns
     - 0.122 ns
   * - 1.0 nH, 0.3 nH
     - 0.117 ns
     - 0.117 ns
     - 0.127 ns
     - 0.122 ns

In the nominal package, 1.0 nH on VDD and 0.3 nH on VSS, the binding small-signal limits of the specification hold with the source on the board and the gain read across the mixer input on the die, as given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ss_cold_low
     - ff_cold_high
     - Limit
   * - Least gain, 3.1 to 5.0 GHz
     - 19.41 dB
     - 17.20 dB
     - 17.57 dB
     - 21.44 dB
     - at least 11 dB
   * - Ripple
     - 1.63 dB
     - 1.20 dB
     - 0.96 dB
     - 2.10 dB
     - at most 3 dB
   * - Greatest S11 at the board's port
     - -16.40 dB
     - -17.09 dB
     - -16.74 dB
     - -13.47 dB
     - at most -8 dB
   * - Greatest noise figure
     - 3.65 dB
     - 4.87 dB
     - 3.83 dB
     - 2.66 dB
     - at most 5.5 dB

The figures of section 4 hold with VDD and VSS on ideal sources at the IP's pins, as the specification defines its bench, and signoff/elvon.toml keeps that bench. The IP's own trunk resistance lowers the die's supply in the package by some 20 mV at 8.4 mA, which these figures include.

10 Verification state
=====================

The figures of section 4 come from runs before the decap, the retune of L2 and the RFOUT wire of section 9.1, which the next work regenerates. On the present design every row of both configurations was met in the runs of the ELVON design notes, sections 32 and 33, except row iip3_mismatch of signoff/elvon_coils.toml (signoff/pending).

In CI, ``.ci/run`` calls ``make test``, which builds the layouts and the coils' own netlists, runs the kit's antenna deck on every drawn GDS (``make antenna``), the pytest cases and ``make coil-check`` and then ``signoff run`` on every configuration in signoff/ (elvon.toml, elvon_coils.toml, elvon_lna.toml, elvon_core.toml, the five blocks and the three coils), and prints signoff/pending. signoff/elvon.toml holds the rows of section 4 on the lumped coils, the model bench and the planted fault coupling_cap_tenth, which must fail row model_gain. signoff/elvon_coils.toml holds the rows on the drawn coils' models, with the mismatch IIP3 row, so it ends open on that row, and the package rows of section 9.1 with the planted fault decap_tenth, which must fail row package_k. The block and core configurations hold DRC, LVS and one row each, and lna_cg, lna_bias and lna_decap a planted fault of their own.

Each coil configuration (signoff/coil_l1.toml and the others) holds DRC and LVS by the kit's deck, which compares the turns that it reads from the drawn metal with the schematic's, and two rows that hold the coil's inductance and self-resonance within 3 percent of cells/coils.spice. signoff cannot run its extraction check or these rows on the coil's own netlist. It counts only plain R and C lines and takes inductor2 for a kit device, so it finds 0 fF where Magic finds 66.96 fF (L1), 26.98 fF (L2) and 87.5 fF (Ls). Both items stand in signoff/pending as limits of the tool, so the coil configurations end open and not passed. ``make coil-check`` stands in for them. It holds the model's capacitance at the drawn sizes (117, 66.19 and 147 fF) to at least half of Magic's and runs each coil's bench on its own netlist against the rows' 0.97 to 1.03. The planted one-turn short of L1 is caught by LVS.

The items below are open and stand in signoff/pending, which CI prints.

.. list-table::
   :header-rows: 1

   * - Item
     - Case
     - Figure
     - Limit
   * - noise_target
     - The noise figure target, extracted core, noise bench at the four corners on the present design
     - 3.79 dB at tt and 5.04 dB at ss_hot_low (lumped coils), 3.65 and 4.88 dB (drawn coils)
     - 3.5 dB at tt, 4.5 dB at every corner
   * - iip3_target
     - The IIP3 target, extracted core, linearity bench on the present design
     - -8.55 dBm at ss_cold_low (lumped coils), met with the drawn coils (-8.13 dBm at ss_cold_low, -3.90 dBm at tt)
     - -8 dBm at every corner, -5 dBm at tt
   * - elvon_coils:spec:iip3_mismatch
     - 30 fixed-seed process-and-mismatch samples at ss_cold_low, extracted core with the drawn coils, short linearity bench on the present design
     - -10.20 dBm (least sample, 2 of 30 under -10 dBm), -7.77 dBm (greatest)
     - -10 dBm in every sample
   * - crossing_cascode_peak_l110
     - lna_cascode's own bench on the schematic with the lumped coils (``make crossings``, before the retune of L2 and not run since): ss_hot_low and ss_cold_low with the coils at 1.1 times, ss_cold_low with a Q of 8
     - 4.61, 4.56 and 4.68 GHz
     - 4.7 to 5.7 GHz (row cascode_peak of lna_cascode)
   * - coil_*:pex, coil_*:spec:*
     - The coil configurations' extraction check and rows, which signoff cannot run on an own netlist
     - none
     - stand-in ``make coil-check``

The crossing and sweep items are cases outside the corners of the specification, taken from the records ELVON crossings and ELVON coil sweep, both run before the decap and the retune of L2 and not run since. Every other row of ``make crossings`` holds, with the lumped coils and with the drawn coils' models: the least IIP3 of the whole LNA is -9.09 dBm (ss, 85 C, 1.08 V, res and cap bcs) and -9.46 dBm (ss_cold_low), and the greatest ripple 2.05 and 2.06 dB at the res-and-cap-bcs crossing. The three attempts at each target and at the cascode's peak are recorded in the ELVON design notes, sections 27 and 28. L2's own shunt capacitance lowers the cascode's peak by some 0.2 GHz against the ideal 4.4 nH for which the window of row cascode_peak was set.

No row judges the IIP3 away from 4 GHz. On the model, ``make model-sweeps`` puts the least IIP3 across the band at -7.82 dBm (ss_cold_low, 3.5 GHz), and the transistors were not run away from 4 GHz.

The following are not checked by any run of the project: the kit's density rules (signoff runs them only on cells marked for density), electromigration and IR drop inside the core, the inductance between lna_decap and each stage inside the core (capacitance-only extraction makes the core's VDD and VSS one node each, and the package's trunks stand for the path from each pin to its farthest stage), any EM run of the drawn coils, and the supply current of the model, which the model does not have. The kit's antenna rules, which signoff does not run, are run by ``make antenna``. The mismatch row gain_mismatch runs on the extracted core in both configurations, where the specification names the schematic. The one-tone compression of the transistors is run only at 4 GHz and tt with the lumped coils (section 6.4), and the model's compression elsewhere is an extrapolation of saturations fitted at 4 GHz.
