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

## Hybrid split held against the MIM corner

Run on the netlist of commit e7bcedb, where the hybrid's coils and fixed Cs are 5 % smaller and the banks of cells 3 and 4 are cut alike (the LO path spread section of the design failures). The crossings' channel rows come from `signoff sim crossings/nereid_crossings.toml channel --corner CASE --samples 0`, the room from `make room JOBS=3`, and the hybrid rows from `records/passives/run.sh candidates` (the `drawn` candidate). The sign-off corners' channel rows come from the channel bench on the same netlist (`signoff sim signoff/nereid.toml channel --corner CORNER --samples 0`). The LNA benches and `bias_step` were not run at the crossings on this netlist (neither sees the hybrid), and the coil Q cases have no channel or trim row.

| Case | Quadrature at code 4 | LO quadrature at the quads | Cores' offset | Gain I / Q at code 4 | LO at the I / Q quads | Forward Vbc, buffer pair | Least tail Vce | Buffer current | Peak Vce | Supply power |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 90.10 deg | 89.62 deg | +0.48 deg | 27.24 / 27.23 dB | 0.297 / 0.300 V | 0.189 V | 0.334 V | 11.90 mA | 1.21 V | 65.2 mW |
| ss_hot | 90.32 deg | 90.62 deg | -0.29 deg | 22.43 / 22.40 dB | 0.294 / 0.287 V | 0.099 V | 0.225 V | 11.87 mA | 1.28 V | 61.3 mW |
| ss_cold | 89.47 deg | 89.77 deg | -0.30 deg | 28.56 / 28.53 dB | 0.297 / 0.292 V | 0.336 V | 0.235 V | 11.73 mA | 1.15 V | 60.6 mW |
| ff_cold | 88.32 deg | 88.43 deg | -0.11 deg | 30.90 / 30.94 dB | 0.286 / 0.290 V | 0.170 V | 0.382 V | 11.94 mA | 1.21 V | 69.2 mW |
| `ss_cold_high` | 89.48 deg | 89.63 deg | -0.15 deg | 28.74 / 28.71 dB | 0.295 / 0.292 V | 0.229 V | 0.337 V | 11.75 mA | 1.26 V | 67.8 mW |
| `ff_hot_low` | 89.13 deg | 89.10 deg | +0.03 deg | 24.43 / 24.44 dB | 0.286 / 0.287 V | 0.125 V | 0.345 V | 12.09 mA | 1.17 V | 62.9 mW |
| `hbt_wcs_passive_bcs` | 90.26 deg | 90.50 deg | -0.24 deg | 20.00 / 20.00 dB | 0.281 / 0.280 V | 0.100 V | 0.281 V | 11.87 mA | 1.25 V | 62.1 mW |
| `hbt_bcs_passive_wcs` | 86.92 deg | 87.92 deg | -1.00 deg | 33.24 / 33.18 dB | 0.300 / 0.297 V | 0.187 V | 0.351 V | 11.94 mA | 1.22 V | 68.4 mW |

| Case | Quadrature, codes (0, 0) / (7, 7) | Room below / above 90 deg | Hybrid quadrature, codes 0 / 4 / 7 | Step ratio | Split change | Split at code 4 |
|---|---|---|---|---|---|---|
| tt | 85.02 / 93.96 deg | 4.98 / 3.96 deg | 85.9 / 90.3 / 93.3 deg | 1.13 | 0.10 dB | +0.21 dB |
| ss_hot | 85.54 / 93.82 deg | 4.47 / 3.82 deg | 85.8 / 91.1 / 94.7 deg | 1.14 | 0.06 dB | -0.06 dB |
| ss_cold | 83.61 / 93.73 deg | 6.39 / 3.73 deg | 85.1 / 90.4 / 94.0 deg | 1.14 | 0.02 dB | +0.01 dB |
| ff_cold | 84.16 / 91.62 deg | 5.85 / 1.62 deg | 85.5 / 89.1 / 91.7 deg | 1.11 | 0.16 dB | +0.20 dB |
| `ss_cold_high` | 83.59 / 93.81 deg | 6.41 / 3.81 deg | 84.9 / 90.3 / 94.0 deg | 1.13 | 0.05 dB | +0.04 dB |
| `ff_hot_low` | 85.31 / 92.09 deg | 4.69 / 2.09 deg | 86.0 / 89.6 / 92.1 deg | 1.12 | 0.10 dB | +0.09 dB |
| `hbt_wcs_passive_bcs` | 86.64 / 93.03 deg | 3.36 / 3.03 deg | 87.2 / 90.9 / 93.4 deg | 1.12 | 0.11 dB | +0.05 dB |
| `hbt_bcs_passive_wcs` | 79.99 / 91.99 deg | 10.01 / 1.99 deg | 83.6 / 88.9 / 92.5 deg | 1.14 | 0.05 dB | +0.06 dB |
| coil Q 9 at ss_hot | 85.08 / 93.54 deg | 4.92 / 3.54 deg | 86.3 / 91.3 / 94.8 deg | 1.16 | 0.18 dB | -0.26 dB |
| coil Q 17 at ff_cold | 85.62 / 93.13 deg | 4.38 / 3.13 deg | 86.4 / 90.0 / 92.6 deg | 1.11 | 0.23 dB | +0.30 dB |

The cores' offset now lies within +/-0.5 deg at the sign-off corners and three crossings, and reads -1.00 deg with fast HBTs and slow passives at -40 C, where the Q quads' LO is 0.09 dB below the I quads' and the fast, cold cores turn split into phase fastest. The IF quadrature at code 4 lies within +0.22/-1.78 deg of tt at the corners and three crossings, and 3.18 deg below tt at that crossing (listed in `signoff/pending`), against 4.2 deg before. With Q 9 coils at ss_hot the bank's split change reads 0.18 dB, under the project's 0.25 dB, so that row left the pending list.

The split fix costs trim span, 7.44 deg at tt in hybrid_ac against 8.94 deg before, most of it at the top of the range. 90 deg lies inside codes (0, 0) to (7, 7) in every case, with at least 1.62 deg to spare (above it, at ff_cold), against the 1.5 deg that twice the mismatch sigma at ss_hot asks. The least room below 90 deg is 3.36 deg, so the range sits about 1 deg low for a calibration; moving the curve up by about 1 deg with the fixed Cs of cells 2 and 3 would balance the two ends, but would take code 4 at tt to about 91 deg, so it was not done.

The trim bench and `mixer_lo` ran afterwards at the four crossings, each case in a script of its own (`BENCHES="trim mixer_lo" CASES=CASE crossings/run.sh 2`, four side by side). The choices are made at 2.5 V and 27 C and held at the case's own supply and temperature.

| Case | Codes A, B | Phase error after trim | Imbalance after trim | Model error, LO path run of the whole channel | Model error, block runs | Model at the search's runs, worst | LO slope, 0.2 to 0.28 V |
|---|---|---|---|---|---|---|---|
| `ss_cold_high` | 4, 4 | 0.52 deg | 0.03 dB | 0.62 deg | 0.010 deg | 0.083 deg | 0.089 dB/dB |
| `ff_hot_low` | 5, 5 | 0.11 deg | 0.02 dB | 0.42 deg | 0.045 deg | 0.043 deg | 0.146 dB/dB |
| `hbt_wcs_passive_bcs` | 4, 4 | 0.26 deg | 0.00 dB | 0.36 deg | 0.058 deg | 0.032 deg | 0.222 dB/dB |
| `hbt_bcs_passive_wcs` | 6, 5 | 0.54 deg | 0.04 dB | 0.31 deg | 0.014 deg | 0.041 deg | 0.007 dB/dB |

The last two model columns come from the trim bench run again on commit e7ba276, with the model built from block runs (`BENCHES=trim CASES=CASE crossings/run.sh 1`, two cases side by side). The netlist is the same, and the codes, phase errors and imbalances repeat to the digit. The model chose the transistors' pair in every case, including the half step (6, 5) with fast HBTs and slow passives, which none of its runs holds.

### Resistor and MIM corners apart

The split and the LO quadrature at code 4 rest on the MIM term opposing the terminations' rppd term, and every case above moves the two together. Four cases in `records/passives/passives.toml` set them apart, at tt at 2.5 V and 27 C and with fast HBTs at 2.625 V and -40 C (`signoff sim records/passives/passives.toml channel --corner CASE --samples 0`, and the same with `calibration_room`).

| Case | Quadrature at code 4 | LO quadrature at the quads | Cores' offset | LO at the I / Q quads | Codes (0, 0) / (7, 7) | Room below / above 90 deg |
|---|---|---|---|---|---|---|
| tt, res wcs, cap bcs | 91.26 deg | 92.86 deg | -1.60 deg | 0.323 / 0.305 V | 87.40 / 94.21 deg | 2.60 / 4.21 deg |
| tt, res bcs, cap wcs | 87.23 deg | 86.22 deg | +1.01 deg | 0.262 / 0.273 V | 81.35 / 91.64 deg | 8.65 / 1.64 deg |
| ff cold, res wcs, cap bcs | 89.47 deg | 91.56 deg | -2.09 deg | 0.324 / 0.308 V | 85.32 / 92.68 deg | 4.68 / 2.68 deg |
| ff cold, res bcs, cap wcs | 85.93 deg | 85.36 deg | +0.58 deg | 0.265 / 0.279 V | 79.18 / 90.98 deg | 10.82 / 0.98 deg |

Where the two part, the cores' offset misses its +/-1 deg in three of the four cases, the IF quadrature at code 4 reaches 4.17 deg below tt, and with fast, cold HBTs, slow resistors and fast MIMs the room above 90 deg is 0.98 deg, under the 1.5 deg asked. 90 deg still lies inside the trim range in every case. These are listed in `signoff/pending`. The earlier hybrid was not run at these cases, so it is not known whether it fared better there.

### Mismatch at the slow and fast corners

`make trim CORNER=ss SAMPLES=10 JOBS=3` and `make trim CORNER=ff SAMPLES=10 JOBS=3`, side by side on the netlist of commit 00cc121, ran each corner's production trim and its 10 mismatch samples.

| Corner | Codes A, B, corner and every sample | Phase error after trim, corner | Worst of 10 samples | Sigma of the samples' quadrature | Worst imbalance of 10 samples |
|---|---|---|---|---|---|
| ss_hot | 4, 4 | 0.32 deg | 1.34 deg (sample 6) | 0.69 deg | 0.16 dB |
| ff_cold | 5, 5 | 0.59 deg | 2.43 deg (sample 6) | 0.98 deg | 0.17 dB |

Every sample is under 3 deg. The spread at ff_cold grew from 0.74 to 0.98 deg against commit 55396c0, where the worst sample read 1.60 deg. The samples are not the same draws, because the netlist's instances changed, and ten samples give sigma to about a quarter of its value. The fast, cold cores turn split into phase fastest (5.6 deg/dB in `records/ampm/run.sh`), so a split that mismatch moves is the likeliest reason, but no run has taken it apart. Twice the sigma at ff_cold is about 2 deg, which is more than the 1.62 deg of calibration room left above 90 deg there.

## Harmonic traps, high isolation termination and code 4 centred

Run on commit 110134b, where the LO buffer traps its second, third and fifth harmonics, each hybrid's isolated port is terminated at 122 ohm and code 4 is centred at tt. Each crossing ran in a process of its own, `BENCHES="hybrid_ac lna_sp lna_noise bias_step calibration_room channel" CASES=CASE crossings/run.sh 2` (the Q 9 case without the LNA benches, the Q 17 case with `calibration_room` and `channel` only), and `make room` covered the sign-off corners (`BENCHES=calibration_room CASES="tt ss_hot ss_cold ff_cold" crossings/run.sh 1`). The trim bench and `mixer_lo` were not run at the crossings on this commit, because the machine's time went to the runs below and to CI; their figures at the crossings are those of the earlier sections.

| Case | Quadrature at code 4 | LO quadrature at the quads | Cores' offset | Gain I / Q at code 4 | LO at the I / Q quads | Forward Vbc, buffer pair | Least tail Vce | Buffer current | Peak Vce | Supply power |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 90.02 deg | 89.70 deg | +0.32 deg | 27.24 / 27.23 dB | 0.297 / 0.299 V | 0.199 V | 0.334 V | 11.93 mA | 1.20 V | 65.3 mW |
| ss_hot | 89.39 deg | 90.56 deg | -1.17 deg | 22.50 / 22.42 dB | 0.301 / 0.283 V | 0.111 V | 0.205 V | 11.90 mA | 1.27 V | 61.4 mW |
| ss_cold | 88.33 deg | 89.79 deg | -1.46 deg | 28.63 / 28.54 dB | 0.304 / 0.288 V | 0.345 V | 0.222 V | 11.75 mA | 1.14 V | 60.6 mW |
| ff_cold | 90.04 deg | 88.86 deg | +1.18 deg | 30.90 / 30.95 dB | 0.281 / 0.291 V | 0.180 V | 0.382 V | 11.96 mA | 1.20 V | 69.3 mW |
| `ss_cold_high` | 88.26 deg | 89.59 deg | -1.33 deg | 28.80 / 28.72 dB | 0.302 / 0.288 V | 0.239 V | 0.337 V | 11.77 mA | 1.25 V | 67.8 mW |
| `hbt_wcs_passive_bcs` | 91.06 deg | 90.82 deg | +0.24 deg | 19.97 / 20.00 dB | 0.277 / 0.282 V | 0.111 V | 0.261 V | 11.90 mA | 1.24 V | 62.1 mW |
| `hbt_bcs_passive_wcs` | 85.80 deg | 88.08 deg | -2.28 deg | 33.27 / 33.17 dB | 0.306 / 0.294 V | 0.196 V | 0.351 V | 11.97 mA | 1.21 V | 68.5 mW |
| coil Q 9 at ss_hot | 90.40 deg | 92.06 deg | -1.66 deg | 21.89 / 21.78 dB | 0.266 / 0.246 V | 0.108 V | 0.205 V | 11.90 mA | 1.27 V | 61.4 mW |
| coil Q 17 at ff_cold | 91.07 deg | 89.17 deg | +1.90 deg | 31.19 / 31.26 dB | 0.311 / 0.327 V | 0.182 V | 0.383 V | 11.96 mA | 1.20 V | 69.3 mW |

The sign-off corners come from the channel bench on the same commit (`signoff sim signoff/nereid.toml channel --corner CORNER --samples 0`).

| Case | Quadrature, codes (0, 0) / (7, 7) | Room below / above 90 deg | Hybrid quadrature, codes 0 / 4 / 7 | Step ratio | Split change | Split at code 4 | Bias step overshoot | Loop settling | vquad settling |
|---|---|---|---|---|---|---|---|---|---|
| tt | 83.79 / 94.80 deg | 6.21 / 4.80 deg | 85.0 / 90.3 / 94.0 deg | 1.11 | 0.08 dB | +0.18 dB | | | |
| ss_hot | 83.45 / 93.74 deg | 6.55 / 3.74 deg | 84.5 / 91.0 / 95.4 deg | 1.15 | 0.18 dB | -0.39 dB | | | |
| ss_cold | 81.17 / 93.59 deg | 8.83 / 3.59 deg | | | | | | | |
| ff_cold | 84.83 / 94.32 deg | 5.17 / 4.32 deg | 85.3 / 89.5 / 92.6 deg | 1.08 | 0.19 dB | +0.39 dB | | | |
| `ss_cold_high` | 81.03 / 93.60 deg | 8.97 / 3.60 deg | 83.6 / 90.1 / 94.8 deg | 1.13 | 0.05 dB | -0.27 dB | 0.46 % | 2.01 ns | 30.1 ns |
| `ff_hot_low` | 85.48 / 93.79 deg | 4.52 / 3.79 deg | 85.7 / 89.9 / 93.0 deg | 1.09 | 0.12 dB | +0.28 dB | 5.53 % | 2.45 ns | 20.9 ns |
| `hbt_wcs_passive_bcs` | 86.67 / 94.41 deg | 3.33 / 4.41 deg | 86.8 / 91.1 / 94.2 deg | 1.09 | 0.13 dB | +0.22 dB | 4.24 % | 2.40 ns | 21.2 ns |
| `hbt_bcs_passive_wcs` | 77.34 / 92.26 deg | 12.66 / 2.26 deg | 82.5 / 89.0 / 93.5 deg | 1.14 | 0.06 dB | -0.23 dB | 0.33 % | 2.04 ns | 30.0 ns |
| coil Q 9 at ss_hot | 84.42 / 94.75 deg | 5.58 / 4.75 deg | 86.4 / 92.4 / 96.6 deg | 1.17 | 0.33 dB | -0.56 dB | 1.69 % | 2.19 ns | 31.2 ns |
| coil Q 17 at ff_cold | 85.79 / 95.44 deg | 4.21 / 5.44 deg | | | | | | | |

The hybrid rows at tt, ss_hot and ff_cold come from `signoff sim signoff/nereid.toml hybrid_ac --corner CORNER --samples 0` on the same commit. Blank cells were not run. The channel bench at `ff_hot_low` ran past its 30 minute limit while nine other runs shared the machine, so that case has no channel row on this commit.

90 deg lies inside codes (0, 0) to (7, 7) in every case, with at least 2.26 deg to spare (above it, with fast HBTs and slow passives at -40 C), against the 1.5 deg that twice the mismatch sigma at ss_hot asks. The LNA meets its rows in every crossing (NF at most 4.34 dB, S11 at most -16.8 dB, mu at least 1.15), the buffer carries 11.77 to 11.97 mA, and every tail keeps at least 0.205 V.

The IF quadrature at code 4 lies within +1.05/-1.76 deg of tt at the sign-off corners, `ss_cold_high`, `hbt_wcs_passive_bcs` and the coil cases, but reads 4.2 deg below tt with fast HBTs and slow passives at -40 C and 2.625 V. There the LO quadrature at the quads is 1.6 deg below tt, and the cores add -2.3 deg, with the Q quads' LO 0.36 dB below the I quads'. The cores' offset misses its +/-1 deg at ss_hot, ss_cold, ff_cold and four of the five crossings with a channel row, and the split crossing sets the largest miss (listed in `signoff/pending`). With Q 9 coils at ss_hot the bank's split change reads 0.33 dB against 0.25 dB, as before.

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

Every case meets the noise figure (6 dB), input match (-10 dB), differential-mode stability (mu above 1) and LO slope (0.25 dB/dB) rows. The weakest LNA gain is 9.4 dB, at slow HBTs with fast passives and 125 C.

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
