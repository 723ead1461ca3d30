# nereid-mix

nereid-mix is a 30 GHz I/Q downconversion channel on IHP SG13G2 for a Ka-band radar sensor. A differential cascode LNA drives two double-balanced Gilbert mixers. The LO is buffered by a cascoded differential pair, and each side of the buffer drives a four-cell trans-directional (TRD) coupled-line hybrid. Hybrid A on LO+ gives 0 and 90 degrees, hybrid B on LO- gives 180 and 270 degrees, so the quadrature is set by passive hybrids and not by a coupled oscillator. A 3-bit capacitor bank on every Cs of each hybrid trims the residual phase error. The channel runs from 2.5 V and draws its bias from one 100 uA reference current.

```
 rfp,rfn ──► lna ──────────────┬──────────────► iq_mixer (I core) ──► ifip,ifin
                               └──────────────► iq_mixer (Q core) ──► ifqp,ifqn
 lop,lon ──► lo_buffer ─ LO+ ─► trd_hybrid A ─ loi ─► I LO+    loq ─► Q LO+
                       ─ LO- ─► trd_hybrid B ─ loi ─► I LO-    loq ─► Q LO-
 iref ──► bias_tree ──► lna, lo_buffer, mixer tails, quad base bias
 trim_a[2:0] ──► hybrid A bank      trim_b[2:0] ──► hybrid B bank
```

The trim banks are antisymmetric: the banks of cells 1 and 3 take the trim bits and those of cells 2 and 4 take their complements. The total Cs stays constant, so each code step moves the quadrature by about 1.1 degrees with little change of the split.

## Results

Every figure below is from the schematic netlists in ngspice, printed by `signoff run signoff/nereid.toml` (configuration `nereid`, kind models) in a run of `.ci/run` on a fresh clone. The circuits and benches have not changed since that run. No block is drawn yet and the model is not built, so nothing here is extracted or from the model.

At the typical corner (2.5 V, 27 C, reset code 4 on both hybrids):

| Figure | Value at tt | Limit | Bench |
|---|---|---|---|
| Quadrature, Q lag behind I | 89.89 deg | 45 to 135 deg | `channel` |
| Phase error before trim | 0.11 deg | reported only | `channel` |
| Conversion gain, I / Q | 29.3 / 28.7 dB | at least 14 dB | `channel` |
| I/Q amplitude imbalance | 0.64 dB | reported only before trim | `channel` |
| Supply power | 62.5 mW | at most 82 mW | `channel` |
| Peak Vce, devices whose base cannot sink | 1.09 V | at most 1.4 V (project row) | `channel` |
| LO at the I / Q quads, peak differential | 0.42 / 0.51 V | at least 0.32 V (plan) | `channel` |
| Phase error after trim, code (A, B) = (4, 4) | 0.11 deg | at most 3 deg (1.5 deg stretch) | `trim` |
| Amplitude imbalance after trim | 0.64 dB | at most 1 dB | `trim` |
| LNA input S11, differential 100 ohm | -43.1 dB | at most -10 dB | `lna_sp` |
| LNA stability factor mu, 1 to 100 GHz | 1.17 | above 1 | `lna_sp` |
| LNA noise figure at 30 GHz | 2.71 dB | at most 6 dB | `lna_noise` |
| Hybrid quadrature at codes 0 / 4 / 7 | 86.5 / 91.7 / 95.2 deg | no limit | `hybrid_ac` |
| Difference of the I and Q LO port loads | 0 fF | at most 1 fF (project row) | `hybrid_ac` |
| Mixer IF gain at 0.32 V of LO, slope at 0.2 V | 16.3 dB, 0.14 dB/dB | at most 0.25 dB/dB (project row) | `mixer_lo` |

Over the corners:

| Corner | Quadrature at code 4 | Gain I / Q | Trim code (A, B) | Phase error after trim | Imbalance after trim | NF | S11 | Peak Vce |
|---|---|---|---|---|---|---|---|---|
| tt | 89.89 deg | 29.3 / 28.7 dB | (4, 4) | 0.11 deg | 0.64 dB | 2.71 dB | -43.1 dB | 1.09 V |
| ss_hot | 91.43 deg | 24.6 / 24.2 dB | (4, 3) | 0.49 deg | 0.41 dB | 4.24 dB | -16.9 dB | 1.06 V |
| ss_cold | 91.21 deg | 31.3 / 30.9 dB | (4, 3) | 0.01 deg | 0.43 dB | 2.44 dB | -25.8 dB | 1.19 V |
| ff_cold | 85.75 deg | 32.2 / 31.4 dB | (6, 5) | 0.58 deg | 0.92 dB | 1.82 dB | -16.0 dB | 1.15 V |

In the mismatch run (10 fixed-seed samples at tt, code chosen without mismatch and held), the phase error after trim is 0.05 to 1.07 deg and the imbalance 0.01 to 0.73 dB.

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons. The one transistor-level miss is the project's own mixer LO slope row at ss_hot (0.264 dB/dB between 0.2 and 0.28 V of LO, against 0.25).

## Use

The project needs `signoff`, the sign-off tool installed on this machine, together with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine these two commands do all the set-up (numpy and pytest from PyPI) and then run:

```
make typ       # the whole channel at typical, with its figures
make check     # the test command: pytest, then signoff run on every configuration in signoff/
```

Other targets:

| Command | What it does |
|---|---|
| `make hybrid N=4 K=-3 THETA=66 F=30e9 Z0=50` | Ze, Zo, Ce and Cs from the TRD coupler's even- and odd-mode equations |
| `make trim CORNER=ss` | the production trim search for a process corner (tt, ss, ff), printing the chosen codes |
| `make cputime` | CPU time of one channel run and one trim bench at tt, ss_hot and ff_cold (a benchmark, not a test) |
| `make lock` | compares the project's copy of the locked limits with the shared lock |

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| `rfp`, `rfn` | input | 0 V DC outside | 30.1 GHz, -40 dBm from a 100 ohm differential source |
| `lop`, `lon` | input | 0 V DC outside | 30 GHz, 0 dBm from a 100 ohm differential source |
| `ifip`, `ifin`, `ifqp`, `ifqn` | output | near 2.05 V at tt | 100 MHz, each pin loaded by 0.5 pF |
| `trim_a0`..`trim_a2`, `trim_b0`..`trim_b2` | input | 0 or vddd | bit 2 is the MSB, reset code 4 |
| `iref` | input | about 1.8 V | 100 uA from the bench, into a diode-connected mirror with a beta helper |
| `vcc` | supply | 2.375 to 2.625 V | |
| `vddd` | supply | 1.08 to 1.32 V | trim bit inverters only |
| `gnd` | ground | 0 V | also the substrate |

## Trim procedure

The code is chosen for each process corner at 2.5 V and 27 C without mismatch, then held at the corner's own supply and temperature and in every mismatch sample. The search measures A = B = 0 and A = B = 7, interpolates the half step (a pair with A and B one code apart) nearest the zero of the quadrature error, and measures it. The crossing of the three measured points then picks the pair, so the half step follows the sign of the residual even on a bowed code curve. That is at most three search runs and one held run at the corner's conditions, whose phase error and imbalance are the trim bench's figures.

## Simulation notes

- The channel transient runs 3 ns of settling and a 20 ns record, which holds exactly two IF cycles. The phase meter resamples each IF output onto a fine uniform grid, applies a Hann window over whole IF cycles and takes phase and amplitude from the 100 MHz bin. A record that is not whole cycles, shorter than two, or garbled is refused.
- `reltol=1e-4` is needed for the quadrature. At the default `reltol=1e-3` the channel read 90.59 deg at tt where `reltol=1e-4` and `1e-5` read 89.53 and 89.41 deg (an earlier netlist, before the LO buffer's wire loads). Halving the largest step to 0.5 ps at `reltol=1e-4` moved it by under 0.01 deg.
- Every coil is a lumped model with Q 12 at 30 GHz, since the kit has no inductor model.

## Run time

CPU time of one channel run and one trim bench (three search runs and the held run), measured by `make cputime`, which runs the six jobs together on the 8-core machine:

| Corner | Channel run | Trim bench |
|---|---|---|
| tt | 378 s | 1311 s |
| ss_hot | 382 s | 1223 s |
| ff_cold | 491 s | 1470 s |

A channel run alone on an idle machine took 270 s at tt. That is three times the plan's 90 s, which is listed as open. The whole CI run (`.ci/run` in a fresh clone, 14 trim benches among the rest) took 3287 s of wall time on 8 cores, against an aim of 30 minutes. It has not been run on a 2-core machine, where the trim benches alone would need roughly four times as long and could pass the 120-minute limit.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `iq_mixer` and `nereid_rx` are the included upper levels |
| `benches/` | ngspice testbenches |
| `nereid/` | the hybrid calculator, the phase meter, the channel post-processing and the trim search |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, with `tests/cases/` for the project's own inputs and `tests/fixtures/` for figures typed in from elsewhere |
| `doc/` | the design review table and the design failure notes |
