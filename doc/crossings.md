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

Run with `BENCHES="lna_sp lna_noise hybrid_ac" JOBS=1 make crossings` on the current netlist, with the extracted mixer cores.

| Case | NF | S11 | mu | LNA gain | Hybrid quadrature, codes 0 / 4 / 7 | Step ratio | Split change |
|---|---|---|---|---|---|---|---|
| `ss_cold_high` | 2.44 dB | -25.9 dB | 1.167 | 10.7 dB | 91.2 / 97.8 / 102.0 deg | 1.31 | 0.34 dB |
| `ff_hot_low` | 3.24 dB | -24.1 dB | 1.166 | 10.3 dB | 84.8 / 89.1 / 92.1 deg | 1.11 | 0.11 dB |
| `hbt_wcs_passive_bcs` | 4.39 dB | -17.9 dB | 1.166 | 6.8 dB | 84.8 / 89.1 / 92.2 deg | 1.12 | 0.10 dB |
| `hbt_bcs_passive_wcs` | 1.73 dB | -16.3 dB | 1.156 | 14.1 dB | 90.8 / 97.2 / 101.2 deg | 1.34 | 0.37 dB |
| coil Q 9 at ss_hot | 4.45 dB | -18.0 dB | 1.187 | 7.2 dB | 93.0 / 98.9 / 102.3 deg | 1.52 | 0.59 dB |
| coil Q 17 at ff_cold | 1.67 dB | -16.7 dB | 1.116 | 13.4 dB | 84.6 / 89.1 / 92.4 deg | 1.08 | 0.15 dB |

The LNA meets its rows in every case. Its gain falls to 6.8 dB with slow HBTs and fast passives at 125 C, against 7.8 dB at ss_hot (run B of the README), and to 7.2 dB with Q 9 coils at ss_hot. The channel's conversion gain at ss_hot is 21.1 dB, so these cases leave about 6 dB above the 14 dB row if the mixer loses no more, but the channel itself has not been run at the crossings yet. The hybrid's step ratio and split change miss their project rows wherever the passives are wcs, whatever the HBTs, as they do at ss_hot and ss_cold (listed in `signoff/pending`). With fast passives they are met even with slow HBTs at 125 C. The quadrature at code 4 stays inside the span of codes 0 to 7 in every case. The mixer's LO slope and the channel still have to be run at the crossings on this netlist; they stay on the pending list.
