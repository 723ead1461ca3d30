# nereid-mix

nereid-mix is a 30 GHz I/Q downconversion channel on IHP SG13G2 for a Ka-band radar sensor. A differential cascode LNA drives two double-balanced Gilbert mixers. The LO is buffered by a cascoded differential pair, and each side of the buffer drives a four-cell trans-directional (TRD) coupled-line hybrid. Hybrid A on LO+ gives 0 and 90 degrees, hybrid B on LO- gives 180 and 270 degrees, so the quadrature is set by passive hybrids and not by a coupled oscillator. A 3-bit capacitor bank on every Cs of each hybrid trims the residual phase error. The channel runs from 2.5 V and draws its bias from one 100 uA reference current. The LO buffer has bias levels of its own (base, cascode and a tail level from a second beta helper), so its 2xLO ripple stays off the bias of the LNA and the mixers, and every tail current source keeps at least 0.2 V of Vce at the lowest point of the LO cycle.

The LO buffer's hard-switched pair puts out a square-wave current, so each output carries series traps at 60, 90 and 150 GHz. Without them its second harmonic reaches the quad bases as common mode and its third and fifth reach the hybrids' near-end (loq) ports at two to three times the far-end level, and each moves the Q quads' zero crossings against the I quads'. Each hybrid's isolated port is terminated at 122 ohm rather than 50 ohm. The coils' loss makes the quadrature follow the electrical length, which the MIM corner sets, and the reflected through wave opposes that, so the LO quadrature at the quads moves by about 1 deg over the passive corners instead of 3.5 deg. The hybrid's coils and fixed Cs sit 5 % below the coupler's design values, which puts the peak of its I/Q split near the slow MIM corner. The MIM corner then opposes the output terminations' rppd corner instead of adding to it, and the Q level at the quads stays within -0.20 to +0.12 dB of the I level at code 4 over the four corners, so the mixer cores, which turn split into IF phase at 3 to 6 deg/dB, add at most 0.5 deg of their own. The I and Q mixer cores are drawn together as one common-centroid array from the kit's npn13G2 and rppd cells, and every bench simulates their extraction. The LNA's common mode is stable only with that extraction. With the cores' schematic the channel oscillates in common mode at -40 C. Each transconductor is eight Nx=1 units and each tail ten, because the kit draws one mismatch per device instance whatever its size.

```
 rfp,rfn ──► lna ──────────────┬──────────────► iq_mixer (I core) ──► ifip,ifin
                               └──────────────► iq_mixer (Q core) ──► ifqp,ifqn
 lop,lon ──► lo_buffer ─ LO+ ─► trd_hybrid A ─ loi ─► I LO+    loq ─► Q LO+
                       ─ LO- ─► trd_hybrid B ─ loi ─► I LO-    loq ─► Q LO-
 iref ──► bias_tree ──► lna, mixer tails, quad base bias
                    └─► lo_buffer (vbase_lo, vcas_lo, vtail_lo)
 trim_a[2:0] ──► hybrid A bank      trim_b[2:0] ──► hybrid B bank
```

The trim banks are antisymmetric: the banks of cells 1 and 3 take the trim bits and those of cells 2 and 4 take their complements. The total Cs stays constant, so each code step moves the quadrature by about 1.1 degrees with little change of the split. The end cells' banks are 0.54 of the inner cells' and the MSB switches widest, because the on switches' loss moves the split when they are hot. Cells 3 and 4 carry the same few fF less in every bit than cells 2 and 1, which keeps the total Cs and holds the split over the code flat at the fast corners.

## Results

The figures at code 4 come from the channel bench in run L, the whole CI on a clean clone of commit f1a7292 (`.ci/run` with an empty HOME, 1406 s on 8 cores, SIGNOFF PASS for both configurations). "Layout" means a simulation of the extracted mixer cores with the rest of the channel as schematics.

At the reset code 4 on both hybrids:

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|
| Quadrature, Q lag behind I | 90.10 deg | 90.32 deg | 89.47 deg | 88.32 deg | 45 to 135 deg | layout |
| LO quadrature at the quad bases, Q lead over I at 30 GHz | 89.62 deg | 90.62 deg | 89.77 deg | 88.43 deg | | layout |
| Cores' own offset, IF less LO quadrature | +0.48 deg | -0.29 deg | -0.30 deg | -0.11 deg | +/-1 deg (project row) | layout |
| Conversion gain, I / Q | 27.24 / 27.23 dB | 22.43 / 22.40 dB | 28.56 / 28.53 dB | 30.90 / 30.94 dB | at least 14 dB | layout |
| I/Q amplitude imbalance | 0.00 dB | 0.02 dB | 0.04 dB | 0.04 dB | reported only before trim | layout |
| LO fundamental at the I / Q quads | 0.297 / 0.300 V | 0.294 / 0.287 V | 0.297 / 0.292 V | 0.286 / 0.290 V | | layout |
| 60 GHz common mode, buffer outputs / I quads / Q quads | 2.7 / 2.8 / 2.4 mV | 9.3 / 9.7 / 13.2 mV | 9.4 / 9.6 / 12.6 mV | 3.8 / 3.2 / 3.5 mV | | layout |
| Largest forward base-collector voltage, buffer pair and quads | 0.189 V | 0.099 V | 0.336 V | 0.170 V | at most 0.4 V (project row) | layout |
| Least tail Vce over the LO cycle, LNA, buffer and mixers | 0.334 V | 0.225 V | 0.235 V | 0.382 V | at least 0.2 V (project row) | layout |
| LO buffer tail current | 11.90 mA | 11.87 mA | 11.73 mA | 11.94 mA | 11.4 to 12.6 mA (project row) | layout |
| Supply power | 65.2 mW | 61.3 mW | 60.6 mW | 69.2 mW | at most 82 mW at tt | layout |
| Peak Vce, devices whose base cannot sink | 1.21 V | 1.28 V | 1.15 V | 1.21 V | at most 1.4 V (project row) | layout |

Code 4 reads within 0.11 deg of 90 deg at tt, and the IF quadrature at code 4 stays within 1.8 deg of tt at the four corners. The traps took the 60 GHz common mode at the buffer outputs from 43 to 53 mV down to 3 to 9 mV (`records/traps/run.sh`), and the hybrid's split, now held against the MIM corner, keeps the cores' own offset within 0.5 deg. After trim, run L reads at most 0.59 deg of phase error at the corners (ff_cold) and 1.56 deg in the worst of the 10 mismatch samples at tt, with at most 0.19 dB of imbalance, and the mixer's LO slope between 0.2 and 0.28 V at the quad pins reads 0.2242 dB/dB at ss_hot against 0.25. `doc/datasheet.md` holds every row of run L.

Outside CI, the crossing runs and `make room` on the same netlist (`doc/crossings.md`) find the cores' offset within 0.25 deg at three crossings and -1.00 deg with fast HBTs and slow passives at -40 C, where the IF quadrature at code 4 reads 3.18 deg below tt (listed in `signoff/pending`). 90 deg lies inside codes (0, 0) to (7, 7) at every corner and crossing with at least 1.62 deg to spare at each end, and the LO buffer carries 11.73 to 12.09 mA everywhere that was run. The split fix rests on the MIM and resistor corners moving together. With the two apart the cores' offset reads -2.09 to +1.01 deg, and with fast, cold HBTs, slow resistors and fast MIMs the IF quadrature at code 4 reads 85.93 deg with only 0.98 deg of room above 90 deg (listed in `signoff/pending`).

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
| `records/traps/run.sh` | the LO path and the buffer's output impedance for each set of harmonic traps |
| `records/passives/run.sh` | the isolating runs of the LO quadrature's passive-corner spread (families, element groups and coils) in hybrid_ac |
| `records/faults/run.sh PATCH [CORNER]` | the model bench with and without a planted fault, side by side, with both sets of figures |
| `make room` | the channel at codes (0, 0) and (7, 7) at every corner's and crossing's own supply and temperature, with the room left for a calibration at each end (`ROOM_CASES="..."` to narrow them) |
| `make cputime` | CPU time of one channel run and one trim bench at tt, ss_hot and ff_cold (a benchmark, not a test) |
| `make layout` | draws the mixer cores (`build/gds/iq_mixer_core.gds`) and their picture `doc/iq_mixer_core.png` |
| `make crossings` | the crossing runs outside CI (`JOBS=2`, `BENCHES="..."` and `CASES="..."` to narrow them), logs in `build/crossings` |
| `make lock` | compares the project's copy of the locked limits with the shared lock |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last sign-off in `build/signoff` (`SIGNOFF_DIR=...` for another) |

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| `rfp`, `rfn` | input | 0 V DC outside | 30.1 GHz, -40 dBm from a 100 ohm differential source, each pin through 50 ohm to ground (25 ohm common mode). A source that shorts the common mode, such as a centre-tapped balun, makes the LNA oscillate in common mode. |
| `lop`, `lon` | input | 0 V DC outside | 30 GHz, 0 dBm from a 100 ohm differential source |
| `ifip`, `ifin`, `ifqp`, `ifqn` | output | near 2.05 V at tt | 100 MHz, each pin loaded by 0.5 pF |
| `trim_a0`..`trim_a2`, `trim_b0`..`trim_b2` | input | 0 or vddd | bit 2 is the MSB, from `trim_reg`, reset code 4 |
| `iref` | input | about 1.8 V | 100 uA from the bench, into the reference of a mirror whose loop is closed by two beta helpers, with 300 fF to ground |
| `vcc` | supply | 2.375 to 2.625 V | |
| `vddd` | supply | 1.08 to 1.32 V | trim bit inverters only |
| `gnd` | ground | 0 V | also the substrate |

## Bias

The bias tree takes the 100 uA reference into XQref, a cascoded mirror reference whose loop is closed by two beta helpers on iref. One helper drives vtail for the LNA and the mixer tails and the quad base sink, and the other drives vtail_lo for the LO buffer's tails alone, so the buffer's 2xLO ripple stays off every other bias node. 300 fF on iref makes it the loop's dominant pole. Every tail degeneration, and the reference's own, is built from one rppd unit (3 by 3 um), in series or as one resistor several units wide at the unit's length, so head and sheet resistance scale together. The LNA and mixer tails run at the reference's density, and the buffer's tails, at three times it, take the step from the emitter ratio of their own helper. The base and cascode levels are resistor and diode branches from vcc.

| Level | At tt | Feeds |
|---|---|---|
| `vtail` | 0.93 V | LNA tails, mixer tails, quad base sink |
| `vbase` | 1.31 V | LNA input pair, mixer transconductors |
| `vcas` | 2.11 V | LNA cascodes |
| `vquad` | 1.94 V | quad bases, a fixed drop below vcc |
| `vtail_lo` | 0.97 V | LO buffer tails |
| `vbase_lo` | 1.44 V | LO buffer pair |
| `vcas_lo` | 2.45 V | LO buffer cascodes, within a Vbe of vcc so that the pair's base-collector junction stays under 0.35 V forward at the LO peak |

The levels come from the `bias_step` bench at tt before its step (`signoff sim signoff/nereid.toml bias_step --corner tt`). The channel bench prints the least tail Vce over the LO cycle, the largest forward base-collector voltage of the buffer pair and the quads, the buffer's tail current and the 60 GHz ripple on vtail, and the `bias_step` bench steps the reference by 5 % with the whole channel as load and prints the overshoot, the loop nodes' settling and vquad's apart. Each has a project row.

## Trim procedure

The code is chosen for each process corner at 2.5 V and 27 C without mismatch, then held at the corner's own supply and temperature and in every mismatch sample. The search measures A = B = 0 and A = B = 7, interpolates the half step (a pair with A and B one code apart) nearest the zero of the quadrature error, and measures it. The crossing of the three measured points then picks the pair, so the half step follows the sign of the residual even on a bowed code curve. That is at most three search runs and one held run at the corner's conditions, whose phase error and imbalance are the trim bench's figures.

The search runs only rank the codes, so they are short: RF at 30.5 GHz gives a 500 MHz IF, whose two cycles are recorded after 1 ns of settling, at a 1 ps step, and the two end codes run side by side. The LO quadrature does not depend on the IF. On one netlist at tt the short runs read within 0.05 deg of the full 100 MHz record at the same step, for a quarter of its CPU time (see the design failures). The held run is the channel bench itself, with its 100 MHz IF, 20 ns record and 0.4 ps step.

## Model

`nereid/model.py` predicts the channel's quadrature, gains, image rejection and noise figure at every code pair from block runs at the corner, and the `model` bench prints them. No block run holds the whole channel. The LO path runs without the RF path, and the cores see the LO path only through the waveforms at their pins, which a second run replays on ideal sources with the LNA in front. Its equations:

- The LO at each core is the sum of the two hybrids' outputs, L_I = U+ h_A,loi(a) - U- h_B,loi(b) and L_Q = U+ h_A,loq(a) - U- h_B,loq(b). U+ and U- are the 30 GHz phasors at the buffer outputs, each at its own hybrid's code, and h are each hybrid's port voltages over its input voltage at code a or b, with the other hybrid at code 4.
- The AC run holds the quads at balance, and its transfers read the LO quadrature 0.43, 0.63 and 0.78 deg above the LO drive run's pins at codes 0, 4 and 7 at tt, and 0.15 to 0.80 deg over the four corners (`ac_lo_error_deg_c0` to `_c7` of the model bench in run L). Each core's L is therefore scaled by the ratio of the LO drive run's pin fundamental to the AC value.
- The quadrature is arg(L_Q / L_I) plus the cores' own offset, the cores run's IF quadrature less the LO quadrature at its pins.
- Terms that move with the code come from runs at codes 0, 4 and 7 on both hybrids. U+ and U- are taken between those codes at their own hybrid's code, and the scale ratios and the cores' offset in A + B, the half-step count of the search.
- Each gain is the cores run's gain at code 4, moved along the mixer's slope by the change of that core's LO level in dB, and from 500 MHz to 100 MHz by the IF load's response.
- The image rejection of an ideal IF quadrature combiner is 10 log10((1 + g^2 + 2g cos e)/(1 + g^2 - 2g cos e)), with g the I/Q amplitude ratio and e the phase error.
- The noise figure is an estimate from `.noise`. The LNA's noise factor, from `.noise` with the mixer as its load, is added to the mixer's IF output noise with the quads at rest, referred to the 100 ohm source through the conversion gain. ngspice has no periodic noise analysis, so the switching's noise folding is not in it.

| Block run | Deck | Analysis | Gives |
|---|---|---|---|
| Hybrids | `benches/model_hybrid.sp` | AC at 30 GHz, buffer, both hybrids and the mixer as loads, each hybrid stepped through codes 0 to 7 | h for both hybrids at every code |
| LO drive | `benches/model_lo.sp` | transient, buffer into both hybrids with the mixer as load and no RF, codes 0, 4 and 7 on both hybrids, 2 ns at a 0.4 ps step | U+ and U-, each pin's DC and first five harmonics |
| Cores | `benches/model_cores.sp` | transient, LNA and mixer with RF at 30.5 GHz, each LO pin held at the LO drive run's waveform, the same three codes, 5 ns at a 0.4 ps step | the cores' offset and the gains |
| Mixer | `benches/model_mixer.sp` | transient of the mixer alone at 0.3 and 0.4 V of LO | the gain's slope against LO level for each core |
| Front end | `benches/model_rf.sp` | `.noise` at 30 GHz and 100 MHz, AC | LNA noise figure and gain, mixer IF noise, IF load at 100 and 500 MHz |

The model follows the production procedure. For each process corner it chooses the pair from the hybrid, LO drive and cores runs at 2.5 V and 27 C without mismatch, among the same half steps as the transistor search, and then evaluates that pair with the corner's own runs.

The trim bench runs the same blocks beside its channel runs and judges the model twice. Under the search's header it prints the model's quadrature at each of the search's own runs (`model_low_deg`, `model_mid_deg` and `model_high_deg` beside `search_low_deg` and the others) and the worst difference, `model_search_error_deg`, which the project row `model_search_agreement` holds to 1 deg. Under the held run's header it prints `model_error_deg` at the transistors' chosen pair (row `model_agreement`) and `model_image_rejection_db`, the model's image rejection at that pair, beside the model bench's own at its own pair. It also prints the model's own choice (`model_code_a`, `model_code_b`). The model is left out of a mismatch sample, because each deck draws the kit's mismatch in its own instance order, so the model's blocks would hold a different sample from the channel's. In run D (commit 0b3f0ee), before this was done, the model missed the samples' quadrature by 0.02 to 1.12 deg, against 0.01 to 0.31 deg at the corners.

The cores add their own quadrature offset to the LO quadrature at the quads. With the split bias and before the harmonic traps it read -5.1 deg at ss_hot to +1.7 deg at ff_cold at code 4. `records/offset/run.sh` takes it apart by replaying each corner's pin waveforms on ideal sources: most of it was the LO buffer's second harmonic, which both hybrids pass to the quad bases as common mode, more at the near-end (loq) ports, and the rest comes from the odd harmonics, the I/Q level difference (3.5 to 5.9 deg/dB) and a coupling of the LO quadrature error through the transconductor bases that the two cores share. It depends on the LO drive, not on the cores' own corner, which is why the cores run replays the pins and why its LNA stays in front. With the traps it still moves with the code, by 0.48 to 1.61 deg between codes 0 and 7 (run L, `core_offset_deg_c0` and `_c7`: -0.37 to +1.24 deg at tt, +0.09 to -0.39 deg at ss_hot, -1.02 to +0.32 deg at ss_cold, -0.76 to +0.61 deg at ff_cold).

In run L the model and the transistors agree as follows. The search runs are at 2.5 V and 27 C with the corner's process, and the held pair at the corner's own conditions. ss_cold shares its search with ss_hot.

| Corner | Search (0, 0), transistors / model | Third search run | (7, 7) | Worst at the search's runs | Held pair | Held, transistors / model | Image rejection on the model, own pair / transistors' pair |
|---|---|---|---|---|---|---|---|
| tt | 85.02 / 84.95 deg | (4, 4): 90.18 / 90.10 deg | 93.96 / 93.88 deg | 0.075 deg | (4, 4) | 90.10 / 90.10 deg | 60.74 / 60.74 dB |
| ss_hot | 84.54 / 84.46 deg | (4, 4): 89.86 / 89.81 deg | 93.66 / 93.64 deg | 0.083 deg | (4, 4) | 90.32 / 90.37 deg | 48.65 / 48.65 dB |
| ss_cold | 84.54 / 84.46 deg | (4, 4): 89.86 / 89.81 deg | 93.66 / 93.64 deg | 0.083 deg | (4, 4) | 89.47 / 89.46 deg | 45.58 / 45.58 dB |
| ff_cold | 84.64 / 84.62 deg | (5, 5): 89.78 / 89.76 deg | 91.86 / 91.82 deg | 0.043 deg | (5, 5) | 89.41 / 89.41 deg | 45.12 / 45.12 dB |

The model chooses the transistors' pair at every corner. At the search's runs it reads 0.02 to 0.08 deg below the transistors. Most of that is the search's 1 ps step, since at tt the search's (4, 4) reads 90.18 deg where the held run of the same pair at the same conditions and a 0.4 ps step reads 90.10 deg. Two blocks at a code reproduce the channel closely because the LO path does not see the -40 dBm RF and the cores respond to the waveforms at their pins alone (`records/offset/run.sh` found the same to 0.06 deg on an earlier netlist). The half steps and codes in between, and the held runs at other supplies and temperatures, test the interpolation.

Before this split, the model's LO path run was the whole channel at code 4, so `model_agreement` compared the channel with itself wherever the trim chose code 4 (see the design failures).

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
- The channel bench holds the largest time step at 0.4 ps. `records/step/run.sh 0.125p tt ss_hot` reads the quadrature within 0.02 deg and the gains within 0.01 dB of it at tt and ss_hot, and an earlier netlist at 1 ps read 0.11 and 0.17 deg lower.
- Every coil is a lumped model with Q 12 at 30 GHz, since the kit has no inductor model. Every bare R element in `spice/` is such a coil's loss, which `make crossings` scales for its coil Q runs.
- The mixer cores' LO, RF, IF and emitter nets are extracted, with capacitance only. Outside the core the schematics keep estimated wire loads (20 um of LO route from each hybrid port to the core's edge).

## Run time

One channel run with the extracted cores takes 222 s of user CPU at tt at its 0.4 ps step, and the trim bench with the model's blocks beside it 684 s in 338 s of wall time (`make cputime CPU_CORNERS=tt` on commit 076080c). The device models take most of it (PSP103, r3_cmc and the HBT models), not the matrix solve. That is still well over the plan's 90 s, which is listed as open. The traps and the unit tails had taken one channel run to 378 s at the 0.2 ps step, and the landed CI of commit c88deba to 5091 s. Tail degenerations as one rppd several units wide, ten Nx=3 mixer tail units in place of thirty Nx=1, and the 0.4 ps step brought it back (see the design failures).

The trim bench runs its three search runs as 5 ns records at a 1 ps step, two of them side by side, and then the held run with the bench's own 20 ns record and 0.4 ps step, with the model's blocks for both headers two at a time beside them. The model bench runs its seventeen block runs three at a time, the bias step bench takes about 25 s a corner, and the trim register's flow takes about a minute. Run L, the whole CI on a clean clone of commit f1a7292, took 1406 s on 8 cores against the 30 minute aim. It has not been timed on a 2-core machine, where we would expect well over an hour.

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
| `fault_trim_bank` | `tests/faults/trim_bank.patch`, the bit 1 capacitors of cell 2's bank drawn at the MSB's size | row `trim_step_evenness` on `hybrid_ac`; it also moves the model's image rejection at tt from 60.74 to 47.20 dB, and its choice from (4, 4) to (6, 5) (`records/faults/run.sh tests/faults/trim_bank.patch tt` on commit d864fcd) |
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
| `records/` | scripts and decks of the recorded runs outside CI: the split bias before and after, the time step, the re-centring variants, the cores' offset, the traps, the passive families, the cores' AM-PM and the model with a planted fault |
| `tests/` | pytest, with `tests/cases/` for the project's own inputs, `tests/fixtures/` for figures typed in from elsewhere and `tests/faults/` for the planted faults |
| `doc/` | the datasheet and its plots, the design review table, the design failure notes, the crossing runs and the layout picture |
