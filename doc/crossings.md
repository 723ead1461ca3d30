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

## Final netlist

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
