# Crossing runs

The sign-off corners pair slow devices with low supply and fast devices with high supply. We also ran each block's shortest bench outside CI at the crossings that the specification's ranges allow, with `make crossings` (`crossings/run.sh`, corners in `crossings/nereid_crossings.toml`). No limit is eased there. The rows of `signoff/nereid.toml` are printed against each case as a guide.

| Case | Process | HBT | Passives | Supply | Temperature |
|---|---|---|---|---|---|
| `ss_cold_high` | ss | wcs | wcs | 2.625 V | -40 C |
| `ff_hot_low` | ff | bcs | bcs | 2.375 V | 125 C |
| `hbt_wcs_passive_bcs` | ss | wcs | bcs | 2.375 V | 125 C |
| `hbt_bcs_passive_wcs` | ff | bcs | wcs | 2.625 V | -40 C |
| coil Q 9 | ss_hot | | | 2.375 V | 125 C |
| coil Q 17 | ff_cold | | | 2.625 V | -40 C |

The coil Q cases run a copy of `spice/` in which every coil's series loss is scaled by 12/Q.

## Split bias and re-centred trim range

Run on commit 55396c0, where the LO buffer has a bias of its own and the trim range is re-centred. The channel, trim, hybrid and mixer benches ran with `BENCHES="hybrid_ac mixer_lo channel trim" CASES="..." crossings/run.sh 2`, three scripts side by side, each with two cases (`hbt_wcs_passive_bcs 9:ss_hot`, `ss_cold_high ff_hot_low` and `hbt_bcs_passive_wcs 17:ff_cold`), beside the mismatch trims below. The LNA and the bias tree's step bench ran before the re-centring, on commit 37617ff, with `BENCHES="lna_sp lna_noise bias_step" crossings/run.sh 2`. Neither bench sees the hybrids' fixed Cs.

| Case | Quadrature at code 4 | LO quadrature at the quads | Cores' offset | Gain I / Q at code 4 | LO at the I / Q quads | Least tail Vce | Buffer current | vtail ripple at 60 GHz | Peak Vce | Supply power |
|---|---|---|---|---|---|---|---|---|---|---|
| `ss_cold_high` | 91.65 deg | 95.58 deg | -3.93 deg | 29.46 / 29.37 dB | 0.384 / 0.373 V | 0.305 V | 12.37 mA | 0.029 mV | 1.04 V | 70.1 mW |
| `ff_hot_low` | 90.05 deg | 89.18 deg | +0.87 deg | 24.06 / 24.15 dB | 0.309 / 0.309 V | 0.338 V | 11.23 mA | 0.122 mV | 0.90 V | 58.4 mW |
| `hbt_wcs_passive_bcs` | 87.41 deg | 89.37 deg | -1.96 deg | 19.38 / 19.44 dB | 0.302 / 0.297 V | 0.309 V | 10.97 mA | 0.190 mV | 0.96 V | 57.0 mW |
| `hbt_bcs_passive_wcs` | 91.48 deg | 94.96 deg | -3.48 deg | 34.32 / 34.16 dB | 0.385 / 0.381 V | 0.316 V | 12.62 mA | 0.063 mV | 1.07 V | 71.5 mW |
| coil Q 9 at ss_hot | 93.31 deg | 97.58 deg | -4.27 deg | 21.97 / 21.93 dB | 0.347 / 0.336 V | 0.245 V | 11.82 mA | 0.083 mV | 1.00 V | 60.3 mW |
| coil Q 17 at ff_cold | 89.54 deg | 88.82 deg | +0.72 deg | 31.77 / 31.80 dB | 0.344 / 0.347 V | 0.360 V | 11.89 mA | 0.117 mV | 1.03 V | 68.3 mW |

| Case | Codes A, B | Phase error after trim | Imbalance after trim | Model against transistors | Hybrid quadrature, codes 0 / 4 / 7 | Step ratio | Split change | Mixer LO slope |
|---|---|---|---|---|---|---|---|---|
| `ss_cold_high` | 3, 3 | 0.25 deg | 0.07 dB | 0.02 deg | 89.8 / 95.8 / 100.0 deg | 1.14 | 0.09 dB | 0.078 dB/dB |
| `ff_hot_low` | 3, 2 | 1.21 deg | 0.10 dB | 0.40 deg | 85.1 / 89.1 / 92.0 deg | 1.04 | 0.13 dB | 0.167 dB/dB |
| `hbt_wcs_passive_bcs` | 6, 5 | 1.10 deg | 0.06 dB | 0.06 deg | 85.1 / 89.2 / 92.2 deg | 1.04 | 0.15 dB | 0.268 dB/dB |
| `hbt_bcs_passive_wcs` | 3, 2 | 0.26 deg | 0.09 dB | 0.26 deg | 89.5 / 95.3 / 99.4 deg | 1.14 | 0.11 dB | 0.003 dB/dB |
| coil Q 9 at ss_hot | 2, 1 | 0.63 deg | 0.02 dB | 0.34 deg | 92.1 / 97.6 / 101.3 deg | 1.19 | 0.31 dB | 0.268 dB/dB |
| coil Q 17 at ff_cold | 4, 4 | 0.46 deg | 0.03 dB | 0.09 deg | 84.7 / 88.7 / 91.8 deg | 1.07 | 0.27 dB | 0.005 dB/dB |

| Case | NF | S11 | mu | LNA gain | Bias step overshoot | Bias step settling |
|---|---|---|---|---|---|---|
| `ss_cold_high` | 2.44 dB | -26.0 dB | 1.167 | 10.7 dB | 0.56 % | 30.2 ns |
| `ff_hot_low` | 3.24 dB | -24.0 dB | 1.166 | 10.3 dB | 2.31 % | 21.3 ns |
| `hbt_wcs_passive_bcs` | 4.38 dB | -18.1 dB | 1.166 | 6.8 dB | 1.08 % | 21.4 ns |
| `hbt_bcs_passive_wcs` | 1.73 dB | -16.3 dB | 1.150 | 14.2 dB | 0.60 % | 30.0 ns |
| coil Q 9 at ss_hot | 4.44 dB | -18.2 dB | 1.192 | 7.2 dB | 0.69 % | 31.1 ns |
| coil Q 17 at ff_cold | 1.67 dB | -16.7 dB | 1.116 | 13.5 dB | 0.77 % | 20.8 ns |

Every case meets every specification row that its benches print: conversion gain (at least 19.38 dB against 14 dB), phase error after trim (at most 1.21 deg against 3 deg), imbalance after trim (at most 0.10 dB), the model's agreement (at most 0.40 deg), noise figure and input match. Every tail keeps at least 0.245 V of Vce over the LO cycle, the 60 GHz ripple on vtail stays under 0.2 mV, and the bias loop overshoots by at most 2.3 %. The trim's choice lies within codes 1 to 6 on both hybrids in every case, from half step 3 (Q 9 coils at ss_hot) to half step 11 (slow HBTs with fast passives), so the slow-HBT, fast-passive crossing no longer trims at the end of the range.

The phase error after trim exceeds 1 deg in the two hot cases with fast passives at 2.375 V (1.21 and 1.10 deg). There the code is chosen at 27 C and 2.5 V and held at 125 C and 2.375 V, and the quadrature moves by about 1.1 to 1.2 deg between the two at the held code, against 0.55 deg between ss_cold and ss_hot. Three project rows miss in the crossings and are listed in `signoff/pending`:

- The mixer's LO slope reads 0.268 dB/dB with slow HBTs and fast passives at 125 C, as at ss_hot, against 0.25.
- The LO buffer carries 10.97 mA with slow HBTs and fast passives at 125 C and 12.62 mA with fast HBTs and slow passives at -40 C, against 12 mA within 5 %, which the four corners hold (11.8 to 12.3 mA). The mirror's tails run at three times the reference's density, so its Vbe step follows temperature, and the degeneration follows the passive corner.
- With Q 9 coils at ss_hot the hybrid's split change reads 0.31 dB against 0.25 dB. Its step ratio (1.19) now holds 1.2.

### Mismatch at the slow and fast corners

`make trim CORNER=ss SAMPLES=10 JOBS=4` and `make trim CORNER=ff SAMPLES=10 JOBS=4` on commit 55396c0 ran each corner's production trim and its 10 mismatch samples, one after the other, beside the crossing runs.

| Corner | Codes A, B, corner and every sample | Phase error after trim, corner | Worst of 10 samples | Sigma of the samples' quadrature | Worst imbalance of 10 samples |
|---|---|---|---|---|---|
| ss_hot | 3, 3 | 0.64 deg | 2.07 deg (sample 9) | 0.77 deg | 0.25 dB |
| ff_cold | 3, 2 | 0.10 deg | 1.60 deg (sample 9) | 0.74 deg | 0.16 dB |

Every sample is under 3 deg. On commit 16a5d3a the worst sample at ss_hot read 3.34 deg.

## Earlier netlist

Run with `BENCHES="lna_sp lna_noise mixer_lo" crossings/run.sh 2` on the netlist before the transconductors and tails were split into unit devices, with the schematic mixer cores. The LNA figures still hold for the LNA itself, whose only change since is a heavier load (1.1 dB less LNA gain at tt).

| Case | NF | S11 | mu | LNA gain | Mixer LO slope (0.2 to 0.28 V) | Mixer peak Vce |
|---|---|---|---|---|---|---|
| `ss_cold_high` | 2.43 dB | -26.2 dB | 1.166 | 13.9 dB | 0.088 dB/dB | 1.15 V |
| `ff_hot_low` | 3.24 dB | -24.0 dB | 1.165 | 12.0 dB | 0.157 dB/dB | 0.92 V |
| `hbt_wcs_passive_bcs` | 4.39 dB | -18.0 dB | 1.165 | 9.4 dB | 0.203 dB/dB | 0.98 V |
| `hbt_bcs_passive_wcs` | 1.72 dB | -16.2 dB | 1.166 | 16.2 dB | 0.061 dB/dB | 1.13 V |
| coil Q 9 at ss_hot | 4.45 dB | -18.1 dB | 1.224 | 10.3 dB | 0.211 dB/dB | 1.04 V |
| coil Q 17 at ff_cold | 1.67 dB | -16.7 dB | 1.116 | 15.1 dB | 0.058 dB/dB | 1.09 V |

Every case meets the noise figure (6 dB), input match (-10 dB), stability (mu above 1) and LO slope (0.25 dB/dB) rows. The weakest LNA gain is 9.4 dB, at slow HBTs with fast passives and 125 C.

## Netlist with the shared bias

Run on commit 7ea6d76, with the extracted mixer cores, by `BENCHES="hybrid_ac mixer_lo channel trim" CASES=CASE crossings/run.sh 2` for each case, the six side by side at low priority (`nice -n 19`). There the channel bench at code 4 ran past its 30 minute limit in every case, so it was run again on the idle machine with `signoff sim crossings/nereid_crossings.toml channel --corner CASE --samples 0` (for the coil Q cases, `signoff sim signoff/nereid.toml channel --corner ss_hot` or `ff_cold` in the copy that the script makes). The trim bench's held run, at the codes that the trim search chose at 2.5 V and 27 C for the case's process, gives the figures after trim.

| Case | Quadrature at code 4 | Gain I / Q at code 4 | LO at the I / Q quads | Peak Vce | Supply power |
|---|---|---|---|---|---|
| `ss_cold_high` | 91.24 deg | 29.44 / 29.29 dB | 0.392 / 0.380 V | 1.13 V | 68.1 mW |
| `ff_hot_low` | 88.52 deg | 24.04 / 23.98 dB | 0.322 / 0.319 V | 0.92 V | 56.3 mW |
| `hbt_wcs_passive_bcs` | 87.49 deg | 19.19 / 19.11 dB | 0.300 / 0.292 V | 0.94 V | 54.1 mW |
| `hbt_bcs_passive_wcs` | 92.96 deg | 34.28 / 34.16 dB | 0.393 / 0.388 V | 1.16 V | 69.5 mW |
| coil Q 9 at ss_hot | 94.42 deg | 21.04 / 20.88 dB | 0.318 / 0.308 V | 1.01 V | 54.7 mW |
| coil Q 17 at ff_cold | 88.17 deg | 31.73 / 31.73 dB | 0.352 / 0.351 V | 1.10 V | 65.9 mW |

| Case | Codes A, B | Phase error after trim | Imbalance after trim | Model against transistors | Hybrid quadrature, codes 0 / 4 / 7 | Step ratio | Split change | Mixer LO slope |
|---|---|---|---|---|---|---|---|---|
| `ss_cold_high` | 4, 4 | 1.24 deg | 0.15 dB | 0.24 deg | 91.8 / 97.8 / 101.9 deg | 1.14 | 0.12 dB | 0.078 dB/dB |
| `ff_hot_low` | 5, 5 | 0.48 deg | 0.06 dB | 0.08 deg | 86.7 / 90.7 / 93.7 deg | 1.05 | 0.10 dB | 0.167 dB/dB |
| `hbt_wcs_passive_bcs` | 7, 7 | 0.77 deg | 0.08 dB | 0.28 deg | 86.8 / 90.9 / 93.9 deg | 1.05 | 0.11 dB | 0.267 dB/dB |
| `hbt_bcs_passive_wcs` | 3, 2 | 1.04 deg | 0.04 dB | 0.01 deg | 91.4 / 97.2 / 101.3 deg | 1.15 | 0.13 dB | 0.003 dB/dB |
| coil Q 9 at ss_hot | 3, 2 | 1.87 deg | 0.15 dB | 0.31 deg | 94.0 / 99.5 / 103.1 deg | 1.20 | 0.35 dB | 0.266 dB/dB |
| coil Q 17 at ff_cold | 7, 6 | 0.09 deg | 0.06 dB | 0.71 deg | 86.3 / 90.4 / 93.5 deg | 1.07 | 0.24 dB | 0.005 dB/dB |

Every case meets every specification row that its benches print: conversion gain (at least 19.1 dB against 14 dB, with slow HBTs and fast passives at 125 C), phase error after trim (at most 1.87 deg, with Q 9 coils at ss_hot), imbalance after trim (at most 0.15 dB) and the model's agreement (at most 0.71 deg, with Q 17 coils). The peak Vce stays under the project's 1.4 V in every case.

Two project rows are missed, and one case leaves little margin:

- The mixer's LO slope reads 0.267 dB/dB with slow HBTs and fast passives at 125 C, as it does at ss_hot (0.266), against 0.25. It is the same open row.
- With Q 9 coils at ss_hot the hybrid's step ratio reads 1.20 (1.2034 against 1.2) and its split change 0.35 dB against 0.25 dB, because lossier coils add to the on switches' loss. The phase error and imbalance after trim still hold there (1.87 deg, 0.15 dB). Listed in `signoff/pending`.
- With slow HBTs and fast passives, the search at 2.5 V and 27 C took codes 7 on both hybrids, at the end of the range (code 7 read 90.06 deg there). The trim span still reaches, but a bank shifted further down would not. Listed in `signoff/pending` with the case.

## Netlist before the mirrored banks

Run with `BENCHES="lna_sp lna_noise hybrid_ac" JOBS=1 make crossings` with the extracted mixer cores and the trim banks as they were before the mirrored banks with the wider MSB switches. The LNA's figures below still hold, since the LNA has not changed since; the hybrid's do not.

| Case | NF | S11 | mu | LNA gain | Hybrid quadrature, codes 0 / 4 / 7 | Step ratio | Split change |
|---|---|---|---|---|---|---|---|
| `ss_cold_high` | 2.44 dB | -25.9 dB | 1.167 | 10.7 dB | 91.2 / 97.8 / 102.0 deg | 1.31 | 0.34 dB |
| `ff_hot_low` | 3.24 dB | -24.1 dB | 1.166 | 10.3 dB | 84.8 / 89.1 / 92.1 deg | 1.11 | 0.11 dB |
| `hbt_wcs_passive_bcs` | 4.39 dB | -17.9 dB | 1.166 | 6.8 dB | 84.8 / 89.1 / 92.2 deg | 1.12 | 0.10 dB |
| `hbt_bcs_passive_wcs` | 1.73 dB | -16.3 dB | 1.156 | 14.1 dB | 90.8 / 97.2 / 101.2 deg | 1.34 | 0.37 dB |
| coil Q 9 at ss_hot | 4.45 dB | -18.0 dB | 1.187 | 7.2 dB | 93.0 / 98.9 / 102.3 deg | 1.52 | 0.59 dB |
| coil Q 17 at ff_cold | 1.67 dB | -16.7 dB | 1.116 | 13.4 dB | 84.6 / 89.1 / 92.4 deg | 1.08 | 0.15 dB |

The LNA meets its rows in every case. Its gain falls to 6.8 dB with slow HBTs and fast passives at 125 C, against 7.8 dB at ss_hot (run B of the README), and to 7.2 dB with Q 9 coils at ss_hot. The channel's conversion gain at ss_hot is 21.1 dB, so these cases leave about 6 dB above the 14 dB row if the mixer loses no more, but the channel itself has not been run at the crossings yet. The hybrid's step ratio and split change miss their project rows wherever the passives are wcs, whatever the HBTs, as they do at ss_hot and ss_cold (listed in `signoff/pending`). With fast passives they are met even with slow HBTs at 125 C. The quadrature at code 4 stays inside the span of codes 0 to 7 in every case. The mixer's LO slope and the channel still have to be run at the crossings on this netlist; they stay on the pending list.
