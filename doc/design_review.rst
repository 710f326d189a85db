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
