# ELVON

ELVON is a wideband low-noise amplifier IP for band group 1 of an MB-OFDM ultra-wideband receiver (3.1 to 5.0 GHz) in IHP SG13G2. It runs from one 1.2 V supply and gives at least 11 dB of flat gain into the mixer input. Two stages are tuned apart: a common-gate input stage with a shunt-peaked load peaks at the low band edge and carries most of the gain, and a cascode stage peaks at the high edge, so their product is flat. A source follower drives the mixer, and a constant-gm bias with start-up and power-down sets every stage current. Power-down also pulls the cascode and follower gate lines (VB3, VG4) low, so the whole IP draws nanoamps with PD high.

```
          Ls (7 nH)        L1 (18 nH) to VDD      L2 (4 nH) to VDD
             |                  |                       |
 RFIN --+----+--[ lna_cg ]------+ D1 --[ lna_cascode ]--+ D3 --[ lna_follower ]-- RFOUT
        |          | VB1                   | VB2 VB3                 | VB4 VG4
      pad          +-----------------------+-------------------------+
     150 fF                         [ lna_bias ] <-- PD
```

The inductors are lumped models with a Q near 10 (cells/inductor_q10.spice) and stay outside the drawn core. Every resistor and capacitor inside the IP is a kit device (rppd, cap_cmim), and every transistor is sg13_lv MOS. The four blocks are drawn from the kit's parametric cells by the scripts in layout/.

## 1 Results at typical

The figures below are at the tt corner (1.2 V, 27 C). The schematic column comes from `signoff sim signoff/elvon.toml BENCH --schematic` and the extracted column from `signoff run signoff/elvon.toml`, where every row simulates the four extracted blocks with the inductor models and elvon_lna's wire estimates between the blocks. The assembled core is not extracted yet, and there is no model yet.

| Figure | Schematic | Extracted blocks | Limit | Row (bench) |
|---|---|---|---|---|
| Tone gain at 4 GHz, transient | 19.22 dB | 19.32 dB | at least 11 dB | function_typical (function) |
| Least gain, 3.1 to 5.0 GHz | 17.87 dB | 18.14 dB | at least 11 dB | gain (ac) |
| Gain ripple | 1.41 dB | 1.22 dB | at most 3 dB | ripple (ac) |
| Greatest S11 | -14.50 dB | -14.12 dB | at most -8 dB | s11 (ac) |
| Noise figure, band maximum | 3.87 dB | 3.67 dB | at most 5.5 dB (stretch 4 dB) | noise_figure (noise) |
| Least Rollett K, 0.1 to 20 GHz | 1140 | 918 | above 1 | rollett_k (stability) |
| Greatest \|delta\| | 0.304 | 0.347 | below 1 | delta (stability) |
| Supply current after a 100 us ramp | 8.39 mA | 8.39 mA | at least 2 mA | startup_ramp (startup) |
| Settling after PD release | 0.69 us | 0.70 us | at most 2 us | startup_settle (startup) |
| Power, settled | 10.06 mW | 10.06 mW | at most 15 mW | power (startup) |
| Supply current with PD high | 0.008 uA | 0.008 uA | at most 10 uA (own) | pd_current (startup) |
| IIP3, two tones at 3.95 and 4.05 GHz | -5.40 dBm | -5.67 dBm | at least -8 dBm (own) | iip3_transistors_typical (linearity) |

The stagger is seen in the stage responses of the same ac run on the extracted blocks at tt (`make figures`).

| Stage | 3.1 GHz | 4.0 GHz | 5.0 GHz | Peak |
|---|---|---|---|---|
| lna_cg, RFIN to D1 | 19.3 dB | 18.4 dB | 16.4 dB | 3.10 GHz |
| lna_cascode, D1 to D3 | 1.6 dB | 4.3 dB | 6.4 dB | 5.25 GHz |
| lna_follower, D3 to RFOUT | -2.8 dB | -2.9 dB | -3.0 dB | |

![Gain, S11 and the staggered stages at tt, extracted blocks](doc/figures/gain.png)

![Noise figure at tt, extracted blocks](doc/figures/noise.png)

## 2 Corners

Every row runs at the four corners of the specification (tt; ss, 1.08 V, 85 C; ss, 1.08 V, -40 C; ff, 1.32 V, -40 C), and the mismatch row at ss, 1.08 V, 85 C with 30 fixed-seed samples. The table gives the worst corner of each row from the same two runs as section 1.

| Row | Schematic | Extracted blocks | Worst corner | Limit |
|---|---|---|---|---|
| function | 16.44 dB | 16.39 dB | ss_cold_low | at least 11 dB |
| gain | 15.27 dB | 14.92 dB | ss_cold_low | at least 11 dB |
| gain_floor (own) | 15.27 dB | 14.92 dB | ss_cold_low | at least 14 dB |
| ripple | 1.83 dB | 1.69 dB | ff_cold_high | at most 3 dB |
| s11 | -13.39 dB | -13.05 dB | ff_cold_high | at most -8 dB |
| noise_figure | 4.95 dB | 4.79 dB | ss_hot_low | at most 5.5 dB |
| rollett_k | 1030 | 801 | ff_cold_high | above 1 |
| delta | 0.357 | 0.405 | ss_cold_low | below 1 |
| startup_ramp, startup_release | 4.93 mA | 4.93 mA | ss_cold_low | at least 2 mA |
| startup_settle | 0.94 us | 0.95 us | ss_cold_low | at most 2 us |
| gain_mismatch | 16.22 dB | 16.41 dB | ss_hot_low, least sample | at least 10 dB |
| pd_current (own) | 0.015 uA | 0.015 uA | ss_hot_low | at most 10 uA |
| iip3_transistors (own) | -9.29 dBm | -9.13 dBm | ss_cold_low | at least -10 dBm |

The IIP3 and the IM3 per node at each corner, from the linearity bench on the extracted blocks, are given below. IM3 is the worse sideband against its tone, at -35 dBm per tone.

| Corner | IIP3 | IM3 at D1 | IM3 at D3 | IM3 at RFOUT |
|---|---|---|---|---|
| tt | -5.67 dBm | -66.5 dBc | -57.6 dBc | -58.7 dBc |
| ss_hot_low | -8.89 dBm | -68.0 dBc | -58.0 dBc | -52.2 dBc |
| ss_cold_low | -9.13 dBm | -62.5 dBc | -52.0 dBc | -51.7 dBc |
| ff_cold_high | -8.21 dBm | -65.8 dBc | -52.8 dBc | -53.6 dBc |

Each block's short bench ran once more, on the schematic and outside CI, at the crossings that the specification's ranges allow and with the inductors at 0.9 and 1.1 times their value and at a Q of 8 (`make crossings`, doc/crossings.rst). Two figures miss there and stand in signoff/pending: the IIP3 at ss, 85 C, 1.08 V with res and cap bcs (-10.99 dBm), and the cascode peak at ff_cold_high with the inductors at 0.9 times (5.83 GHz against 5.7 GHz).

## 3 Layout

Each block is drawn by one KLayout script in layout/ and has a configuration of its own in signoff/ with zero DRC errors, an LVS match and one row on a short bench of its own. The figures below come from `signoff run signoff/BLOCK.toml`, on the extracted block, worst corner.

| Block | Area | Wiring capacitance | Row | Worst corner |
|---|---|---|---|---|
| lna_cg | 15046 um2 | 83.0 fF | cg_s11, at most -8 dB | -13.45 dB |
| lna_cascode | 6048 um2 | 79.2 fF | cascode_peak, 4.7 to 5.7 GHz | 5.54 GHz |
| lna_follower | 2940 um2 | 81.8 fF | follower_gain, at least -3.5 dB | -3.08 dB |
| lna_bias | 11308 um2 | 262.9 fF | bias_startup, 60 to 500 uA after PD release | 113.6 uA |

The four blocks add up to 35342 um2, most of it MIM capacitance. Their pictures (`make layout-figures`) are doc/figures/layout_{cell}.png.

## 4 Sign-off

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice 45, KLayout and the IHP SG13G2 kit under PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. While anything listed in signoff/pending is open, a clean run ends SIGNOFF OPEN. The list holds the model row, the model and its planted fault, the assembled core, the datasheet and the two crossing misses.

The test command runs pytest, builds the layouts, then runs `signoff run` on each configuration in signoff/ (elvon.toml and the four blocks), and prints the pending list:

    make test

The main sign-off job alone, and the other targets:

    make signoff           signoff run signoff/elvon.toml
    make layout            build/gds/{cell}.gds from layout/
    make layout-figures    doc/figures/layout_{cell}.png
    make figures           doc/figures/gain.png and noise.png
    make crossings         doc/crossings.rst, outside CI

`make test` makes its own Python environment in build/venv from requirements.txt (numpy, scipy, matplotlib, scikit-rf and spicelib, with pytest). `.ci/run` installs what it needs and calls `make test`.

## 5 Repository

The folders hold the following.

| Path | Contents |
|---|---|
| cells/ | lna_cg, lna_cascode, lna_follower, lna_bias, the top elvon_lna and inductor_q10 |
| benches/ | ngspice decks: function, ac, noise, stability, startup, linearity, the block benches and headroom |
| layout/ | one KLayout script a block, and kit/ with their shared basics and the snapshot script |
| elvon/ | measurement package (raw files, gain, S-parameters, K, noise figure, two-tone, crossing table, plots) |
| signoff/ | elvon.toml, the locked elvon.limits.toml, one configuration a block and the pending list |
| crossings/ | the crossing configuration that `make crossings` runs |
| tests/ | pytest cases, their decks in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design review, design notes, crossings and figures |
