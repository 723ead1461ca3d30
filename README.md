# nereid-mix

nereid-mix is a 30 GHz I/Q downconversion channel on IHP SG13G2 for a Ka-band radar sensor. A differential cascode LNA drives two double-balanced Gilbert mixers. The LO is buffered by a cascoded differential pair, and each side of the buffer drives a four-cell trans-directional (TRD) coupled-line hybrid. Hybrid A on LO+ gives 0 and 90 degrees, hybrid B on LO- gives 180 and 270 degrees, so the quadrature is set by passive hybrids and not by a coupled oscillator. A 3-bit capacitor bank on every Cs of each hybrid trims the residual phase error. The channel runs from 2.5 V and draws its bias from one 100 uA reference current. The LO buffer has bias levels of its own (base, cascode and a tail level from a second beta helper), so its 2xLO ripple stays off the bias of the LNA and the mixers, and every tail current source keeps at least 0.2 V of Vce at the lowest point of the LO cycle.

The LO buffer's hard-switched pair puts out a square-wave current, so each output carries series traps at 60, 90 and 150 GHz. Without them its second harmonic reaches the quad bases as common mode and its third and fifth reach the hybrids' near-end (loq) ports at two to three times the far-end level, and each moves the Q quads' zero crossings against the I quads'. Each hybrid's isolated port is terminated at 122 ohm rather than 50 ohm. The coils' loss makes the quadrature follow the electrical length, which the MIM corner sets, and the reflected through wave opposes that, so the LO quadrature at the quads moves by about 1 deg over the passive corners instead of 3.5 deg. The I and Q mixer cores are drawn together as one common-centroid array from the kit's npn13G2 and rppd cells, and every bench simulates their extraction. Each transconductor is eight Nx=1 units and each tail ten, because the kit draws one mismatch per device instance whatever its size.

```
 rfp,rfn ──► lna ──────────────┬──────────────► iq_mixer (I core) ──► ifip,ifin
                               └──────────────► iq_mixer (Q core) ──► ifqp,ifqn
 lop,lon ──► lo_buffer ─ LO+ ─► trd_hybrid A ─ loi ─► I LO+    loq ─► Q LO+
                       ─ LO- ─► trd_hybrid B ─ loi ─► I LO-    loq ─► Q LO-
 iref ──► bias_tree ──► lna, mixer tails, quad base bias
                    └─► lo_buffer (vbase_lo, vcas_lo, vtail_lo)
 trim_a[2:0] ──► hybrid A bank      trim_b[2:0] ──► hybrid B bank
```

The trim banks are antisymmetric: the banks of cells 1 and 3 take the trim bits and those of cells 2 and 4 take their complements. The total Cs stays constant, so each code step moves the quadrature by about 1.2 degrees with little change of the split. The banks are mirrored, with the end cells' banks at 0.54 of the inner cells' and the MSB switches widest, because the on switches' loss moves the split when they are hot. Switching all cells alike then hardly moves the quadrature.

## Results

Every figure below comes from run F, `.ci/run` in a clean clone of commit ff76bda with an empty HOME, which took 1217 s on the 8-core machine and ended SIGNOFF PASS for `iq_mixer_core` and SIGNOFF OPEN for `nereid`, with only the pending row `mixer_lo_slope` missed. Run G, the same on commit 6624612, which changes comments, records and documents only, took 1187 s and gave the same value for every row and every figure below. The last column gives each figure's source. "Layout" means a simulation of the extracted mixer cores with the rest of the channel as schematics, "schematic" a bench without the cores' extraction, and "model" the Python model.

At the reset code 4 on both hybrids:

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|
| Quadrature, Q lag behind I | 91.91 deg | 90.96 deg | 91.47 deg | 90.75 deg | 45 to 135 deg | layout |
| LO quadrature at the quad bases, Q lead over I at 30 GHz | 92.57 deg | 96.10 deg | 95.72 deg | 89.13 deg | | layout |
| Cores' own offset, IF less LO quadrature | -0.65 deg | -5.14 deg | -4.24 deg | +1.63 deg | | layout |
| Conversion gain, I / Q | 27.61 / 27.63 dB | 22.48 / 22.43 dB | 29.24 / 29.14 dB | 31.34 / 31.39 dB | at least 14 dB | layout |
| I/Q amplitude imbalance | 0.02 dB | 0.05 dB | 0.10 dB | 0.06 dB | reported only before trim | layout |
| LO fundamental at the I / Q quads | 0.345 / 0.347 V | 0.368 / 0.351 V | 0.387 / 0.374 V | 0.328 / 0.333 V | at least 0.32 V (plan) | layout |
| Least tail Vce over the LO cycle, LNA, buffer and mixers | 0.313 V | 0.245 V | 0.229 V | 0.360 V | at least 0.2 V (project row) | layout |
| LO buffer tail current | 11.89 mA | 11.82 mA | 12.34 mA | 11.89 mA | 11.4 to 12.6 mA (project row) | layout |
| 60 GHz ripple on the mixer tails' bias, peak | 0.065 mV | 0.115 mV | 0.046 mV | 0.106 mV | at most 1 mV (project row) | layout |
| Supply power | 64.5 mW | 60.3 mW | 62.7 mW | 68.3 mW | at most 82 mW at tt | layout |
| Peak Vce, devices whose base cannot sink | 0.96 V | 1.01 V | 1.04 V | 1.03 V | at most 1.4 V (project row) | layout |
| LNA input S11, differential 100 ohm | -42.5 dB | -17.0 dB | -25.5 dB | -16.0 dB | at most -10 dB | schematic |
| LNA noise figure at 30 GHz | 2.70 dB | 4.22 dB | 2.45 dB | 1.81 dB | at most 6 dB | schematic |
| LNA stability factor mu, 1 to 100 GHz | 1.166 | 1.166 | 1.167 | 1.166 | above 1 | schematic |
| Bias loop overshoot after a 5 % reference step | 0.66 % | 0.69 % | 0.58 % | 0.77 % | at most 25 % (project row) | layout |
| Bias settling to 2 % (vquad, the slowest) | 25.4 ns | 31.1 ns | 30.1 ns | 20.8 ns | at most 40 ns (project row) | layout |
| Hybrid quadrature at the quad bases, codes 0 / 4 / 7 | 87.8 / 92.6 / 96.1 deg | 90.3 / 96.2 / 100.2 deg | 90.1 / 95.9 / 100.0 deg | 85.1 / 89.1 / 92.0 deg | no limit | schematic |
| Largest over smallest code step | 1.09 | 1.16 | 1.14 | 1.06 | at most 1.2 (project row) | schematic |
| Split change over the codes | 0.09 dB | 0.17 dB | 0.13 dB | 0.19 dB | at most 0.25 dB (project row) | schematic |
| Difference of the I and Q LO port loads | 0.072 fF | 0.073 fF | 0.073 fF | 0.072 fF | at most 1 fF (project row) | schematic |
| Mixer IF gain slope, 0.2 to 0.28 V of LO | 0.103 dB/dB | 0.268 dB/dB | 0.082 dB/dB | 0.005 dB/dB | at most 0.25 dB/dB (project row, open) | layout |

The cores' offset is what the mixer cores add to the hybrids' LO quadrature, and it depends on the LO drive at the quads (the model's section). Code 4 reads 1.91 deg above 90 deg at tt, not within 1 deg, because the range is placed so that every corner and crossing trims within codes 1 to 6 (listed in `signoff/pending`).

After trim, with the pair chosen at 2.5 V and 27 C for each process corner and held at the corner's own conditions:

| Figure | tt | ss_hot | ss_cold | ff_cold | 10 mismatch samples at tt | Limit | Source |
|---|---|---|---|---|---|---|---|
| Chosen codes A, B | 3, 2 | 3, 3 | 3, 3 | 3, 2 | 3, 2 in every sample | | layout |
| Quadrature | 90.33 deg | 89.36 deg | 89.97 deg | 89.90 deg | 89.01 to 91.18 deg | | layout |
| Phase error | 0.33 deg | 0.64 deg | 0.03 deg | 0.10 deg | at most 1.18 deg | at most 3 deg (1.5 deg at tt, stretch) | layout |
| I/Q amplitude imbalance | 0.05 dB | 0.03 dB | 0.08 dB | 0.10 dB | at most 0.11 dB | at most 1 dB | layout |
| Model's quadrature at the same codes | 90.05 deg | 89.41 deg | 90.03 deg | 89.13 deg | | | model |
| Model against transistors | 0.28 deg | 0.06 deg | 0.06 deg | 0.77 deg | | at most 1 deg | model and layout |

The phase error after trim is at most 0.64 deg at the corners, under the 1 deg that the split bias was expected to give. At ss_hot and ff_cold the trim bench was also run with its 10 mismatch samples outside CI (`make trim CORNER=ss SAMPLES=10` and `CORNER=ff`): the worst samples read 2.07 and 1.60 deg, against 3 deg, where the worst sample at ss_hot read 3.34 deg before the bias was split (`doc/crossings.md`).

The model, with its own pair chosen from its nominal block runs:

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|
| Chosen codes A, B | 3, 2 | 3, 3 | 3, 3 | 3, 3 | | model |
| Phase error after trim | 0.05 deg | 0.59 deg | 0.03 deg | 0.35 deg | | model |
| I/Q amplitude imbalance after trim | 0.02 dB | 0.05 dB | 0.10 dB | 0.06 dB | | model |
| Image rejection, ideal IF quadrature combiner | 57.8 dB | 44.7 dB | 44.5 dB | 46.7 dB | at least 22 dB (30 dB stretch) | model |
| Conversion gain, I / Q | 27.38 / 27.40 dB | 22.18 / 22.13 dB | 28.96 / 28.86 dB | 31.19 / 31.25 dB | | model |
| Channel noise figure, estimate from .noise | 4.43 dB | 7.94 dB | 4.21 dB | 2.62 dB | | model |
| Cores' own quadrature offset | -0.64 deg | -5.11 deg | -4.28 deg | +1.66 deg | | model's LO path run |

The drawn core alone, in `core_match` with equal LO on both cores, differs by 0.019 to 0.162 dB between its I and Q gains over the 10 mismatch samples at tt, against 0.3 dB, with DRC clean and LVS matched (layout).

The trim register meets its rows in run F: no failure in its testbench, no unknown output bit after reset, 15.119 ns of setup slack and 0.182 ns of hold slack at the worst of the slow and fast corners with the 5 % derate, and no violation left by the router. Every planted fault was caught.

Outside CI, the crossing runs on commit 55396c0 (slow and cold at 2.625 V, fast and hot at 2.375 V, slow HBTs against fast passives and the reverse, coils of Q 9 at ss_hot and Q 17 at ff_cold) meet every specification row that their benches print, with at least 19.38 dB of gain and at most 1.21 deg of phase error after trim, and every case trims within codes 1 to 6. Every tail keeps at least 0.245 V there. Three project rows miss in the crossings: the LO slope with slow HBTs at 125 C, the buffer current with slow HBTs and fast passives at 125 C (10.97 mA) and with fast HBTs and slow passives at -40 C (12.62 mA), and the bank's split change with Q 9 coils. The figures and commands are in `doc/crossings.md`.

The one specification row still missed is the mixer's LO slope at ss_hot on the extracted cores, 0.268 against 0.25 dB/dB, after three recorded attempts (the design failures). It is listed in `signoff/pending` with its best figure, together with the plan's CPU time of one channel run, the reset code's place at tt and the crossing misses.

## Use

The project needs `signoff`, the sign-off tool installed on this machine, together with ngspice, KLayout, Magic, netgen, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine these two commands do all the set-up (numpy, pytest and matplotlib from PyPI) and then run:

```
make typ       # the whole channel at typical, with its figures
make check     # the test command: pytest, the layout, then signoff run on every configuration in signoff/
```

Other targets:

| Command | What it does |
|---|---|
| `make hybrid N=4 K=-3 THETA=66 F=30e9 Z0=50` | Ze, Zo, Ce and Cs from the TRD coupler's even- and odd-mode equations |
| `make trim CORNER=ss` | the production trim of a process corner (tt, ss, ff, or a corner's name), printing the chosen codes; `SAMPLES=10` adds the mismatch samples and `JOBS=4` runs four at a time. It fails only when a trim run chose no code, and a missed row is printed |
| `records/bias_split/run.sh` | the channel bench on the netlist with the shared bias (commit 16a5d3a), for the before and after figures |
| `records/step/run.sh STEP CORNER...` | the channel bench at another largest time step |
| `records/offset/run.sh` | the isolating runs of the cores' own quadrature offset |
| `make cputime` | CPU time of one channel run and one trim bench at tt, ss_hot and ff_cold (a benchmark, not a test) |
| `make layout` | draws the mixer cores (`build/gds/iq_mixer_core.gds`) and their picture `doc/iq_mixer_core.png` |
| `make crossings` | the crossing runs outside CI (`JOBS=2`, `BENCHES="..."` and `CASES="..."` to narrow them), logs in `build/crossings` |
| `make lock` | compares the project's copy of the locked limits with the shared lock |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last sign-off in `build/signoff` (`SIGNOFF_DIR=...` for another) |

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| `rfp`, `rfn` | input | 0 V DC outside | 30.1 GHz, -40 dBm from a 100 ohm differential source |
| `lop`, `lon` | input | 0 V DC outside | 30 GHz, 0 dBm from a 100 ohm differential source |
| `ifip`, `ifin`, `ifqp`, `ifqn` | output | near 2.05 V at tt | 100 MHz, each pin loaded by 0.5 pF |
| `trim_a0`..`trim_a2`, `trim_b0`..`trim_b2` | input | 0 or vddd | bit 2 is the MSB, from `trim_reg`, reset code 4 |
| `iref` | input | about 1.8 V | 100 uA from the bench, into the reference of a mirror whose loop is closed by two beta helpers, with 300 fF to ground |
| `vcc` | supply | 2.375 to 2.625 V | |
| `vddd` | supply | 1.08 to 1.32 V | trim bit inverters only |
| `gnd` | ground | 0 V | also the substrate |

## Bias

The bias tree takes the 100 uA reference into XQref, a mirror reference with 0.2 V of degeneration, whose loop is closed by two beta helpers on iref. One helper drives vtail for the LNA and the mixer tails and the quad base sink, and the other drives vtail_lo for the LO buffer's tails alone, so the buffer's 2xLO ripple stays off every other bias node. 300 fF on iref makes it the loop's dominant pole. The base and cascode levels are resistor and diode branches from vcc.

| Level | At tt | Feeds |
|---|---|---|
| `vtail` | 0.99 V | LNA tails, mixer tails, quad base sink |
| `vbase` | 1.31 V | LNA input pair, mixer transconductors |
| `vcas` | 2.11 V | LNA cascodes |
| `vquad` | 1.94 V | quad bases, a fixed drop below vcc |
| `vtail_lo` | 0.99 V | LO buffer tails |
| `vbase_lo` | 1.51 V | LO buffer pair, which runs at three times the input pairs' density |
| `vcas_lo` | 2.25 V | LO buffer cascodes |

The channel bench prints the least tail Vce over the LO cycle, the buffer's tail current and the 60 GHz ripple on vtail, and the `bias_step` bench steps the reference by 5 % with the whole channel as load and prints the loop's overshoot and settling. Each has a project row.

## Trim procedure

The code is chosen for each process corner at 2.5 V and 27 C without mismatch, then held at the corner's own supply and temperature and in every mismatch sample. The search measures A = B = 0 and A = B = 7, interpolates the half step (a pair with A and B one code apart) nearest the zero of the quadrature error, and measures it. The crossing of the three measured points then picks the pair, so the half step follows the sign of the residual even on a bowed code curve. That is at most three search runs and one held run at the corner's conditions, whose phase error and imbalance are the trim bench's figures.

The search runs only rank the codes, so they are short: RF at 30.5 GHz gives a 500 MHz IF, whose two cycles are recorded after 1 ns of settling, at a 1 ps step, and the two end codes run side by side. The LO quadrature does not depend on the IF. On one netlist at tt the short runs read within 0.05 deg of the full 100 MHz record at the same step, for a quarter of its CPU time (see the design failures). The held run is the channel bench itself, with its 100 MHz IF, 20 ns record and 0.2 ps step.

## Model

`nereid/model.py` predicts the channel's quadrature, gains, image rejection and noise figure at every code pair from four block runs at the corner, and the `model` bench prints them. Its equations:

- The LO at each core is the sum of the two hybrids' outputs, L_I = U+ h_A,loi(a) - U- h_B,loi(b) and L_Q = U+ h_A,loq(a) - U- h_B,loq(b). U+ and U- are the 30 GHz phasors at the buffer outputs, and h are each hybrid's port voltages over its input voltage at code a or b, with the other hybrid at code 4.
- The quadrature is arg(L_Q / L_I) plus the cores' own offset, which is the IF quadrature less the LO quadrature of the LO path run.
- Each gain is the LO path run's gain at code 4, moved along the mixer's slope by the change of that core's LO level in dB, and from 500 MHz to 100 MHz by the IF load's response.
- The image rejection of an ideal IF quadrature combiner is 10 log10((1 + g^2 + 2g cos e)/(1 + g^2 - 2g cos e)), with g the I/Q amplitude ratio and e the phase error.
- The noise figure is an estimate from `.noise`. The LNA's noise factor, from `.noise` with the mixer as its load, is added to the mixer's IF output noise with the quads at rest, referred to the 100 ohm source through the conversion gain. ngspice has no periodic noise analysis, so the switching's noise folding is not in it.

| Block run | Deck | Analysis | Gives |
|---|---|---|---|
| Hybrids | `benches/model_hybrid.sp` | AC at 30 GHz, buffer, both hybrids and the mixer as loads, each hybrid stepped through codes 0 to 7 | h for both hybrids at every code |
| LO path | `benches/model_lo.sp` | transient, buffer, both hybrids at code 4, the mixer and the LNA, RF at 30.5 GHz, 5 ns at a 0.2 ps step | U+ and U-, the cores' offset, the gains at code 4 |
| Mixer | `benches/model_mixer.sp` | transient of the mixer alone at 0.3 and 0.4 V of LO | the gain's slope against LO level for each core |
| Front end | `benches/model_rf.sp` | `.noise` at 30 GHz and 100 MHz, AC | LNA noise figure and gain, mixer IF noise, IF load at 100 and 500 MHz |

The model follows the production procedure. For each process corner it chooses the pair from the hybrid and LO path runs at 2.5 V and 27 C without mismatch, among the same half steps as the transistor search, and then evaluates that pair with the corner's own runs. The trim bench runs the hybrid and LO path blocks under the held run's own header beside it and prints `model_error_deg`, the absolute difference of the model's and the transistors' signed quadrature at the transistors' chosen pair. It leaves the model out of a mismatch sample, because each deck draws the kit's mismatch in its own instance order, so the model's blocks would hold a different sample from the channel's. In run D (commit 0b3f0ee), before this was done, the model missed the samples' quadrature by 0.02 to 1.12 deg, against 0.01 to 0.31 deg at the corners.

The cores add their own quadrature offset to the LO quadrature at the quads, -5.1 deg at ss_hot to +1.7 deg at ff_cold at code 4. `records/offset/run.sh` takes it apart by replaying each corner's pin waveforms on ideal sources: most of it is the LO buffer's second harmonic, which both hybrids pass to the quad bases as common mode, more at the near-end (loq) ports, and the rest comes from the odd harmonics, the I/Q level difference (3.5 to 5.9 deg/dB) and a coupling of the LO quadrature error through the transconductor bases that the two cores share. It depends on the LO drive, not on the cores' own corner, and it moves with the trim code by up to 2.5 deg between codes 0 and 7. The LO path run is therefore the whole channel at code 4 with a short record, and the model's own part is the code dependence of the hybrids, the gain slope, the image rejection and the noise (see the design failures). Holding the code-4 offset at every code is the model's largest approximation away from code 4.

## Trim register

`rtl/trim_reg.sv` holds the six trim bits at vddd and resets to code 4 on both hybrids. A word is six `sclk` cycles with `load` low, a2 first, then a1, a0, b2, b1 and b0, followed by one cycle with `load` high. The output register changes only on a load or a reset, so the hybrids never see the bits moving.

| Signal | Direction | Function |
|---|---|---|
| `sclk` | input | serial clock, `sdata` and `load` are sampled on its rising edge (timed at 50 MHz) |
| `sdata` | input | serial data, MSB of hybrid A first |
| `load` | input | high at one rising edge, the output register takes the shifted word and the shift register holds |
| `rst_n` | input | asynchronous, active low, both registers go to code 4 on both hybrids; release it while `sclk` is idle |
| `trim_a[2:0]`, `trim_b[2:0]` | output | the channel's trim pins, bit 2 the MSB |

The testbench `tb/trim_reg_tb.sv` checks the register against a reference model over 5000 random cycles (seed 4711), every code pair on both hybrids, loads without a shift, shifts without a load, and a reset in the middle of a shift. `tb/trim_reg_reset_tb.sv` starts from unknown registers and inputs and counts every x or z output bit during and after reset. Both run in Icarus in the `trim_logic` bench.

`flow/trim_reg/run.sh` runs the kit's stock OpenROAD flow on the register, in a 110 by 110 um die, with the platform's slow and fast Liberty as its two corners and a 5 % derate on both setup and hold in the SDC. The `trim_flow` bench reads the worst slack of both corners and the router's violations from the flow's own reports. The trim bench shifts its chosen pair through the RTL in Icarus, and the codes on the register's pins set the held channel run, so the code that the register loads is the code that the hybrids see. The register is static during the channel's record, so its bits are DC levels there.

## Simulation notes

- The channel transient runs 1 ns of settling and a 20 ns record, which holds exactly two IF cycles. The trim bits are static levels through 1 kohm, as the register holds them, so the operating point already has the banks in their final state. The phase meter resamples each IF output onto a fine uniform grid, applies a Hann window over whole IF cycles and takes phase and amplitude from the 100 MHz bin. A record that is not whole cycles, shorter than two, or garbled is refused. The LO level at the quads is the 30 GHz fundamental from the same meter.
- `reltol=1e-4` is needed for the quadrature. At the default `reltol=1e-3` the channel read 90.59 deg at tt where `reltol=1e-4` and `1e-5` read 89.53 and 89.41 deg (an earlier netlist).
- The channel bench holds the largest time step at 0.2 ps. `records/step/run.sh 0.125p tt ss_hot` reads the quadrature within 0.02 deg and the gains within 0.01 dB of it at tt and ss_hot, and `records/step/run.sh 1p tt ss_hot` reads 0.11 and 0.17 deg lower.
- Every coil is a lumped model with Q 12 at 30 GHz, since the kit has no inductor model. Every bare R element in `spice/` is such a coil's loss, which `make crossings` scales for its coil Q runs.
- The mixer cores' LO, RF, IF and emitter nets are extracted, with capacitance only. Outside the core the schematics keep estimated wire loads (20 um of LO route from each hybrid port to the core's edge).

## Run time

One channel run with the extracted cores took 290 s of user CPU at tt at its 0.2 ps step with the split bias (`/usr/bin/time` around `signoff sim signoff/nereid.toml channel --corner tt -j 1`, at a load of about 13 on the 8-core machine), where the netlist with the shared bias took 431 s. The device models take most of it (PSP103, r3_cmc and the HBT models), not the matrix solve. That is about three times the plan's 90 s, which is listed as open.

The trim bench runs its three search runs as 5 ns records at a 1 ps step, two of them side by side, and then the held run with the bench's own 20 ns record and 0.2 ps step, beside the model's hybrid and LO path blocks. The model bench runs six blocks side by side, the bias step bench takes about 25 s a corner, and the trim register's flow takes about a minute. Run F, the whole CI on a clean clone, took 1217 s on 8 cores against the 30 minute aim (run E on commit 7ea6d76 took 1160 s). It has not been timed on a 2-core machine, where we would expect well over an hour.

## Mixer core layout

![iq_mixer_core](doc/iq_mixer_core.png)

`layout/iq_mixer_core.py` draws both cores in one cell of 109.9 by 81.05 um from the kit's npn13G2 and rppd cells, with no router. From top to bottom:

- the vcc track and the four 300 ohm IF loads (RLIP, RLQP, RLQN, RLIN) between dummy resistors;
- the quad row, dummy, XQ3, XQ4, XQ9, XQ10, XQ11, XQ12, XQ5, XQ6, dummy, so the I and Q pairs run I, Q, Q, I;
- a shielded band of the four emitter nets in the order emip, emqp, emqn, emin, labelled in the top cell for the channel's peak-Vce probes. Each collector wire and quad drop ends at its own track, and the shields stand 1.5 um off, which holds each emitter net to 26 to 30 fF;
- the LO band, whose four Metal3 tracks are equal in length and leave on the left edge;
- two rows of transconductor units, each column two units of one device, in the order XQ1 XQ7 XQ8 XQ2 XQ2 XQ8 XQ7 XQ1 twice between dummy columns, so every device's centroid lies at the array's centre;
- the RF band and the tail band.

Every LO, RF, IF and tail track has a ground shield on both sides. The extracted LO nets are 13.89 to 13.97 fF, within 0.08 fF of each other. `signoff/iq_mixer_core.toml` (kind analog) holds the drawn core to DRC, LVS and the row `core_gain_match`, which the bench `core_match` measures on the extracted core alone with equal LO on both cores.

## Planted faults

Each is a patch applied to a copy of the project by `signoff run`, and must make a passing check fail.

| Fault | Patch | Caught by |
|---|---|---|
| `fault_lna_match` | `tests/faults/lna_match.patch`, LNA degeneration coils at 6.2 pH in place of 62 pH | row `input_match` on `lna_sp` |
| `fault_layout_lo_swap` | `tests/faults/layout_lo_swap.patch`, the layout script exchanges the Q core's LO wires | LVS of `iq_mixer_core` |
| `fault_trim_bank` | `tests/faults/trim_bank.patch`, the bit 1 capacitors of cell 2's bank drawn at the MSB's size | row `trim_step_evenness` on `hybrid_ac`; it also moves the model's image rejection |
| `fault_trim_reg_order` | `tests/faults/trim_reg_order.patch`, the shift register moves the other way, so every word loads bit-reversed | row `logic_bench` on `trim_logic` |

A slip of the coils to 26 pH (two digits exchanged) was tried first. It still meets the row, at -10.04 dB at ss_hot against -10 dB, so the check is right to pass it, and the 6.2 pH slip was taken instead.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `iq_mixer` and `nereid_rx` are the included upper levels |
| `layout/` | the KLayout script that draws `iq_mixer_core` |
| `rtl/`, `tb/` | the trim register and its Icarus testbenches |
| `flow/` | the OpenROAD flow set-up of the trim register and the script that runs it |
| `benches/` | ngspice testbenches |
| `nereid/` | the hybrid calculator, the phase meter, the channel post-processing, the trim search, the model, the trim register's and flow's bench scripts and the datasheet writer |
| `signoff/` | the sign-off configurations (`nereid`, kind models, and `iq_mixer_core`, kind analog), the locked limits and the pending list |
| `crossings/` | the crossing corners and the script behind `make crossings` |
| `records/` | scripts and decks of the recorded runs outside CI: the split bias before and after, the time step, the re-centring variants and the cores' offset |
| `tests/` | pytest, with `tests/cases/` for the project's own inputs, `tests/fixtures/` for figures typed in from elsewhere and `tests/faults/` for the planted faults |
| `doc/` | the datasheet and its plots, the design review table, the design failure notes, the crossing runs and the layout picture |
