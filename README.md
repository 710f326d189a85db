# ELVON

ELVON is a wideband low-noise amplifier IP for band group 1 of an MB-OFDM ultra-wideband receiver (3.1 to 5.0 GHz) in IHP SG13G2. It runs from one 1.2 V supply and gives at least 11 dB of flat gain into the mixer input. Two stages are tuned apart: a common-gate input stage with a shunt-peaked load peaks at the low band edge and carries most of the gain, and a cascode stage peaks at the high edge, so their product is flat. A source follower drives the mixer, and a constant-gm bias with start-up and power-down sets every stage current. Power-down also pulls the cascode and follower gate lines (VB3, VG4) low, so the whole IP draws nanoamps with PD high.

```
          Ls (7 nH)        L1 (26 nH) to VDD      L2 (4.4 nH) to VDD
             |                  |                       |
 RFIN --+----+--[ lna_cg ]------+ D1 --[ lna_cascode ]--+ D3 --[ lna_follower ]-- RFOUT
        |          | VB1                   | VB2 VB3                 | VB4 VG4
      pad          +-----------------------+-------------------------+
     150 fF                         [ lna_bias ] <-- PD
```

The inductors are lumped models with a Q near 10 (cells/inductor_q10.spice) and stay outside the drawn core, elvon_core, which holds the four blocks and the wires between them. The top level elvon_lna is elvon_core with the three inductor models. Every resistor and capacitor inside the IP is a kit device (rppd, cap_cmim), and every transistor is sg13_lv MOS. The blocks are drawn from the kit's parametric cells by the scripts in layout/, and model/elvon_lna.va is a Verilog-A model of the whole LNA for system simulation.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). It gives every row with its least, typical and greatest figure over the corners, the curves, the model with its parameters at each corner, the layout and what the off-core inductors must be.

## 1 Results at typical

The figures below are at the tt corner (1.2 V, 27 C). The extracted column comes from the runs of `make figures` (`signoff sim signoff/elvon.toml BENCH`), which simulate the extracted core with the inductor models exactly as `signoff run signoff/elvon.toml` does. The model column comes from the model bench at tt (`signoff sim signoff/elvon.toml model --corner tt`), which fits the Verilog-A model from block runs and simulates it in the same source and load.

| Figure | Extracted core | Model | Limit | Row (bench) |
|---|---|---|---|---|
| Tone gain at 4 GHz, transient | 20.33 dB | | at least 11 dB | function_typical (function) |
| Least gain, 3.1 to 5.0 GHz | 19.32 dB | 19.17 dB | at least 11 dB | gain (ac); model_gain, own (model) |
| Peak gain in band | 20.55 dB | 20.50 dB | within 1 dB of each other | model_agreement (model) |
| Gain ripple | 1.23 dB | | at most 3 dB | ripple (ac) |
| Greatest S11 | -14.36 dB | | at most -8 dB | s11 (ac) |
| Noise figure, band maximum | 3.47 dB | | at most 5.5 dB (stretch 4 dB) | noise_figure (noise) |
| Noise figure at 3.1 and 5.0 GHz | 3.27, 3.47 dB | 3.29, 3.57 dB | | (model) |
| Least Rollett K, 0.1 to 20 GHz | 649 | | above 1 | rollett_k (stability) |
| Greatest \|delta\| | 0.343 | | below 1 | delta (stability) |
| Supply current after a 100 us ramp | 8.35 mA | | at least 2 mA | startup_ramp (startup) |
| Settling after PD release | 0.71 us | | at most 2 us | startup_settle (startup) |
| Power, settled | 10.02 mW | | at most 15 mW | power (startup) |
| Supply current with PD high | 0.008 uA | | at most 10 uA (own) | pd_current (startup) |
| IIP3, two tones at 3.95 and 4.05 GHz | -5.70 dBm | -5.71 dBm | at least -8 dBm (own); model at least -10 dBm (stretch) | iip3_transistors_typical (linearity); iip3, model_iip3 (model) |
| Input P1dB at 4 GHz, one tone | -17.0 dBm | -17.5 dBm | none | (make model-sweeps) |

The stagger is seen in the stage responses of the same ac run at tt.

| Stage | 3.1 GHz | 4.0 GHz | 5.0 GHz | Peak |
|---|---|---|---|---|
| lna_cg, RFIN to D1 | 19.8 dB | 18.5 dB | 16.7 dB | 2.75 GHz |
| lna_cascode, D1 to D3 | 2.1 dB | 5.0 dB | 7.5 dB | 5.30 GHz |
| lna_follower, D3 to RFOUT | -2.8 dB | -2.9 dB | -3.0 dB | |

![Gain and S11 at the four corners, extracted core](doc/figures/gain_corners.png)

![Noise figure at the four corners, extracted core](doc/figures/noise_corners.png)

## 2 Corners

Every row runs at the four corners of the specification (tt; ss, 1.08 V, 85 C; ss, 1.08 V, -40 C; ff, 1.32 V, -40 C), and the mismatch row at ss, 1.08 V, 85 C with 30 fixed-seed samples. The table gives the worst corner of each row from the runs of section 1 and, for the model's rows, from `make model-sweeps`, which runs the model bench at every corner.

| Row | Extracted core | Model | Worst corner | Limit |
|---|---|---|---|---|
| function | 17.61 dB | | ss_cold_low | at least 11 dB |
| gain | 16.71 dB | 16.64 dB | ss_cold_low | at least 11 dB |
| gain_floor (own) | 16.71 dB | | ss_cold_low | at least 14 dB |
| ripple | 1.80 dB | | ff_cold_high | at most 3 dB |
| s11 | -13.29 dB | | ff_cold_high | at most -8 dB |
| noise_figure | 4.47 dB | | ss_hot_low | at most 5.5 dB |
| rollett_k | 585 | | ff_cold_high | above 1 |
| delta | 0.399 | | ss_cold_low | below 1 |
| startup_ramp, startup_release | 4.91 mA | | ss_cold_low | at least 2 mA |
| startup_settle | 0.95 us | | ss_cold_low | at most 2 us |
| gain_mismatch | 17.69 dB | | ss_hot_low, least sample | at least 10 dB |
| pd_current (own) | 0.015 uA | | ss_hot_low | at most 10 uA |
| iip3_transistors (own) | -9.52 dBm | | ss_cold_low | at least -10 dBm |
| model_agreement | | 0.11 dB | ss_cold_low | at most 1 dB |
| model_iip3 (own) | | 0.51 dB (model more linear) | ff_cold_high | at most 1 dB |
| iip3 (stretch) | | -9.63 dBm | ss_hot_low | at least -10 dBm |

The IIP3 and the IM3 per node at each corner, from the linearity bench on the extracted core, are given below. IM3 is the worse sideband against its tone, at -35 dBm per tone.

| Corner | IIP3 | IM3 at D1 | IM3 at D3 | IM3 at RFOUT |
|---|---|---|---|---|
| tt | -5.70 dBm | -65.7 dBc | -57.5 dBc | -58.6 dBc |
| ss_hot_low | -9.45 dBm | -66.5 dBc | -56.9 dBc | -51.1 dBc |
| ss_cold_low | -9.52 dBm | -61.1 dBc | -51.4 dBc | -51.0 dBc |
| ff_cold_high | -8.19 dBm | -65.7 dBc | -52.9 dBc | -53.6 dBc |

L1 and L2 were retuned from 18 and 4 nH to 26 and 4.4 nH once the core was drawn, because its short wires on D1 and D3 had moved the stagger up and the IIP3 at the slow corners under -10 dBm (doc/design_notes.rst, section 16). 

Each block's short bench and the whole-LNA benches ran once more, on the schematic and outside CI, at the crossings that the specification's ranges allow (`make crossings`, doc/crossings.rst), and the whole LNA ran on the extracted core with the three inductors at 0.9 and 1.1 times their value and with a self-resonance at 10 and 7 GHz (`make inductor-sweep`, doc/inductors.rst). Every row of the specification holds in both, except the ripple with a self-resonance at 7 GHz (up to 5.20 dB), so the datasheet asks for inductors that resonate at 10 GHz or above. The project's own IIP3 row misses at four of these cases, which stand in signoff/pending: -11.51 dBm at ss, 85 C, 1.08 V with res and cap bcs, -10.37 dBm at ff, -40 C, 1.32 V with res and cap wcs, -10.25 dBm at ss_cold_low with the inductors at 0.9 times and -10.52 dBm at ss_hot_low with them at 1.1 times and a self-resonance at 10 GHz.

## 3 Layout

Each block is drawn by one KLayout script in layout/ and has a configuration of its own in signoff/ with zero DRC errors, an LVS match and one row on a short bench of its own. layout/elvon_core.py places the four drawn blocks in one column and draws the wires between them, and signoff/elvon_core.toml holds the core to the same checks. The figures below come from `signoff sim signoff/CELL.toml BENCH`, on the extracted cell with the inductors as they are now, worst corner.

| Cell | Area | Row | Worst corner |
|---|---|---|---|
| lna_cg | 15046 um2 | cg_s11, at most -8 dB | -12.84 dB |
| lna_cascode | 6048 um2 | cascode_peak, 4.7 to 5.7 GHz | 4.92 to 5.31 GHz |
| lna_follower | 2940 um2 | follower_gain, at least -3.5 dB | -3.08 dB |
| lna_bias | 11308 um2 | bias_startup, 60 to 500 uA after PD release | 113.6 uA |
| elvon_core | 45966 um2 (203.3 by 226.1 um) | core_gain, at least 11 dB | 16.71 dB |

The drawn wires between the blocks carry 1.4 fF on D1 and 0.3 fF on D3, against the estimates of 20 and 15 fF that elvon_lna held until the core was drawn (doc/design_notes.rst, section 15). The pictures (`make layout-figures`) are doc/figures/layout_{cell}.png.

## 4 Sign-off

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice 45, OpenVAF, KLayout and the IHP SG13G2 kit under PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. In CI every configuration ends SIGNOFF PASS. signoff/pending, which `make test` prints last, holds the project's own open items that no check of signoff judges: the IIP3 misses of `make crossings` and `make inductor-sweep`, cases outside the corners of the specification.

Every row of signoff/elvon.toml runs on the extracted core with the inductor models. Its model bench fits the Verilog-A model at each corner from block runs on the four blocks' own extractions with the core's wire capacitances, builds it with OpenVAF and compares it with the extracted core. The planted fault coupling_cap_tenth (XCC drawn at a tenth of its side, in the schematic and the layout script) must fail the model's own least-gain row.

The test command runs pytest, builds the layouts, then runs `signoff run` on each configuration in signoff/ (elvon.toml, elvon_core.toml and the four blocks), and prints the pending list:

    make test

The main sign-off job alone, and the other targets:

    make signoff           signoff run signoff/elvon.toml
    make layout            build/gds/{cell}.gds from layout/
    make layout-figures    doc/figures/layout_{cell}.png
    make figures           doc/figures/*.png from runs of every bench at every corner
    make model-sweeps      doc/model_sweeps.rst, the model's IIP3 and P1dB across the band, outside CI
    make inductor-sweep    doc/inductors.rst, the inductors' tolerance and self-resonance, outside CI
    make datasheet         the generated tables of doc/datasheet.rst, after figures and model-sweeps
    make crossings         doc/crossings.rst, outside CI

`make test` makes its own Python environment in build/venv from requirements.txt (numpy, scipy, matplotlib, scikit-rf and spicelib, with pytest). `.ci/run` installs what it needs and calls `make test`.

## 5 Repository

The folders hold the following.

| Path | Contents |
|---|---|
| cells/ | lna_cg, lna_cascode, lna_follower, lna_bias, the core elvon_core, the top elvon_lna, inductor_q10 and the inductors' nominal parameters |
| model/ | elvon_lna.va, the Verilog-A model for OpenVAF |
| benches/ | ngspice decks: function, ac, noise, stability, startup, linearity, the block and core benches, headroom, and model/ with the model bench's decks |
| layout/ | one KLayout script a block and one for the core, and kit/ with their shared basics and the snapshot script |
| elvon/ | measurement package (raw files, gain, S-parameters, K, noise figure, two-tone, model fit and bench, sweeps, crossing and datasheet tables, plots) |
| signoff/ | elvon.toml, the locked elvon.limits.toml, the core's and one configuration a block, and the pending list |
| crossings/ | the crossing and inductor configurations that `make crossings` and `make inductor-sweep` run |
| tests/ | pytest cases, their decks in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, crossings, inductor and model records, and figures |
