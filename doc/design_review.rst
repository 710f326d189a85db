=====================
ELVON design review
=====================

1 Plan review
=============

The plan was reviewed before design work by reading it against the specification and the kit's model files. Every finding below was fixed in the plan before the first cut was sized. The table gives each finding with its failing case, its severity, the fix that the cells carry and the test or run that covers it. Figures quoted in the last column come from ``make signoff`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 noise against gain split
     - A 12 dB stage 1 leaves 131 ohm at D1, so the load term alone is 1.05 and NF reaches 5.5 dB at ss_hot_low.
     - serious
     - Stage 1 carries the gain (19.3 dB at 3.1 GHz, 16.6 dB at 5.0 GHz at tt), the cascode equalises the top edge.
     - Row noise_figure at every corner (worst 4.36 dB at ss_hot_low) and noise_figure_typical (3.39 dB at tt).
   * - R2 kit gate resistance
     - One 20-finger RF instance carries 43 ohm of gate resistance, about 1 dB of NF that the extracted netlist would not show.
     - serious
     - M1 to M4 are repeated rfmode=1 instances of four 2 um fingers (8, 5, 10 and 12 instances).
     - Noise bench on the schematic. The schematic against extracted comparison waits for the layouts (pending).
   * - R3 headroom corner
     - Stage currents nearly double from cold to hot, so load drops sized cold push M1 and the cascode into triode at ss_hot_low.
     - serious
     - Load drops are 0.29 V (R1) and 0.20 V (R2) at tt. M3 was doubled to lift S3 where VB3 is held near VDD (design notes, section 3).
     - Rows function, gain and noise_figure at ss_hot_low, row gain_mismatch. The crossing runs are not run yet (pending).
   * - R4 follower level
     - A follower gate at VDD - 0.3 V leaves RFOUT near 0.05 V at ss_cold_low and M5 in triode.
     - serious
     - The follower gate is tied to VDD through 9.8 kohm, so RFOUT sits one VGS below VDD (0.37 V at ss_cold_low).
     - Rows function and gain at ss_cold_low (21.44 dB and 19.90 dB).
   * - R5 dead bias
     - A zero-current operating point gives a passive two-port that passes K and delta.
     - serious
     - Every operating-point bench includes the loop .nodeset and prints op_idd_ma, and the post script fails the run under 2 mA.
     - test_dead_bias_voids_the_run, op_idd_ma in ac, noise, stability and function at every corner.
   * - R6 test ports on the bias
     - A 50 ohm port at 0 V on RFOUT draws 8 mA from the follower.
     - serious
     - Every source and port is behind a 10 nF bench DC block.
     - Stability bench. op_idd_ma is equal in ac and stability at every corner (10.03 mA at tt).
   * - R7 function transient
     - A supply-up transient at a 6 ps step is about 167,000 steps a corner.
     - moderate
     - The function bench starts from the operating point and runs a 20 ns tone. Power comes from the coarse startup transient.
     - CI time, printed at the end of .ci/run.
   * - R8 Ls DC drop
     - 15 ohm in Ls lifts M1's source 55 mV above its replica and cuts I1 by about 30 percent.
     - moderate
     - Ls carries 8.4 ohm at DC, and the VB1 replica has 535 ohm (64 times 8.4 ohm) of rppd in its source.
     - op_idd_ma of ac and function against the 10.0 mA budget (10.03 mA at tt).
   * - R9 input match
     - Rin without ro and Z(D1) came out at 42 to 50 ohm, and the mixer load current was missing from power.
     - moderate
     - M1 is sized with ro and Z(D1) counted, and the power budget carries the mixer load.
     - Row s11 (worst -13.23 dB at ff_cold_high), row power (12.04 mW at tt).
   * - R10 inductor Q
     - A fixed series loss gives Q of 12.5 at 5.0 GHz, so losses at the upper edge were 20 percent low.
     - moderate
     - inductor_q10 is L in parallel with 508 ohm/nH and in series with 1.20 ohm/nH.
     - test_inductor_quality_factor at 3.1, 4.0 and 5.0 GHz (10.00, 10.27 and 9.98).
   * - R11 CG gate decoupling
     - 8 pF at cap bcs is 7.1 ohm at 3.1 GHz, above the 7 ohm set against the Colpitts loop.
     - moderate
     - 12.2 pF of cap_cmim on VB1 (four 45 um squares), about 10.9 pF at cap bcs.
     - Row rollett_k at ff_cold_high (least K 624).

2 Second review
===============

A second reading of the plan against the specification raised the case below. It holds for the plan, and the table gives its state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Wires between drawn blocks
     - Once the blocks are drawn, each extraction ends at its own pins. D1 and D3 run between blocks, so their wires would carry no capacitance. At 5.0 GHz D1 is about 250 ohm, so 20 fF of wire costs up to 1.2 dB of gain there and raises NF and ripple.
     - serious
     - elvon_lna keeps its wire estimates on D1 (20 fF), D3 (15 fF) and the four bias lines, and they stay after the blocks are drawn until the assembled core, wires included, is drawn and extracted.
     - Every row on the schematic carries the estimates now. Drawing and extracting the assembled core is not built yet and stands in signoff/pending.

3 Review of the first cut
=========================

The first cut was read as a netlist and measured with ngspice runs outside the project at tt and ss_hot_low. The table gives each finding with the fix that the cells now carry. Figures in the last column come from schematic runs of ``signoff sim`` at the four corners unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1 power-down
     - With PD high the supply drew 229 to 438 uA, all through the follower into the mixer load, because the follower gate was tied to VDD.
     - serious
     - lna_bias drives a new line VG4 from the power-down inverter through an RC filter, and the follower's gate resistor ends on it (design notes, section 7).
     - Row pd_current (at most 10 uA) at every corner; the startup bench gives 0.00003 to 0.015 uA on the extracted blocks.
   * - C2 linearity
     - IIP3 of -12.7 dBm at tt and -14.4 dBm at ss_hot_low, made in the cascode stage.
     - serious
     - VB3 at VDD, stage-2 current cut to 0.93 mA (M2 near 23 uA/um at tt), M3 at 48 um, XCT at 6.5 um squares, after three recorded attempts (design notes, sections 9 and 14).
     - Rows iip3_transistors (at least -10 dBm, every corner; -9.13 dBm worst, ss_cold_low, extracted blocks) and iip3_transistors_typical (at least -8 dBm at tt; -5.67 dBm) on the linearity bench, and row gain_floor (at least 14 dB; 14.92 dB worst). The crossing at res and cap bcs misses (-10.99 dBm) and stands in signoff/pending.
   * - C3 cascode headroom
     - M2 kept 53 mV over VDSAT at ss_hot_low and 10 mV at ss, 85 C, 1.08 V with res and cap bcs, and the VB3 source ran in triode.
     - serious
     - VB3 is the power-down inverter's output through its filter, so S3 sits at VDD less VGS3, and the VB3 stack is gone (design notes, section 10).
     - The headroom bench (schematic only) at every corner and crossing in ``make crossings``, row m2_margin (at least 80 mV) of doc/crossings.rst.
   * - C4 stale pending row
     - The pending list held a note on the tool notes' resistor temperature rule, which is no unmet figure.
     - minor
     - The row is removed. The noise bench keeps its source check (source_noise_k within 0.5 K of 290 K).
     - test_source_off_290_kelvin_fails, and source_noise_k in every noise run.

4 Review of the plan for corners and layout
===========================================

A reviewer who had no part in the plan worked cases through it. P1 and P3 bear on the corners and the block layouts, and P2, P4 and P5 on the model and the assembled core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1 fault on a drawn block
     - Once a block is drawn, a patch to its schematic alone leaves the GDS unchanged, so the rows simulate the unpatched extraction. The VB1 replica without its source resistor moves the least gain by only 0.21 to 0.33 dB and fails no row.
     - serious
     - The planted circuit fault patches the schematic and the layout script alike, with ``build = "make layout"``, and is a slip that a row catches.
     - The [[fault]] entries of signoff/elvon.toml.
   * - P3 device probes in a bench
     - A device probe such as @n...[vdss] names a schematic instance, which the extracted netlist renumbers, and the ngspice error voids the run and every row on it.
     - serious
     - Device quantities are read only by the headroom bench, which belongs to the crossing configuration and runs with ``--schematic``. The benches of signoff/elvon.toml read node voltages only.
     - ``make crossings``.
   * - P2 a refitted model follows a slipped block
     - The model bench refits every block run, so a slipped block gives a slipped model that still agrees with the transistors. With XCC of lna_cascode drawn 2.6 um square (about 10 fF in place of 1.0 pF) the model bench at tt gives a peak_error_db of 0.41 dB, inside row model_agreement, while the model's least gain falls to 7.84 dB (2.70 dB with L1 at 18 nH and L2 at 4 nH, before the retune).
     - serious
     - Row model_gain of the project's own holds the model's least gain at 11 dB or more at every corner, and the model's planted fault (XCC at a tenth of its side, in the schematic and the layout script alike) is aimed at it.
     - Row model_gain and fault coupling_cap_tenth of signoff/elvon.toml, run in ``.ci/run``.
   * - P4 wire estimates and the assembled core
     - Estimates placed inside elvon_core are ideal elements, which LVS refuses. Left in elvon_lna once the core is extracted, they load D1 and D3 twice, which costs 1.0 to 1.7 dB of least gain and lifts the ripple from 1.65 to 2.50 dB at ss_cold_low.
     - serious
     - cells/elvon_core.spice holds the four blocks and nothing else, and elvon_lna is elvon_core with the three inductor models. signoff/elvon.toml lists elvon_core, so every row runs on the extracted core, and the estimates are gone. The drawn wires on D1 and D3 come to 1.4 and 0.3 fF against estimates of 20 and 15 fF (design notes, section 15).
     - signoff/elvon_core.toml (DRC, LVS and row core_gain), and every row of signoff/elvon.toml on the extracted core.
   * - P5 a model more linear than the circuit
     - A model whose only cubic term sits in stage 1 gives an IIP3 near -0.5 dBm against the transistors' -12.7 dBm of the first cut, because the IM3 comes from the cascode stage, so the stretch row would print as met.
     - serious
     - Each stage of the model has its own cubic, fitted from that stage's own IM3 in the block two-tone run, and row model_iip3 of the project's own holds the size of the model's IIP3 less the transistors' (both from the model bench's own two-tone runs) to 1 dB at every corner.
     - Row model_iip3 of signoff/elvon.toml, and the cubic case of tests/test_fit.py.

5 Review of the change
======================

The follower's new port and the gain rebalance change the architecture, so the proposed change (new follower and bias ports, VB3 and VG4 from the power-down inverter, stage-2 current at 0.85 mA, M3 at 48 um, the startup bench's tolerance) went to a reviewer who had no part in it. The reviewer had the specification, the architecture and the change with its netlists, and worked cases with ngspice decks of its own on the schematic, at 16 corners and crossings and in 30-sample mismatch runs (MOS mismatch only, resistors and capacitors nominal). Its findings and their state are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1 IIP3 minimum not robust
     - IIP3 of -10.95 dBm at ss, 85 C, 1.08 V with res and cap bcs, -10.56 dBm at sf with the same conditions and -10.05 dBm with the inductors at 0.9 times at ss_cold_low. A 3 sigma offset of the VB2 replica (8.9 mV for 1.49 by 0.13 um) moves M2's current by +26 and -22 percent, and the IIP3 to -13.09 dBm at ss_cold_low and -12.25 dBm at the bcs crossing. In mismatch runs 8 of 30 samples fall below -10 dBm at -40 C and 5 of 30 at 85 C. The follower adds 5.6 dB at ss_hot_low, where M5 keeps 120 mV.
     - moderate
     - Not fixed. A replica three times larger (6 units into 4.47 um) was run in 30 samples of the project's process-and-mismatch draw at ss_cold_low and gave the same spread (sigma 1.33 dB, worst -14.17 dBm against -12.92 dBm as kept), because the draw also moves the loop current by 20 percent. The sink and follower changes of design notes, section 11, gain at most 0.7 dB at the crossing. The proper fix is a stage-2 bias that holds M2's overdrive rather than its transconductance.
     - Rows iip3_transistors and iip3_transistors_typical at the four corners. The crossing stands in signoff/pending. The mismatch spread is written in design notes, section 11, and has no row.
   * - V2 noise margin
     - The stage-2 current cut lifts NF at tt from 3.39 to 3.88 dB and at ss_hot_low from 4.36 to 4.97 dB (schematic). With a Q of 8 it reaches 4.01 dB at tt and 5.11 dB at ss_hot_low, and 5.45 dB there with the -3 sigma replica offset. The stage-2 term of the noise budget (0.11) now measures about 0.26 at tt.
     - moderate
     - Not fixed, because more gm in stage 2 costs the IIP3 that the change was made for. The extracted blocks give 3.67 dB at tt and 4.80 dB at ss_hot_low, so the binding row keeps 0.7 dB and the typical stretch row 0.33 dB.
     - Rows noise_figure at every corner and noise_figure_typical (stretch), and row noise_figure of doc/crossings.rst.
   * - V3 VB2 replica
     - XMC2 sits in triode at 9 of 16 corners, 99 mV at tt, because VGS2 lies below VDD less VGS3 when the supply is high. M2 then carries 28.8 to 30.8 times the replica current, 0.93 mA and 23.3 uA/um at tt, against the 27 times and 21 uA/um that the comments gave.
     - minor
     - The comments now state the real ratio and density. The replica is kept, because at the low supply, where M2's VDS is least, the cascode works and keeps M2's current up against DIBL (without it the least gain at ss_cold_low fell from 14.98 to 14.23 dB and the IIP3 there to -10.52 dBm).
     - The figures of the README come from the circuit as it is.

The reviewer found these to hold: M2 at least 183 mV out of triode at all 16 corners and crossings and 149 mV with the +3 sigma offset; M3 at least 276 mV; Rollett K at least 376 and |delta| at most 0.36 at 16 corners, also with a Q of 8 and the inductors at 0.9 and 1.1 times; start-up from the 100 us ramp at five corners, 8.5 to 15.5 nA with PD high, the follower's gate up 47 to 88 ns after release and before its sink; supply rejection from VDD to RFOUT of +2.5 dB at 4 GHz against +4.9 dB before; negligible noise from the VB3 and VG4 filters; least gain at least 14.93 dB at the corners and 14.08 dB worst in the mismatch runs at ss_cold_low; 10.06 mW at tt.

6 Review of the drawn design and of the plan for drawn coils
=============================================================

The landed design was read as netlists, layouts, decks and run logs, and measured with the self-capacitance that coils of its values have in SG13G2 (K1 to K5). The plan for drawing the coils was then read by two reviewers (Q1 to Q9). The table gives each finding with its state. The figures in the last two columns come from ``signoff run`` of signoff/elvon.toml (lumped coils) and signoff/elvon_coils.toml (drawn coils' models), both on the extracted core, unless a column names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1 coils that cannot be built
     - L1 at 26 nH needs some nine turns of TopMetal2 300 um across, with 100 to 150 fF on its hot end, so it resonates near 3 GHz. With that capacitance added the noise figure reached 5.48 dB at tt and 6.89 dB at ss_hot_low.
     - serious
     - A physical model of the kit's inductor2 (cells/inductor2.spice), the three coils drawn from the PCell (layout/coil_*.py), and the amplifier tuned again with them: Ls 6.94 nH, L1 17.44 nH, L2 4.49 nH, self-resonances 10.3, 7.65 and 17.6 GHz (doc/coils.rst, design notes, section 21).
     - The coil configurations (DRC, LVS, and ``make coil-check`` for the rows that signoff cannot run) and every row of signoff/elvon_coils.toml: least gain 16.70 dB, ripple 2.35 dB at most, NF 3.60 dB at tt and 4.67 dB at ss_hot_low.
   * - K2 current-carrying wires under their width
     - lna_cg's source bus was 0.75 um of Metal2 for 5.9 mA at ff, 85 C, 1.32 V, and the follower's buses and the core's LD1 strap were as narrow.
     - serious
     - Every current-carrying wire is sized for 1.2 times its current at ff, 85 C, 1.32 V at 1 mA/um on Metal1 to Metal5, with via arrays to match, the currents held in layout/kit and each width and current beside it (design notes, section 19). The core stays extracted for capacitance only, see Q8.
     - The width table of design notes, section 19, the scripts' own checks, which stop the build on a short width or cut count, and DRC and LVS of the five block configurations.
   * - K3 the model's block runs are the whole chain
     - The block decks wire the four blocks in a chain with the coils, so model_agreement measures the fit against its own data.
     - moderate
     - Open. The block runs are to be taken apart, each block between terminations taken from its neighbours' own runs, with the model work of the gain step. The block decks now take the configuration's coils (Q5).
     - model_agreement and model_iip3 of signoff/elvon.toml, which do not yet test composition.
   * - K4 nodesets on non-existent nodes
     - The benches named xdut.xcore.xbias.ng, which the flat extraction calls xdut.xcore.xbias_ng, so ngspice ignored the nodeset in 50 of 74 runs.
     - moderate
     - The nodeset and its comment are gone from the benches that run on the extracted core. block_core names the flat nodes, and headroom, which runs on the schematic only, the hierarchical ones (design notes, section 24).
     - No 'Nodeset on non-existent node' line in the run logs of ``signoff run`` on any configuration (grep of build/signoff after the runs).
   * - K5 make signoff on a fresh clone
     - The target depended on the environment only and ended SIGNOFF ERROR, because no GDS was built.
     - moderate
     - ``make signoff`` and ``make signoff-all`` build the layouts first.
     - README's two commands on a fresh clone.
   * - Q1 a lossless stand-in moves the stagger
     - 60 fF lossless on L1 gave 2.36 dB of ripple at ss_hot_low where the same behind 1 kohm of substrate gave 3.24 dB and 0.6 dB more noise figure.
     - serious
     - The retune used the drawn coils' models, with their oxide and substrate branches. The lumped coils carry the same branches from cells/coils.spice.
     - Every binding limit held in both configurations.
   * - Q2 drawn-coil rows standing in pending
     - A miss on the drawn coils would fail only an own row, which a pending line turns into SIGNOFF OPEN.
     - serious
     - Every binding limit is a row of signoff/elvon_coils.toml and all are met. The retune's noise and IIP3 targets, missed after three attempts each, are pending lines of their own with their best figures (design notes, section 21), not rows.
     - signoff/elvon_coils.toml ends SIGNOFF PASS.
   * - Q3 a resistance written as a function of frequency
     - ngspice gives such a resistor almost no noise and keeps its last AC value in transient.
     - serious
     - The rise of loss is a ladder of four ordinary R-L sections.
     - tests/test_coil.py: .noise against 4kT Re(Z) at 3.1, 4.0 and 5.0 GHz, and AC against transient at 4 GHz.
   * - Q4 a coil one turn short passes
     - The kit's deck compares w, s and d, and a row on the netlist's own parameters checks the table against itself.
     - serious
     - The coil's netlist is written from the GDS with the turns counted on the drawn TopMetal2 (layout/kit/coil_netlist.py).
     - Fault coil_l1_turn_short of signoff/coil_l1.toml, caught by lvs. The inductance row cannot run under signoff (see Q6), and ``make coil-check`` reads the drawn turns too.
   * - Q5 nine copies of the coil values
     - L1 was typed into elvon_lna, five block benches and three model decks.
     - serious
     - cells/coils.spice holds each coil's geometry and, generated by ``make coils``, its inductance, DC resistance, shunt branches and self-resonance. Every deck places coil_ls, coil_l1 and coil_l2, which the configuration's include defines, and the model fit and the layout scripts read the same file.
     - The block rows and the model rows on the retuned circuit, and test_block_decks_place_the_configuration_coils of tests/test_fit.py.
   * - Q6 the coil row on the wrong inductance
     - L1 with its capacitance reads 1.83 times its inductance at 4 GHz.
     - serious
     - The coil rows hold the low-frequency inductance (100 MHz) and the self-resonance separately, within 3 percent of cells/coils.spice.
     - The rows of signoff/coil_*.toml, which signoff cannot run on an own netlist whose capacitance sits inside an included model (signoff/pending, 'tool:'), and ``make coil-check`` in their place (L1 1.0019 and 0.9986).
   * - Q7 one replica for two configurations
     - 8.4 ohm in the lumped Ls against some 4 ohm drawn missed M1's current by 11 percent, and the coil metal moves 25 percent over temperature against the rppd replica.
     - serious
     - Both configurations carry the drawn Ls's 5.33 ohm with the metal's 3800 ppm/K, and the replica's source resistor is rsil (3100 ppm/K) of 64 times that value (design notes, section 22).
     - Row m1_current in both configurations: 0.990 to 1.068 of 64 times the replica's current.
   * - Q8 CI time on two cores
     - Some 40 minutes on eight cores would be some 160 minutes on two.
     - serious
     - CI time is measured on two cores: 2599 s (43 minutes) with ``taskset -c 0,1 bash .ci/run`` on a clean clone, against 1247 s on eight cores. The core stays extracted for capacitance only. With parasitics = "rc" on elvon_core the linearity bench at tt took 266 s against 126 s and the startup bench 216 s against 96 s, so the extracted runs, which make up most of CI, would take some 2.1 to 2.3 times as long, about 80 to 90 minutes on two cores, past the 80 minutes that the plan allows (design notes, section 25).
     - The two-core and eight-core CI runs of the closing note.
   * - Q9 the coil model held only to itself
     - Tests of the model against its own equations leave the fringing and substrate branches unchecked.
     - moderate
     - tests/test_coil.py holds the model to the kit vendor's EM-simulated and measured 2-turn octagon: inductance +6.6 and +8.3 percent, peak Q -1.4 and -9.0 percent, self-resonance +12.7 and +1.2 percent. The coil sweep moves the capacitance by 0.9 and 1.35 times for the possible 26 percent shortfall.
     - tests/test_coil.py, and ``make inductor-sweep`` (doc/inductors.rst).


7 Review of the design on drawn coils and of the plan for linearity and the whole IP
====================================================================================

The design on drawn coils was measured outside the project at eleven corners, and the plan for its linearity and for the whole IP was then read against the built design, the tool notes and the sign-off command. The table gives each finding with its failing case, its severity, the fix and the test or run that covers it. G2 belongs to the gain step and stays open until it is built. M5 of the review of the plan for modes and views is completed here with the whole IP.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1 distortion of the slow corners made where no attempt looked
     - IIP3 -10.3 dBm at ss_cold_low and -11.3 dBm at ss, 85 C, 1.08 V with res and cap bcs (schematic, drawn coils), and the attempts on stage-1 gain, R2, L2 and XRB traded noise figure for IIP3 one for one.
     - serious
     - The IM3 was split by node and by stage (design notes, section 26). M4 is twice as wide at the same current, which lowers what the follower mixes of M2's second-order products, and the VB2 replica takes a branch from the supply, so M2 follows its IM3 null with the supply. The IIP3 target of -8 dBm stays missed at ss_cold_low after three recorded attempts (design notes, section 27).
     - Row iip3_transistors and im3_slope at every corner in both configurations, iip3_mismatch in signoff/elvon_coils.toml, the IIP3 rows of ``make crossings`` and ``make inductor-sweep``.
   * - E2 no ripple margin at the res-and-cap-bcs crossing
     - Ripple 2.97 dB with the lumped coils and 3.00 dB with the drawn coils at ss, 85 C, 1.08 V with res and cap bcs, and the crossings ran on the lumped coils only.
     - moderate
     - ``make crossings`` runs the whole-LNA benches with the drawn coils' models as well, with a ripple row of 2.5 dB at every crossing. The larger M4 takes the place of the 65 fF equaliser capacitor, which flattens the cascode's rise.
     - Row ripple_target in both configurations, row ripple_crossing of ``make crossings`` on both coil sets (doc/crossings.rst).
   * - E3 the coils' coupling left out of the whole IP
     - Side by side with 20 to 50 um between edges, the drawn coils couple with k of 0.018 to 0.033, and Ls with L2 closes a loop around the whole gain.
     - serious
     - Ls and L2 sit on opposite sides of the core (layout/elvon_lna.py). layout/kit/coupling.py computes each pair's mutual inductance from the drawn metal, with its sign from the drawn lead order, and make layout writes the K lines into the include of signoff/elvon_coils.toml. As placed, k is +0.0076 (Ls, L1), +0.0006 (Ls, L2) and -0.0046 (L1, L2), because the coils' markers keep their metal some 90 um apart (design notes, section 30).
     - Every row of signoff/elvon_coils.toml with the computed coupling; ``make coupling-sweep`` with every factor doubled at either sign (doc/coupling.rst); tests/test_coupling.py.
   * - E4 a pending row with no attempt
     - crossing_cascode_peak_l110 stood in signoff/pending with no recorded attempt.
     - minor
     - The attempts are recorded in design notes, section 28, with the cascode peak of ``make crossings`` at each.
     - ``make crossings`` (doc/crossings.rst).
   * - G1 the coupling cannot ride in an extracted netlist
     - signoff's own-netlist route refuses K lines and inductors, and a K line reaches an inductor inside a subcircuit only from the deck's top level.
     - serious
     - elvon_core stays the listed cell of signoff/elvon_coils.toml. make layout writes build/layout/elvon_lna_coils.spice with the drawn coils, the wires' R, L and C, and top-level K lines on each coil's main inductor by its flattened name. signoff/elvon_lna.toml simulates the whole IP's own netlist (kit devices, R and C) with its K lines in a second include.
     - tests/test_include.py (a K line on a missing inductor stops the run, a flattened name couples), every row of signoff/elvon_coils.toml, row lna_function of signoff/elvon_lna.toml, ``make coupling-sweep``.
   * - G2 the gain step's IIP3 row cannot hold once the high state is linear
     - A low-state IIP3 6 dB above the high state's needs -2 dBm at ss_cold_low, beyond M1's own IM3.
     - serious
     - Open. The plan holds the low state by its P1dB and an IIP3 of -4 dBm at tt and -7 dBm at every corner.
     - Not yet covered.
   * - G3 CI time with the mismatch IIP3 row
     - 30 samples of a full linearity run in both configurations would add some 63 minutes on two cores.
     - serious
     - The mismatch row runs in signoff/elvon_coils.toml only, on benches/linearity_short.sp (8 ps step, 3 to 13 ns window), whose intercepts agree with a 1 ps run to 0.05 dB at tt and ss_cold_low. The 30 samples on the extracted core took 5.5 and 16.7 minutes of CPU in two runs on a loaded machine, 11 to 33 s a sample.
     - The CI times on eight and two cores in the closing record.
   * - G4 a replica that copies a resistance that no signed-off run holds
     - Extraction is for capacitance only, so the wires of the Ls path have no resistance in any signed-off run.
     - serious
     - The Ls path has 0.586 ohm at 27 C as drawn (lead and return). It is carried, with the metal's 3800 ppm/K, in the include and in the lumped coil_ls (RPATH, ls_path_r), and make lna-check, which make test runs, stops when the drawn path moves more than 5 percent from ls_path_r. The VB1 replica does not copy it, and M1 runs 1.5 percent low for it (design notes, section 29).
     - Row m1_current in both configurations.
   * - M5 LVS of the whole IP cannot see its coils
     - Magic extracts a spiral as one conductor, joining RFIN to VSS through Ls and LD1 and LD2 to VDD, so a coil wired to the wrong pin would still match.
     - serious
     - signoff runs the kit's KLayout deck on the whole GDS, which extracts MOS, rppd, rsil, cap_cmim and the three inductor2 coils with their turns and the nets on their leads (113 devices and 5 ports matched). Magic's LVS stays on the core. The whole IP's own netlist is Magic's core, the coils read from the GDS and the wires' R and C, with the coils' metal capacitance left to their model.
     - signoff/elvon_lna.toml: lvs, and its faults coils_l1_l2_swapped and ls_on_rfout, both caught by lvs.
   * - G5 one two-tone level cannot sign off a cancelled cubic
     - Near a cancellation the IM3 at one level is a residual and fifth-order terms, so its intercept overstates the IIP3.
     - serious
     - The linearity bench runs at -40 and -30 dBm a tone, the IIP3 rows take the lower intercept, row im3_slope holds the slope to 2.5 to 3.5 dB per dB, and the model's cubic is fitted over both levels. The row caught exactly this case at ff_cold_high, where M2 sat on its null (design notes, section 27).
     - Row im3_slope at every corner in both configurations, tests/test_linearity.py, row model_iip3.


8 Review of the whole IP as drawn and of the plan for the package
=================================================================

The drawn whole IP was measured outside the project with bond wires on its supply and ground, and the plan for the package was read against the built design. The table gives each finding with its failing case, its severity, the fix and what covers it. Figures in the last two columns come from the runs named in the ELVON design notes, sections 32 to 35.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1 oscillation on a ground bond of 0.2 nH
     - With the die's ground behind 0.2 nH and 0.1 ohm and VDD stiff, a 50 fC kick into D1 grows into 0.48 to 1.13 V peak to peak near 3.95 GHz at RFOUT. K is 0.46 at 0.1 nH of ground bond.
     - serious
     - The package frame of the benches, and lna_decap (40 pF behind 1.5 ohm) drawn on the core where L1's and L2's cold ends, the follower and the VDD pin meet it. A second input ground was tried and made K worse, so the ground stays one net (design notes, section 32).
     - Rows package_k (least K 3.21 at ff_cold_high), package_delta and package_kick (0.14 ns at most) of signoff/elvon_coils.toml at every corner, and the planted fault decap_tenth, which row package_k catches.
   * - H2 the supply bond in series with the tanks
     - With 1 nH on VDD and on ground, the in-band S21 spans 8.7 to 12.3 dB and S11 rises to -6.5 dB, because 6.1 pF of die decoupling is 6.5 ohm at 4 GHz.
     - serious
     - lna_decap holds the supply on the die, at 2 ohm or less in band, so L1 and L2 return on it.
     - Rows package_gain (17.20 dB), package_ripple (2.10 dB), package_s11 (-13.47 dB) and package_noise_figure (4.87 dB) in the nominal package, at every corner.
   * - H3 the datasheet and README describe an earlier design
     - The README's results and corner tables and the datasheet's generated tables predate the whole IP, and one table holds a placeholder.
     - moderate
     - Open. The hand-written sections on the package, the pins and the layout are current. The generated tables are regenerated on the design that this work leaves, by the next work.
     - Not yet covered.
   * - H4 the RFOUT wire in no run
     - Some 300 um of 3 um TopMetal2 from the core's RFOUT pin to the IP's edge, 25 to 35 fF onto the mixer input, was in no run.
     - moderate
     - The wire is redrawn across the core, 247 um of 4 um TopMetal2 (3.0 ohm, 241 pH, 24.7 fF), and the include carries it between the IP's pin and the mixer input (rfout_wire, XOUTW in every bench of the whole IP). A first model as a stub on RFOUT read the ripple 0.25 dB low (design notes, section 33).
     - tests/test_include.py (the include holds rfout_wire), every row of signoff/elvon_coils.toml.
   * - H5 stage replicas sized for ratio, not matching
     - The VB1 and VB2 replicas have some 10 and 9 mV of sigma VT, and the supply current spreads by 7.2 percent over the mismatch samples.
     - serious for the mismatch rows
     - Open, for the next work.
     - Not yet covered. Row iip3_mismatch stands in signoff/pending.
   * - H6 the whole IP fails the kit's antenna rules
     - Ant.e_TopMetal2 on the two NMOS dummies of lna_bias (26,800 times the gate area against 20,000), and on their blocks' own runs every gate of M1 and of the cascode's M3.
     - serious for tape-out
     - Each dummy gate on its own substrate tap, and the gates of lna_cg and lna_cascode joined to their decoupling plates on TopMetal2 bridges (design notes, section 34).
     - ``make antenna`` in make test: the kit's antenna deck on every drawn GDS, one thread, failing on any violation or a run that does not finish, with the planted patch antenna_dummy_gate, which it must catch.
   * - J1 a split ground and one substrate
     - A second ground pin with taps joins VSS through the substrate, and capacitance-only extraction makes each core net one node, so a bond of 0 is not a stiff ground.
     - serious
     - No second ground is drawn. The grid's 0 is the IP's own trunk from each pin to its farthest stage, measured from the drawn metal (layout/kit/lna_include.py) and written into the include: 0.64 ohm and 139 pH on VDD, 1.59 ohm and 252 pH on VSS.
     - tests/test_include.py (the trunks' measurement and the include's parameters), both LVS runs (elvon_core and elvon_lna).
   * - J2 a kick row that can fail a stable IP and pass an oscillating one
     - A 40 dB fall from a 0.09 mV peak is under the numerical floor, gear at 8 ps damps a 4 GHz mode by some 4 dB per 10 ns, and a 1 GHz high-pass hides a 0.5 GHz mode.
     - serious
     - A 2 fC kick (some 4 mV first peak), trap at 4 ps, the envelope of the kicked run less its twin above 100 MHz, a fitted decay time constant down to 40 dB under the peak, and a twin floor at least 20 dB under it or the run fails (elvon/kick.py).
     - tests/test_kick.py: a damped 4 GHz LC read within 10 percent, a growing one giving a negative time constant, a floor too high failing, the worst of several picked in both orders. The twins' floors sit 72 to 79 dB under the peaks.
   * - J3 the packaged rows judged against the wrong node
     - With node 0 on the board, some 148 fF of lead capacitance would bypass the ground bond.
     - serious
     - Node 0 is the die's tapped ground. The board's ground is its own node, the reference of the source and the supply. Gain and noise figure are read across the mixer input on the die, S11 at the board's port.
     - tests/test_package.py (S11 read at the board against a closed form, a run without the board's node failing), rows package_ac.
   * - J4 four extremes miss resonances between them
     - Stability is not monotone in either bond, and a 6.1 pF decoupling resonates with 0.26 nH in band.
     - serious
     - K over every combination of 0, 0.25, 0.5 and 1.0 nH on VDD and 0, 0.15 and 0.3 nH on VSS, one deck a corner, and the kick at every extreme and at the least K, which the kick deck finds and the post checks.
     - tests/test_package.py (least K and its bonds in both orders, a stray or missing grid point failing, a kick at the wrong point failing), rows package_k and package_kick.
   * - J5 CI time
     - Eight kick transients and the K runs at four corners would add some 23 minutes on two cores.
     - moderate
     - One ground pin halves the extremes to four. One deck a corner, parsed once and stepped by alterparam: package_ac 7.4 s, package_stability 19.9 s and package_kick 244 s at tt on one core (design notes, section 35).
     - The two-core CI time in the closing record.

9 Review of the datasheet
=========================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1 standby current claimed beyond its corners
     - Section 3 held every figure over the range; no corner joins 85 C with typical or fast transistors.
     - moderate
     - Section 3 names the corners; section 7 notes the higher leakage.
     - No test.
