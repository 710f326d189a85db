# ELVON

ELVON is a wideband low-noise amplifier IP for band group 1 of an MB-OFDM ultra-wideband receiver (3.1 to 5.0 GHz) in IHP SG13G2. It runs from one 1.2 V supply and gives at least 11 dB of flat gain into the mixer input. Two stages are tuned apart: a common-gate input stage with a shunt-peaked load peaks at the low band edge and carries most of the gain, and a cascode stage peaks at the high edge, so their product is flat. A source follower drives the mixer, and a constant-gm bias with start-up and power-down sets every stage current. Power-down also pulls the cascode and follower gate lines (VB3, VG4) low, so the whole IP draws nanoamps with PD high.

```
          Ls (6.94 nH)     L1 (17.4 nH) to VDD    L2 (4.49 nH) to VDD
             |                  |                       |
 RFIN --+----+--[ lna_cg ]------+ D1 --[ lna_cascode ]--+ D3 --[ lna_follower ]-- RFOUT
        |          | VB1                   | VB2 VB3                 | VB4 VG4
      pad          +-----------------------+-------------------------+
     150 fF                         [ lna_bias ] <-- PD
```

The drawn core, elvon_core, holds the four blocks and the wires between them. The three coils are drawn beside it as cells of their own (coil_ls, coil_l1, coil_l2), each the kit's symmetric octagonal inductor2 PCell on TopMetal2, and cells/inductor2.spice models them from their geometry and the SG13G2 stack. The top level elvon_lna is elvon_core with the three coils. Every resistor and capacitor inside the core is a kit device (rppd, rsil, cap_cmim), and every transistor is sg13_lv MOS. The cells are drawn from the kit's parametric cells by the scripts in layout/, and model/elvon_lna.va is a Verilog-A model of the whole LNA for system simulation.

Two configurations simulate the extracted core. signoff/elvon.toml, whose specification limits are locked, uses lumped coils with a Q of 10 that carry the drawn coils' low-frequency inductance, DC resistance and oxide and substrate branches. signoff/elvon_coils.toml runs the same benches with the drawn coils' own models and holds every binding limit of the specification as a row of the project's own, with the noise figure at tt at most 4.0 dB.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). It gives every row with its least, typical and greatest figure over the corners, from the worse of the two configurations where both hold the row, and it gives the curves, the model with its parameters at each corner, the layout and the drawn coils.

## 1 Results at typical

The figures below are at the tt corner (1.2 V, 27 C). The two extracted-core columns come from the runs of `make figures` (`signoff sim signoff/elvon.toml BENCH` and `signoff sim signoff/elvon_coils.toml BENCH`), which simulate the extracted core with each configuration's coils exactly as `signoff run` does. The model column comes from the model bench at tt (`make model-sweeps`, `signoff sim signoff/elvon.toml model`), which fits the Verilog-A model from block runs and simulates it in the same source and load.

| Figure | Lumped coils | Drawn coils | Model | Limit | Row (bench) |
|---|---|---|---|---|---|
| Tone gain at 4 GHz, transient | 20.53 dB | 20.39 dB | | at least 11 dB | function_typical, function (function) |
| Least gain, 3.1 to 5.0 GHz | 18.97 dB | 18.89 dB | 18.78 dB | at least 11 dB | gain (ac); model_gain, own (model) |
| Peak gain in band | 20.72 dB | 20.58 dB | 20.50 dB | model within 1 dB of the extracted core with the lumped coils | model_agreement (model) |
| Gain ripple | 1.75 dB | 1.69 dB | | at most 3 dB | ripple (ac) |
| Greatest S11 | -13.71 dB | -13.87 dB | | at most -8 dB | s11 (ac) |
| Noise figure, band maximum | 3.74 dB | 3.60 dB | | at most 5.5 dB, at most 4 dB at tt (stretch with the lumped coils) | noise_figure, noise_figure_typical (noise) |
| Noise figure at 3.1 and 5.0 GHz | 3.49, 3.74 dB | 3.39, 3.60 dB | 3.51, 3.89 dB | | (model) |
| Least Rollett K, 0.1 to 20 GHz | 705 | 692 | | above 1 | rollett_k (stability) |
| Greatest \|delta\| | 0.374 | 0.374 | | below 1 | delta (stability) |
| Supply current after a 100 us ramp | 8.43 mA | 8.43 mA | | at least 2 mA | startup_ramp (startup) |
| Settling after PD release | 0.72 us | 0.72 us | | at most 2 us | startup_settle (startup) |
| Power, settled | 10.11 mW | 10.11 mW | | at most 15 mW, at most 12 mW (own) | power, power_target (startup) |
| Supply current with PD high | 0.008 uA | 0.008 uA | | at most 10 uA (own) | pd_current (startup) |
| M1 current over 64 times the VB1 replica's | 1.014 | 1.014 | | 0.92 to 1.08 (own) | m1_current (ac) |
| IIP3, two tones at 3.95 and 4.05 GHz | -3.96 dBm | -5.24 dBm | -3.74 dBm | at least -8 dBm and -5 dBm (own, lumped coils); model at least -10 dBm (stretch) | iip3_transistors_typical, iip3_target_typical (linearity); iip3, model_iip3 (model) |
| Input P1dB at 4 GHz, one tone | -17.1 dBm | | -17.4 dBm | none | (make model-sweeps) |

The stagger is seen in the stage responses of the same ac runs at tt.

| Stage | Coils | 3.1 GHz | 4.0 GHz | 5.0 GHz | Peak |
|---|---|---|---|---|---|
| lna_cg, RFIN to D1 | lumped | 19.2 dB | 18.1 dB | 16.0 dB | 3.00 GHz |
| | drawn | 19.4 dB | 18.3 dB | 16.3 dB | 3.10 GHz |
| lna_cascode, D1 to D3 | lumped | 2.7 dB | 5.9 dB | 8.2 dB | 5.05 GHz |
| | drawn | 2.3 dB | 5.3 dB | 8.0 dB | 5.20 GHz |
| lna_follower, D3 to RFOUT | both | -2.8 dB | -2.9 dB | -3.0 dB | |

![Gain and S11 at the four corners, extracted core with the drawn coils](doc/figures/gain_corners.png)

![Noise figure at the four corners, extracted core with the drawn coils](doc/figures/noise_corners.png)

## 2 Corners

Every row runs at the four corners of the specification (tt; ss, 1.08 V, 85 C; ss, 1.08 V, -40 C; ff, 1.32 V, -40 C), and the mismatch row at ss, 1.08 V, 85 C with 30 fixed-seed samples. The table gives the worst figure of each row in each configuration from the runs of section 1 and, for the model's rows, from `make model-sweeps`, which runs the model bench at every corner. The worst corner is the same in both configurations unless the table gives two.

| Row | Lumped coils | Drawn coils | Model | Worst corner | Limit |
|---|---|---|---|---|---|
| function | 17.85 dB | 17.74 dB | | ss_cold_low | at least 11 dB |
| gain | 16.54 dB | 16.70 dB | 16.26 dB | ss_cold_low | at least 11 dB |
| gain_floor (own) | 16.54 dB | 16.70 dB | | ss_cold_low | at least 14 dB |
| ripple | 2.40 dB | 2.35 dB | | ff_cold_high | at most 3 dB |
| s11 | -12.51 dB | -12.71 dB | | ff_cold_high | at most -8 dB |
| noise_figure | 4.83 dB | 4.67 dB | | ss_hot_low | at most 5.5 dB |
| rollett_k | 603 | 587 | | ff_cold_high | above 1 |
| delta | 0.438 | 0.440 | | ss_cold_low | below 1 |
| startup_ramp, startup_release | 4.97 mA | 4.97 mA | | ss_cold_low | at least 2 mA |
| startup_settle | 0.97 us | 0.97 us | | ss_cold_low | at most 2 us |
| gain_mismatch | 17.64 dB | 17.57 dB | | ss_hot_low, least sample | at least 10 dB |
| pd_current (own) | 0.015 uA | 0.015 uA | | ss_hot_low | at most 10 uA |
| m1_current (own) | 1.068 | 1.068 | | ss_cold_low | 0.92 to 1.08 |
| iip3_transistors (own) | -9.09 dBm | -9.34 dBm | | ss_hot_low, ss_cold_low | at least -10 dBm |
| model_agreement | | | 0.30 dB | ss_cold_low | at most 1 dB |
| model_iip3 (own) | | | 0.66 dB (model more linear) | ff_cold_high | at most 1 dB |
| iip3 (stretch) | | | -8.94 dBm | ss_hot_low | at least -10 dBm |

The IIP3 and the IM3 per node at each corner, from the linearity bench on the extracted core, are given below. IM3 is the worse sideband against its tone, at -35 dBm per tone.

| Corner | Coils | IIP3 | IM3 at D1 | IM3 at D3 | IM3 at RFOUT |
|---|---|---|---|---|---|
| tt | lumped | -3.96 dBm | -68.2 dBc | -59.7 dBc | -62.1 dBc |
| | drawn | -5.24 dBm | -66.9 dBc | -58.0 dBc | -59.5 dBc |
| ss_hot_low | lumped | -9.09 dBm | -69.2 dBc | -58.1 dBc | -51.8 dBc |
| | drawn | -9.20 dBm | -68.1 dBc | -57.6 dBc | -51.6 dBc |
| ss_cold_low | lumped | -8.41 dBm | -63.3 dBc | -52.9 dBc | -53.2 dBc |
| | drawn | -9.34 dBm | -61.9 dBc | -51.4 dBc | -51.3 dBc |
| ff_cold_high | lumped | -7.22 dBm | -68.0 dBc | -54.1 dBc | -55.6 dBc |
| | drawn | -8.18 dBm | -66.5 dBc | -52.8 dBc | -53.7 dBc |

The amplifier was tuned again on the models of the drawn coils (ELVON design notes, section 21), because the earlier lumped inductors of 26 and 4.4 nH cannot be drawn with a self-resonance above the band. The retune met its gain and power targets. Its noise target (3.5 dB at tt, 4.5 dB at every corner) and its IIP3 target (-8 dBm at every corner, -5 dBm at tt) are missed in both configurations and stand in signoff/pending with their attempts. The IIP3 target at tt is met with the lumped coils and missed with the drawn ones (-5.24 dBm).

Each block's short bench and the whole-LNA benches also ran on the schematic with the lumped coils at the crossings that the specification's ranges allow (`make crossings`, ELVON crossings), and the whole LNA ran on the extracted core with the drawn coils' inductance at 0.9 and 1.1 times and their shunt capacitance at 0.9 and 1.35 times, which covers the coil model's stated error (`make inductor-sweep`, ELVON coil sweep). Neither was run again for the figures here. Their misses stand in signoff/pending: an IIP3 of -11.15 dBm at ss, 85 C, 1.08 V with res and cap bcs, lna_cascode's peak at 4.60 and 4.59 GHz at the slow corners with the coils at 1.1 times (window 4.7 to 5.7 GHz), and an IIP3 of -10.25 dBm at ss_cold_low with the drawn coils' inductance at 0.9 times. Every other row holds in both.

## 3 Layout

Each block is drawn by one KLayout script in layout/ and has a configuration of its own in signoff/ with zero DRC errors, an LVS match and one row on a short bench of its own. layout/elvon_core.py places the four drawn blocks in one column and draws the wires between them, and signoff/elvon_core.toml holds the core to the same checks. Each coil is drawn by layout/coil_ls.py, coil_l1.py or coil_l2.py at the geometry of cells/coils.spice. The areas are those that `signoff run` reports (the bounding box for the blocks and the core, the PCell's marker outline for the coils). The block figures are the worst corner of the last `signoff run` of each cell's configuration on the extracted cell, which was not repeated for this page, and the coil figures from the coil record (`make coils`, ELVON coils, section 1).

| Cell | Area | Geometry or row | Figure |
|---|---|---|---|
| lna_cg | 15046 um2 | cg_s11, at most -8 dB | -12.12 dB |
| lna_cascode | 6048 um2 | cascode_peak, 4.7 to 5.7 GHz | 4.76 to 5.08 GHz |
| lna_follower | 2962 um2 | follower_gain, at least -3.5 dB | -3.08 dB |
| lna_bias | 11352 um2 | bias_startup, 60 to 500 uA after PD release | 113.7 uA |
| elvon_core | 46057 um2 (203.7 by 226.1 um) | core_gain, at least 11 dB | 16.54 dB |
| coil_ls (Ls) | 88447 um2 (296.9 by 297.9 um) | w 8 um, s 2.1 um, d 140 um, 5 turns | 6.94 nH, 5.33 ohm, Q 9.8 at 4 GHz, self-resonance 10.33 GHz |
| coil_l1 (L1) | 76330 um2 (275.8 by 276.8 um) | w 4 um, s 2.1 um, d 110 um, 9 turns | 17.44 nH, 19.05 ohm, Q 4.9 at 4 GHz, self-resonance 7.65 GHz |
| coil_l2 (L2) | 55309 um2 (234.7 by 235.7 um) | w 4 um, s 2.1 um, d 130 um, 4 turns | 4.49 nH, 8.22 ohm, Q 8.8 at 4 GHz, self-resonance 17.56 GHz |

The core takes 46057 um2 and the three coils 220086 um2, so the IP takes 266143 um2 before any space between the cells. The coils' figures come from the coil model, not from an EM run. Against the kit vendor's 2-turn coil the model reads the inductance 6.6 to 8.3 percent high, the peak Q 1.4 to 9.0 percent low and the self-resonance 1.2 to 12.7 percent high. The pictures (`make layout-figures`) are doc/figures/layout_{cell}.png.

## 4 Sign-off

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice 45, OpenVAF, KLayout and the IHP SG13G2 kit under PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. signoff/pending, which `make test` prints last, holds the project's own open items that no check of signoff judges: the retune's missed noise and IIP3 targets, the misses of `make crossings` and `make inductor-sweep`, and the coil configurations' extraction check and rows, which signoff cannot run on a coil's own netlist (`make coil-check` stands in for them). The coil configurations therefore end open, not passed.

Every row of signoff/elvon.toml and signoff/elvon_coils.toml runs on the extracted core. The model bench of signoff/elvon.toml fits the Verilog-A model at each corner from block runs on the four blocks' own extractions with the core's wire capacitances, builds it with OpenVAF and compares it with the extracted core on the lumped coils. The planted fault coupling_cap_tenth (XCC drawn at a tenth of its side, in the schematic and the layout script) must fail the model's own least-gain row, and the planted one-turn short of L1 must fail LVS.

The test command runs pytest, builds the layouts and the coils' own netlists, runs the coil check, then runs `signoff run` on each configuration in signoff/ (elvon.toml, elvon_coils.toml, elvon_core.toml, the four blocks and the three coils), and prints the pending list:

    make test

The main sign-off job alone, and the other targets:

    make signoff           signoff run signoff/elvon.toml
    make layout            build/gds/{cell}.gds from layout/, and build/extracted_own/coil_*.spice
    make layout-figures    doc/figures/layout_{cell}.png
    make coils             cells/coils.spice lumped values and doc/coils.rst from the coil model
    make coil-check        each coil's model capacitance against Magic's and its bench on its own netlist
    make figures           doc/figures/*.png from runs of every bench of both configurations at every corner
    make model-sweeps      doc/model_sweeps.rst, the model's IIP3 and P1dB across the band, outside CI
    make inductor-sweep    doc/inductors.rst, the drawn coils' inductance and capacitance moved, outside CI
    make datasheet         the generated tables of doc/datasheet.rst, after figures and model-sweeps
    make crossings         doc/crossings.rst, outside CI

`make test` makes its own Python environment in build/venv from requirements.txt (numpy, scipy, matplotlib, scikit-rf and spicelib, with pytest). `.ci/run` installs what it needs and calls `make test`.

## 5 Repository

The folders hold the following.

| Path | Contents |
|---|---|
| cells/ | lna_cg, lna_cascode, lna_follower, lna_bias, the core elvon_core, the top elvon_lna, the coil model inductor2, the coils' geometry and lumped values (coils), the lumped coils (coils_lumped with inductor_q10), the drawn coils' models (coils_drawn), the coils' tolerance parameters (coil_nominal) and the coil cells coil_l1, coil_l2 and coil_ls |
| model/ | elvon_lna.va, the Verilog-A model for OpenVAF |
| benches/ | ngspice decks: function, ac, noise, stability, startup, linearity, the block and core benches, the coil benches, headroom, and model/ with the model bench's decks |
| layout/ | one KLayout script a block, one for the core and one a coil, and kit/ with their shared basics, the coil drawing, netlist and check scripts and the snapshot script |
| elvon/ | measurement package (raw files, gain, S-parameters, K, noise figure, two-tone, coil values, model fit and bench, sweeps, crossing and datasheet tables, plots) |
| signoff/ | elvon.toml, the locked elvon.limits.toml, elvon_coils.toml, the core's, one configuration a block and one a coil, and the pending list |
| crossings/ | the crossing and coil sweep configurations that `make crossings` and `make inductor-sweep` run |
| tests/ | pytest cases, their decks in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, coil record, crossings, inductor and model records, and figures |
