# ELVON

ELVON is a wideband low-noise amplifier IP for band group 1 of an MB-OFDM ultra-wideband receiver (3.1 to 5.0 GHz) in IHP SG13G2. It runs from one 1.2 V supply and gives at least 11 dB of flat gain into the mixer input. Two stages are tuned apart: a common-gate input stage with a shunt-peaked load peaks at the low band edge and carries most of the gain, and a cascode stage peaks at the high edge, so their product is flat. A source follower drives the mixer, and a constant-gm bias with start-up and power-down sets every stage current. Power-down also pulls the cascode and follower gate lines (VB3, VG4) low, so the whole IP draws nanoamps with PD high.

```
          Ls (6.94 nH)     L1 (17.4 nH) to VDD    L2 (4.09 nH) to VDD
             |                  |                       |
 RFIN --+----+--[ lna_cg ]------+ D1 --[ lna_cascode ]--+ D3 --[ lna_follower ]-- RFOUT
        |          | VB1                   | VB2 VB3                 | VB4 VG4
      pad          +-----------------------+-------------------------+
     150 fF                         [ lna_bias ] <-- PD

 VDD --+--[ lna_decap: 40 pF behind 1.5 ohm ]--+-- VSS
```

The drawn core, elvon_core, holds the four blocks, the wires between them and the die decoupling lna_decap, which is drawn on top of the follower and the bias block so that the stages' signal currents close on the die and not through the package's bond wires (section 3.2). The three coils are drawn beside it as cells of their own (coil_ls, coil_l1, coil_l2), each the kit's symmetric octagonal inductor2 PCell on TopMetal2, and cells/inductor2.spice models them from their geometry and the SG13G2 stack. The top level elvon_lna is elvon_core with the three coils, and it is drawn whole by layout/elvon_lna.py, with the wires from the core's pins to the coils. Every resistor and capacitor inside the core is a kit device (rppd, rsil, cap_cmim), and every transistor is sg13_lv MOS. The cells are drawn from the kit's parametric cells by the scripts in layout/, and model/elvon_lna.va is a Verilog-A model of the whole LNA for system simulation.

Two configurations simulate the extracted core. signoff/elvon.toml, whose specification limits are locked, uses lumped coils with a Q of 10 that carry the drawn coils' low-frequency inductance, DC resistance and oxide and substrate branches. signoff/elvon_coils.toml runs the same benches with the drawn coils' own models, the wires from the core's pins to the coils and the coils' coupling as placed in the whole IP, and holds every binding limit of the specification as a row of the project's own, with the noise figure at tt at most 4.0 dB.

Every figure of sections 1 to 3.1 holds with VDD and VSS on ideal sources at the IP's pins, which is the bench of the specification. Section 3.2 gives the IP in a package, with bond wires between the board and the die on VDD and VSS.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). It gives every row with its least, typical and greatest figure over the corners, from the worse of the two configurations where both hold the row, and it gives the curves, the model with its parameters at each corner, the layout and the drawn coils.

## 1 Results at typical

The figures below are at the tt corner (1.2 V, 27 C). The tables of sections 1 and 2 come from the runs of `make figures` on the design before the whole IP was drawn, that is, with the drawn coils but without their wires and coupling. The rows of both configurations on the present design, with the wires and coupling, are in section 3.1. The two extracted-core columns come from the runs of `make figures` (`signoff sim signoff/elvon.toml BENCH` and `signoff sim signoff/elvon_coils.toml BENCH`), which simulate the extracted core with each configuration's coils exactly as `signoff run` does. The model column comes from the model bench at tt (`make model-sweeps`, `signoff sim signoff/elvon.toml model`), which fits the Verilog-A model from block runs and simulates it in the same source and load.

| Figure | Lumped coils | Drawn coils | Model | Limit | Row (bench) |
|---|---|---|---|---|---|
| Tone gain at 4 GHz, transient | 20.37 dB | 20.25 dB | | at least 11 dB | function_typical, function (function) |
| Least gain, 3.1 to 5.0 GHz | 19.08 dB | 19.03 dB | 18.92 dB | at least 11 dB | gain (ac); model_gain, own (model) |
| Peak gain in band | 20.55 dB | 20.38 dB | 20.33 dB | model within 1 dB of the extracted core with the lumped coils | model_agreement (model) |
| Gain ripple | 1.46 dB | 1.35 dB | | at most 3 dB, at most 2.5 dB (own) | ripple, ripple_target (ac) |
| Greatest S11 | -13.66 dB | -13.82 dB | | at most -8 dB | s11 (ac) |
| Noise figure, band maximum | 3.75 dB | 3.61 dB | | at most 5.5 dB, at most 4 dB at tt (stretch with the lumped coils) | noise_figure, noise_figure_typical (noise) |
| Noise figure at 3.1 and 5.0 GHz | 3.46, 3.75 dB | | 3.50, 3.88 dB | | (model) |
| Least Rollett K, 0.1 to 20 GHz | 554 | 547 | | above 1 | rollett_k (stability) |
| Greatest \|delta\| | 0.398 | 0.399 | | below 1 | delta (stability) |
| Supply current after a 100 us ramp | 8.60 mA | 8.60 mA | | at least 2 mA | startup_ramp (startup) |
| Settling after PD release | 0.71 us | 0.71 us | | at most 2 us | startup_settle (startup) |
| Power, settled | 10.32 mW | 10.32 mW | | at most 15 mW, at most 12 mW (own) | power, power_target (startup) |
| Supply current with PD high | 0.013 uA | 0.013 uA | | at most 10 uA (own) | pd_current (startup) |
| M1 current over 64 times the VB1 replica's | 1.014 | 1.014 | | 0.92 to 1.08 (own) | m1_current (ac) |
| IIP3, lower of -40 and -30 dBm a tone | -4.33 dBm | -5.37 dBm | -4.67 dBm | at least -10 dBm, -5 dBm at tt (own, lumped coils); model at least -10 dBm (stretch) | iip3_transistors, iip3_target_typical (linearity); iip3, model_iip3 (model) |
| IM3 slope from -40 to -30 dBm a tone | 3.02 dB/dB | 3.01 dB/dB | | 2.5 to 3.5 dB/dB (own) | im3_slope (linearity) |

The two tones are at 3.95 and 4.05 GHz. The IIP3 rows take the lower of the intercepts at the two levels, and the slope row holds the IM3 to a cubic between them, so a cancelled third-order term cannot pass on its residue (ELVON design notes, section 27).

The stagger is seen in the stage responses of the same ac runs at tt. Stage 1 peaks at 3.0 GHz with the lumped coils and 3.1 GHz with the drawn coils, and the cascode's response from D1 to D3 peaks at 5.3 and 5.5 GHz.

![Gain and S11 at the four corners, extracted core with the drawn coils](doc/figures/gain_corners.png)

![Noise figure at the four corners, extracted core with the drawn coils](doc/figures/noise_corners.png)

## 2 Corners

Every row runs at the four corners of the specification (tt; ss, 1.08 V, 85 C; ss, 1.08 V, -40 C; ff, 1.32 V, -40 C), and the mismatch rows with 30 fixed-seed samples. The table gives the worst figure of each row in each configuration from the runs of section 1 and, for the model's rows, from `make model-sweeps`, which runs the model bench at every corner. The worst corner is the same in both configurations unless the table gives two.

| Row | Lumped coils | Drawn coils | Model | Worst corner | Limit |
|---|---|---|---|---|---|
| function | 17.98 dB | 17.90 dB | | ss_hot_low | at least 11 dB |
| gain | 16.89 dB | 16.85 dB | 16.76 dB | ss_hot_low | at least 11 dB |
| gain_floor (own) | 16.89 dB | 16.85 dB | | ss_hot_low | at least 14 dB |
| ripple, ripple_target (own) | 1.87 dB | 1.74 dB | | ff_cold_high | at most 3 dB, at most 2.5 dB |
| s11 | -12.45 dB | -12.65 dB | | ff_cold_high | at most -8 dB |
| noise_figure | 4.98 dB | 4.84 dB | | ss_hot_low | at most 5.5 dB |
| rollett_k | 456 | 450 | | ff_cold_high | above 1 |
| delta | 0.458 | 0.460 | | ss_cold_low | below 1 |
| startup_ramp, startup_release | 5.12 mA | 5.12 mA | | ss_cold_low | at least 2 mA |
| startup_settle | 0.95 us | 0.95 us | | ss_cold_low | at most 2 us |
| gain_mismatch | 17.00 dB | 16.92 dB | | ss_hot_low, least sample | at least 10 dB |
| pd_current (own) | 0.021 uA | 0.021 uA | | ss_hot_low | at most 10 uA |
| m1_current (own) | 1.068 | 1.068 | | ss_cold_low | 0.92 to 1.08 |
| iip3_transistors (own) | -8.39 dBm | -9.16 dBm | | ss_cold_low | at least -10 dBm |
| im3_slope (own) | 2.73 | 2.84 | | ff_cold_high | 2.5 to 3.5 dB/dB |
| iip3_mismatch (own) | | -11.13 dBm (4 of 30 under -10 dBm) | | ss_cold_low, least sample | at least -10 dBm |
| model_agreement | | | 0.28 dB | ss_cold_low | at most 1 dB |
| model_iip3 (own) | | | 0.58 dB (model less linear) | ff_cold_high | at most 1 dB |
| iip3 (stretch) | | | -8.21 dBm | ss_cold_low | at least -10 dBm |

The IIP3 and the IM3 per node at each corner, from the linearity bench on the extracted core, are given below. IM3 is the worse sideband against its tone at -30 dBm a tone, and the IIP3 is given at each level.

| Corner | Coils | IIP3 at -40 dBm | IIP3 at -30 dBm | Slope | IM3 at D1 | IM3 at D3 | IM3 at RFOUT |
|---|---|---|---|---|---|---|---|
| tt | lumped | -4.22 dBm | -4.33 dBm | 3.02 | -58.0 dBc | -51.9 dBc | -51.3 dBc |
| | drawn | -5.33 dBm | -5.37 dBm | 3.01 | -56.6 dBc | -50.1 dBc | -49.3 dBc |
| ss_hot_low | lumped | -6.90 dBm | -7.11 dBm | 3.03 | -57.9 dBc | -50.4 dBc | -45.8 dBc |
| | drawn | -7.34 dBm | -7.53 dBm | 3.03 | -56.6 dBc | -49.4 dBc | -44.9 dBc |
| ss_cold_low | lumped | -8.23 dBm | -8.39 dBm | 3.03 | -53.4 dBc | -45.1 dBc | -43.2 dBc |
| | drawn | -9.06 dBm | -9.16 dBm | 3.02 | -51.9 dBc | -43.7 dBc | -41.7 dBc |
| ff_cold_high | lumped | -3.43 dBm | -2.08 dBm | 2.73 | -60.1 dBc | -52.0 dBc | -55.8 dBc |
| | drawn | -4.85 dBm | -4.03 dBm | 2.84 | -58.4 dBc | -50.2 dBc | -51.9 dBc |

The linearity work (ELVON design notes, sections 26 and 27) found where each corner's IM3 was made and removed most of it there. The follower mixed M2's second-order products at 100 MHz and 8 GHz into IM3 at the hot, low-supply corner, so M4 is now twice as wide at the same current, and M2's bias follows the supply, on which its IM3 null depends. Against the circuit before this work (extracted core, one level of -35 dBm a tone), the IIP3 with the drawn coils rose from -9.20 to -7.53 dBm at ss_hot_low and from -8.18 to -4.85 dBm at ff_cold_high, held at -5.4 dBm at tt and moved from -9.34 to -9.16 dBm at ss_cold_low. The ripple fell from 2.35 to 1.74 dB, and the noise figure at ss_hot_low rose from 4.67 to 4.84 dB. The targets of at least -8 dBm at every corner, -5 dBm at tt with the drawn coils, and a noise figure of 3.5 dB at tt and 4.5 dB at every corner stay missed after three recorded attempts each and stand in signoff/pending, where the least mismatch sample's IIP3 also stands.

Each block's short bench and the whole-LNA benches also ran on the schematic at the crossings that the specification's ranges allow, with the lumped coils and, for the whole LNA, with the drawn coils' models as well (`make crossings`, ELVON crossings). The whole LNA ran on the extracted core with the drawn coils' inductance at 0.9 and 1.1 times and their shunt capacitance at 0.9 and 1.35 times, which covers the coil model's stated error (`make inductor-sweep`, ELVON coil sweep). Both were run on the present design. Every whole-LNA row holds at every crossing with both coil sets: the least IIP3 is -9.09 dBm with the lumped coils (ss, 85 C, 1.08 V, res and cap bcs) and -9.46 dBm with the drawn coils (ss_cold_low), and the greatest ripple is 2.05 and 2.06 dB at the res-and-cap-bcs crossing. In the coil sweep every row holds in all 16 cases, with the least IIP3 at -9.93 dBm (ss_cold_low, inductance at 0.9 times). The one miss is lna_cascode's own peak, 4.61 and 4.56 GHz at the slow corners with the coils at 1.1 times and 4.68 GHz at ss_cold_low with a coil Q of 8, against the block row's 4.7 GHz, which stands in signoff/pending with three recorded attempts.

## 3 Layout

Each block is drawn by one KLayout script in layout/ and has a configuration of its own in signoff/ with zero DRC errors, an LVS match and one row on a short bench of its own. layout/elvon_core.py places the four drawn blocks in one column, draws the wires between them and places lna_decap on top, and signoff/elvon_core.toml holds the core to the same checks. Each coil is drawn by layout/coil_ls.py, coil_l1.py or coil_l2.py at the geometry of cells/coils.spice. The areas are the bounding boxes of the drawn cells (the PCell's marker outline for the coils). The block and core figures are the worst corner of `signoff sim` of each cell's configuration on the extracted cell of the present design (`signoff sim signoff/CELL.toml BENCH --samples 0`), lna_cg's, lna_bias's and lna_decap's from `signoff run` of their configurations on the present layout, and the coil figures from the coil record (`make coils`, ELVON coils, section 1).

| Cell | Area | Geometry or row | Figure |
|---|---|---|---|
| lna_cg | 15046 um2 | cg_s11, at most -8 dB | -12.19 dB |
| lna_cascode | 6048 um2 | cascode_peak, 4.7 to 5.7 GHz | 4.79 to 5.09 GHz |
| lna_follower | 3639 um2 | follower_gain, at least -3.5 dB | -2.78 dB |
| lna_bias | 12438 um2 | bias_startup, 60 to 500 uA after PD release | 115.9 uA |
| lna_decap | 35828 um2 (212.0 by 169.0 um) | decap_c, at least 34 pF; decap_esr, 1.0 to 2.5 ohm | 36.39 pF, 1.03 to 1.97 ohm |
| elvon_core | 88419 um2 (213.5 by 414.1 um) | core_gain, at least 11 dB | 16.73 dB |
| coil_ls (Ls) | 88447 um2 (296.9 by 297.9 um) | w 8 um, s 2.1 um, d 140 um, 5 turns | 6.94 nH, 5.33 ohm, Q 9.8 at 4 GHz, self-resonance 10.33 GHz |
| coil_l1 (L1) | 76330 um2 (275.8 by 276.8 um) | w 4 um, s 2.1 um, d 110 um, 9 turns | 17.44 nH, 19.05 ohm, Q 4.9 at 4 GHz, self-resonance 7.65 GHz |
| coil_l2 (L2) | 50706 um2 (224.7 by 225.7 um) | w 4 um, s 2.1 um, d 120 um, 4 turns | 4.09 nH, 7.86 ohm, Q 8.7 at 4 GHz, self-resonance 18.94 GHz |

The core takes 88419 um2, of which the decap's block is 35828 um2, and the three coils 215483 um2. The coils' figures come from the coil model, not from an EM run. Against the kit vendor's 2-turn coil the model reads the inductance 6.6 to 8.3 percent high, the peak Q 1.4 to 9.0 percent low and the self-resonance 1.2 to 12.7 percent high. The pictures (`make layout-figures`) are doc/figures/layout_{cell}.png. `make antenna` runs the kit's antenna deck, which signoff does not run, on every drawn GDS.

### 3.1 The whole IP

layout/elvon_lna.py places the core with L1 to its left across a 41 um channel of wires, Ls below L1 and the core, and L2 above the core and its decap, so Ls and L2 are on opposite sides of it. The IP is 531.6 by 1025.6 um (545239 um2). signoff/elvon_lna.toml holds the whole GDS at zero DRC errors and an LVS match by the kit's KLayout deck (MOS, rppd, rsil, cap_cmim and the three inductor2 coils in one pass, 133 devices), and its two planted layout faults, L1 and L2 swapped between LD1 and LD2 and Ls on RFOUT's pin, must each fail LVS. `make layout` computes the R, L and C of every wire to a coil and of the RFOUT wire, the trunks from the IP's VDD and VSS pins to the farthest stage, and the coils' mutual inductance by a Neumann sum over their drawn metal, and writes them into the include that signoff/elvon_coils.toml simulates. The coupling factors as placed are +0.0076 (Ls, L1), +0.0002 (Ls, L2) and -0.0012 (L1, L2). The datasheet (section 8) gives the pins, the wires' figures and the coupling.

The pins of the whole IP are given below. No pin was added for the package: the grounds stay one net.

| Pin | Metal | Place |
|---|---|---|
| RFIN | TopMetal2 | on the RFIN wire in the channel, reached through the gap between L1 and Ls |
| VSS | TopMetal2 | on the VSS wire beside RFIN, in the same gap |
| VDD | TopMetal2 | right edge, the right end of the decap's lower VDD rail, 10 um |
| RFOUT | TopMetal2 | right edge, 4 um, between the bias block and the decap |
| PD | Metal3 | right edge, the core's own pin |

![The whole IP: L2 above the core, L1 to its left and Ls below](doc/figures/layout_elvon_lna.png)

The rows of signoff/elvon_coils.toml with the wires and the coupling in every run are given below from `signoff run signoff/elvon_coils.toml` (extracted core) in the clean-clone CI of commit 872724d, before the decap and the retune of L2 of section 3.2, at their worst corner, with the figures of the same runs before the whole IP was drawn beside them. They are regenerated on the present design by the next work.

| Row | With wires and coupling | Worst corner | Before | Limit |
|---|---|---|---|---|
| function | 18.52 dB | ss_hot_low | 17.90 dB | at least 11 dB |
| gain, gain_floor | 17.51 dB | ss_hot_low | 16.85 dB | at least 11 dB, at least 14 dB |
| ripple, ripple_target | 1.87 dB | ff_cold_high | 1.74 dB | at most 3 dB, at most 2.5 dB |
| s11 | -12.21 dB | ff_cold_high | -12.65 dB | at most -8 dB |
| noise_figure | 4.86 dB | ss_hot_low | 4.84 dB | at most 5.5 dB |
| noise_figure_typical | 3.64 dB | tt | 3.61 dB | at most 4 dB |
| rollett_k | 259 | ff_cold_high | 450 | above 1 |
| delta | 0.481 | ss_cold_low | 0.460 | below 1 |
| startup_ramp, startup_release | 5.10 mA | ss_cold_low | 5.12 mA | at least 2 mA |
| startup_settle | 0.95 us | ss_cold_low | 0.95 us | at most 2 us |
| gain_mismatch | 17.54 dB | ss_hot_low, least sample | 16.92 dB | at least 10 dB |
| power, power_target | 10.25 mW | tt | 10.32 mW | at most 15 mW, at most 12 mW |
| pd_current | 0.021 uA | ss_hot_low | 0.021 uA | at most 10 uA |
| m1_current | 0.975 to 1.058 | ss_hot_low, ss_cold_low | 0.990 to 1.068 | 0.92 to 1.08 |
| iip3_transistors | -8.03 dBm | ss_cold_low | -9.16 dBm | at least -10 dBm |
| im3_slope | 2.57 | ff_cold_high | 2.84 | 2.5 to 3.5 |
| iip3_mismatch | -10.35 dBm | ss_cold_low, least sample | -11.13 dBm | at least -10 dBm (pending) |

The IIP3 at tt was -3.78 dBm. The gain rose because L2's 145 pH lead and the 20 fF of its wire move the cascode's peak from 5.5 to 5.2 GHz, and M1 draws 1.5 percent less for the 0.59 ohm of the Ls path, which the VB1 replica does not copy. signoff/elvon.toml carries that resistance in its lumped coil_ls too. With every coupling factor doubled, at either sign, the small-signal rows hold at every corner (`make coupling-sweep`, ELVON doubled coupling).

### 3.2 In its package

A chip's supply and ground reach the die through bond wires. The package benches (benches/package_ac.sp, package_stability.sp and package_kick.sp of signoff/elvon_coils.toml) put a bond of L in series with 0.1 ohm between the board and the die on VDD and on VSS (benches/package.spice), after the IP's own trunk from each pin to its farthest stage as `make layout` measures it from the drawn metal (0.64 ohm and 139 pH on VDD, 1.59 ohm and 252 pH on VSS). The die's tapped ground is node 0, where the mixer input and the pad return, and the 50 ohm source and the supply sit on the board's ground. The bonds are stepped over every combination of 0, 0.25, 0.5 and 1.0 nH on VDD and 0, 0.15 and 0.3 nH on VSS, and the nominal package is 1.0 nH on VDD and 0.3 nH on VSS.

Before this work a ground bond of 0.2 nH made ELVON oscillate in band. It now holds the whole grid at every corner, because lna_decap returns the stages' signal currents on the die. The rows are given below at their worst corner (`signoff sim signoff/elvon_coils.toml package_ac package_stability package_kick --samples 0`, extracted core with the drawn coils, their wires and coupling).

| Row | Figure | Worst corner | Limit |
|---|---|---|---|
| package_k, least K over the grid, 0.1 to 20 GHz | 3.21 | ff_cold_high, VDD bond 0, VSS bond 0.3 nH | above 1 |
| package_delta, greatest \|delta\| over the grid | 0.29 | ss_cold_low | below 1 |
| package_kick, greatest decay time constant of a kick into D1 | 0.14 ns | ss_cold_low | at most 5 ns |
| package_gain, least gain in the nominal package | 17.20 dB | ss_hot_low | at least 11 dB |
| package_ripple | 2.10 dB | ff_cold_high | at most 3 dB |
| package_s11, at the board's port | -13.47 dB | ff_cold_high | at most -8 dB |
| package_noise_figure | 4.87 dB | ss_hot_low | at most 5.5 dB |

K stays above 1 at the grid's largest bonds, 1.0 nH on VDD with 0.3 nH on VSS, at every corner, and no bond beyond the grid was run. The kick is judged down to 40 dB under its first peak on trap integration, against a twin run without it whose floor lies 72 to 79 dB under the peak. signoff/elvon.toml keeps its ideal supply, as the specification defines its bench. The planted fault decap_tenth (lna_decap's units at a tenth of their length, in the schematic and the layout script) must fail row package_k. The design, the attempts that split the grounds and the retune of L2 and the RFOUT wire that the decap needed are in the ELVON design notes, sections 32 and 33.

## 4 Sign-off

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice 45, OpenVAF, KLayout and the IHP SG13G2 kit under PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. signoff/pending, which `make test` prints last, holds the open items: the missed noise figure and IIP3 targets, the row iip3_mismatch of signoff/elvon_coils.toml, whose least sample misses -10 dBm, the misses of `make crossings` and `make inductor-sweep`, and the coil configurations' extraction check and rows, which signoff cannot run on a coil's own netlist (`make coil-check` stands in for them). signoff/elvon_coils.toml and the coil configurations therefore end open, not passed.

Every row of signoff/elvon.toml and signoff/elvon_coils.toml runs on the extracted core. The model bench of signoff/elvon.toml fits the Verilog-A model at each corner from block runs on the four blocks' own extractions with the core's wire capacitances, builds it with OpenVAF and compares it with the extracted core on the lumped coils. The planted fault coupling_cap_tenth (XCC drawn at a tenth of its side, in the schematic and the layout script) must fail the model's own least-gain row, decap_tenth must fail row package_k of signoff/elvon_coils.toml, decap_loss_out (lna_decap's rsil shorted) must fail that block's ESR row, and the planted one-turn short of L1 must fail LVS.

The test command builds the layouts, the coils' own netlists and the whole IP's include, runs the kit's antenna deck on every drawn GDS with its planted dummy gate (`make antenna`), pytest and the coil check, then runs `signoff run` on each configuration in signoff/ (elvon.toml, elvon_coils.toml, elvon_lna.toml, elvon_core.toml, the five blocks and the three coils), and prints the pending list:

    make test

The main sign-off job alone, and the other targets:

    make signoff           signoff run signoff/elvon.toml
    make layout            build/gds/{cell}.gds from layout/, build/extracted_own/coil_*.spice, and build/layout/elvon_lna_coils*.spice with the whole IP's wires and coupling
    make lna-netlist       build/extracted_own/elvon_lna.spice, the whole IP's own netlist, from Magic's core
    make antenna           the kit's antenna deck on every drawn GDS, one thread, and its planted dummy gate
    make lna-check         the lumped coils' Ls path and L2 lead against the drawn wires
    make layout-figures    doc/figures/layout_{cell}.png
    make coils             cells/coils.spice lumped values and doc/coils.rst from the coil model
    make coil-check        each coil's model capacitance against Magic's and its bench on its own netlist
    make figures           doc/figures/*.png from runs of every bench of both configurations at every corner
    make model-sweeps      doc/model_sweeps.rst, the model's IIP3 and P1dB across the band, outside CI
    make inductor-sweep    doc/inductors.rst, the drawn coils' inductance and capacitance moved, outside CI
    make datasheet         the generated tables of doc/datasheet.rst, after figures and model-sweeps
    make crossings         doc/crossings.rst, outside CI
    make coupling-sweep    doc/coupling.rst, the small-signal rows with the coils' coupling doubled at either sign, outside CI

`make test` makes its own Python environment in build/venv from requirements.txt (numpy, scipy, matplotlib, scikit-rf and spicelib, with pytest). `.ci/run` installs what it needs and calls `make test`.

## 5 Repository

The folders hold the following.

| Path | Contents |
|---|---|
| cells/ | lna_cg, lna_cascode, lna_follower, lna_bias, the die decoupling lna_decap, the core elvon_core, the top elvon_lna, the coil model inductor2, the coils' geometry and lumped values (coils), the lumped coils (coils_lumped with inductor_q10), the drawn coils' models (coils_drawn), the coils' tolerance parameters (coil_nominal), the coil cells coil_l1, coil_l2 and coil_ls, and the whole IP's coils for its LVS (elvon_lna_coils) |
| model/ | elvon_lna.va, the Verilog-A model for OpenVAF |
| benches/ | ngspice decks: function, ac, noise, stability, startup, linearity and its short form for the mismatch samples, the package benches with their bond frame (package.spice), the block and core benches, the coil benches, headroom, and model/ with the model bench's decks |
| layout/ | one KLayout script a block, one for the core, one a coil and one for the whole IP, and kit/ with their shared basics, the coil drawing, netlist and check scripts, the coupling script, the whole IP's include writer, the antenna check and the snapshot script |
| elvon/ | measurement package (raw files, gain, S-parameters, K, noise figure, two-tone, a kick's decay, coil values, model fit and bench, sweeps, crossing and datasheet tables, plots) |
| signoff/ | elvon.toml, the locked elvon.limits.toml, elvon_coils.toml, the whole IP's elvon_lna.toml, the core's, one configuration a block and one a coil, and the pending list |
| crossings/ | the crossing, coil sweep and doubled-coupling configurations that `make crossings`, `make inductor-sweep` and `make coupling-sweep` run |
| tests/ | pytest cases, their decks in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, coil record, crossings, inductor and model records, and figures |
