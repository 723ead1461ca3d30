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

All figures are from the schematic netlists in ngspice (`signoff sim signoff/nereid.toml BENCH --corner tt`) with the kit's typical models at 2.5 V and 27 C, trim code 4 on both hybrids. No block is drawn yet, and the model is not built.

| Figure | Value at tt | Limit | Source and run |
|---|---|---|---|
| Quadrature, Q lag behind I | 89.53 deg | 45 to 135 deg (function), 90 +/- 3 deg after trim | schematic, `channel` |
| Phase error before trim | 0.47 deg | reported only | schematic, `channel` |
| Conversion gain, I / Q | 29.3 / 28.7 dB | at least 14 dB | schematic, `channel` |
| I/Q amplitude imbalance | 0.64 dB | at most 1 dB after trim | schematic, `channel` |
| Supply power | 62.5 mW | at most 82 mW | schematic, `channel` |
| Peak Vce, devices whose base cannot sink | 1.09 V | at most 1.4 V (project row) | schematic, `channel` |
| LNA input S11, differential 100 ohm | -43.1 dB | at most -10 dB | schematic, `lna_sp` |
| LNA stability factor mu, 1 to 100 GHz | 1.17 | above 1 | schematic, `lna_sp` |
| LNA noise figure at 30 GHz | 2.71 dB | at most 6 dB | schematic, `lna_noise` |
| Hybrid quadrature at codes 0 / 4 / 7 | 86.5 / 91.7 / 95.2 deg | no limit | schematic, `hybrid_ac` |
| Mixer IF gain at 0.32 V of LO, slope at 0.2 V | 16.3 dB, 0.14 dB/dB | slope at most 0.25 dB/dB at ss_hot | schematic, `mixer_lo` |

The figures at the other corners and after trim are printed by `signoff run` in CI and are not repeated here. Rows that are not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons.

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
- `reltol=1e-4` is needed for the quadrature. At the default `reltol=1e-3` the channel reads 1.06 degrees high at tt; 3e-4, 1e-4 and 1e-5 give 89.74, 89.53 and 89.41 degrees, and halving the largest step to 0.5 ps moves it by under 0.01 degree.
- Every coil is a lumped model with Q 12 at 30 GHz, since the kit has no inductor model.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `iq_mixer` and `nereid_rx` are the included upper levels |
| `benches/` | ngspice testbenches |
| `nereid/` | the hybrid calculator, the phase meter, the channel post-processing and the trim search |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, with `tests/cases/` for the project's own inputs and `tests/fixtures/` for figures typed in from elsewhere |
| `doc/` | the design review table and the design failure notes |
