# ELVON

ELVON is a wideband low-noise amplifier IP for band group 1 of an MB-OFDM ultra-wideband receiver (3.1 to 5.0 GHz) in IHP SG13G2. It runs from one 1.2 V supply and gives at least 11 dB of flat gain into the mixer input. Two stages are tuned apart: a common-gate input stage with a shunt-peaked load peaks at the low band edge and carries most of the gain, and a cascode stage peaks at the high edge, so their product is flat. A source follower drives the mixer, and a constant-gm bias with start-up and power-down sets every stage current.

```
          Ls (7 nH)        L1 (18 nH) to VDD      L2 (4 nH) to VDD
             |                  |                       |
 RFIN --+----+--[ lna_cg ]------+ D1 --[ lna_cascode ]--+ D3 --[ lna_follower ]-- RFOUT
        |          | VB1                   | VB2 VB3                 | VB4
      pad          +-----------------------+-------------------------+
     150 fF                         [ lna_bias ] <-- PD
```

The inductors are lumped models with a Q near 10 (cells/inductor_q10.spice) and stay outside the drawn core. Every resistor and capacitor inside the IP is a kit device (rppd, cap_cmim), and every transistor is sg13_lv MOS.

## 1 Results at typical

The figures below come from `make signoff` (`signoff run signoff/elvon.toml`) at the tt corner (1.2 V, 27 C), on the schematic with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and there is no model yet. The budgets are the architecture's schematic budgets at typical.

| Figure | Typical | Budget at typical | Limit | Bench |
|---|---|---|---|---|
| Least gain, 3.1 to 5.0 GHz | 23.10 dB | 15.5 dB | at least 11 dB | ac |
| Gain ripple | 1.20 dB | 1.5 dB | at most 3 dB | ac |
| Greatest S11 | -14.35 dB | near -19 dB | at most -8 dB | ac |
| 4 GHz tone gain, transient | 24.28 dB | | at least 11 dB | function |
| Noise figure at 3.1 GHz | 3.37 dB | | | noise |
| Noise figure at 5.0 GHz (band maximum) | 3.39 dB | 4.4 dB | at most 5.5 dB | noise |
| Least Rollett K, 0.1 to 20 GHz | 662 | | above 1 | stability |
| Greatest \|delta\| | 0.30 | | below 1 | stability |
| Supply current after a 100 us ramp | 10.03 mA | 10.2 mA | at least 2 mA | startup |
| Settling after PD release | 0.73 us | | at most 2 us | startup |
| Power, settled | 12.04 mW | 12.2 mW | at most 15 mW | startup |
| Supply current with PD high | 339 uA | | | startup |

The stagger is seen in the stage responses of the same ac bench at tt, taken from the D1 and D3 nodes (`make figures`, schematic).

| Stage | 3.1 GHz | 4.0 GHz | 5.0 GHz | Peak |
|---|---|---|---|---|
| lna_cg, RFIN to D1 | 19.3 dB | 18.4 dB | 16.6 dB | 3.15 GHz |
| lna_cascode, D1 to D3 | 6.6 dB | 9.1 dB | 10.9 dB | 5.2 GHz |
| lna_follower, D3 to RFOUT | -2.8 dB | -2.9 dB | -3.0 dB | |

![Gain, S11 and the staggered stages at tt, schematic](doc/figures/gain.png)

![Noise figure at tt, schematic](doc/figures/noise.png)

## 2 Corners

Every row runs at the four corners of the specification (tt; ss, 1.08 V, 85 C; ss, 1.08 V, -40 C; ff, 1.32 V, -40 C), and the mismatch row at ss, 1.08 V, 85 C with 30 fixed-seed samples. The worst corner of each row from `make signoff`, on the schematic, is listed below.

| Row | Worst | Corner | Limit |
|---|---|---|---|
| function | 21.44 dB | ss_cold_low | at least 11 dB |
| gain | 19.90 dB | ss_cold_low | at least 11 dB |
| ripple | 1.65 dB | ss_cold_low | at most 3 dB |
| s11 | -13.23 dB | ff_cold_high | at most -8 dB |
| noise_figure | 4.36 dB | ss_hot_low | at most 5.5 dB |
| rollett_k | 624 | ff_cold_high | above 1 |
| delta | 0.356 | ss_cold_low | below 1 |
| startup_ramp, startup_release | 5.92 mA | ss_cold_low | at least 2 mA |
| startup_settle | 0.96 us | ss_cold_low | at most 2 us |
| gain_mismatch | 20.99 dB | ss_hot_low, sample 16 | at least 10 dB |
| power | 12.04 mW | tt | at most 15 mW |

## 3 Sign-off

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice 45 and the IHP SG13G2 kit under PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. While anything listed in signoff/pending is open, a clean run ends SIGNOFF OPEN. The list holds the model row, the layouts, the datasheet and the planted faults that are not built yet, and a few design findings.

The test command runs pytest, then `signoff run` on each configuration in signoff/, and prints the pending list:

    make test

The main sign-off job alone:

    make signoff

`make test` makes its own Python environment in build/venv from requirements.txt (numpy, scipy, matplotlib, scikit-rf and spicelib, with pytest). `.ci/run` installs what it needs and calls `make test`.

## 4 Repository

The folders hold the following.

| Path | Contents |
|---|---|
| cells/ | lna_cg, lna_cascode, lna_follower, lna_bias, the top elvon_lna and inductor_q10 |
| benches/ | ngspice decks: function, ac, noise, stability, startup |
| elvon/ | measurement package (raw files, gain, S-parameters, K, noise figure, plots) |
| signoff/ | elvon.toml, the locked elvon.limits.toml and the pending list |
| tests/ | pytest cases, with their decks in tests/cases/ |
| doc/ | design review table, design notes and figures |
