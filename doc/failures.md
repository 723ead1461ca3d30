# Design failures

Each entry is a failure met while building the channel, with its cause and the fix that was taken.

## Bias tree

- **Tails in soft saturation.** The first bias tree put vbase only 0.05 to 0.15 V above vtail, so the LNA, LO buffer and mixer tails ran at 0.06 to 0.14 V of Vce and the core currents followed vbase rather than the mirror (5.3 mA instead of 6 mA in the LNA at ss_hot). Cause: the vbase diode branch was sized for one Vbe plus 0.28 V at 300 uA with a 0.84 kohm source impedance, and the input pairs' base current pulled it down a further 40 mV. Fix: 500 uA in the branch and 0.36 V above the diode, which raises vbase by 0.1 V and lowers its impedance to about 0.6 kohm. vcas was raised by the same 0.1 V so that the LNA's lower pair keeps 0.7 V of Vce. This fixed the mixer tails at tt only. It was checked at tt and never at the slow corners, and the LO buffer, whose pair runs at three times the input pairs' density from the same vbase, stayed saturated (next entry).
- **LO buffer tails saturated on the shared bias.** `records/bias_split/run.sh`, which runs this tree's channel bench on the netlist of commit 16a5d3a, read the least tail Vce over the LO cycle at 0.058 V at ss_hot, 0.062 V at ss_cold, 0.110 V at tt and 0.180 V at ff_cold, in every case in the buffer's tails, whose base-collector junctions were forward, with the LNA's and the mixers' tails at 0.10 to 0.25 V. The buffer's tail current read 10.64 mA at ss_hot against 12 mA. Its tail node swung at 60 GHz, and through the tails' base-collector capacitance and forward current 10.6 to 13.3 mV (peak, 60 GHz) of that ripple reached the shared vtail, so both mixer tails were modulated at 2 fLO with one phase, which turns I and Q apart. Cause: the buffer pair takes its base level from vbase, which is set for the input pairs' density, and its tails shared vtail with every other tail. Fix: the buffer has a base level, a cascode level and a tail level of its own (a second beta helper on iref), vbase and vcas are 0.1 V higher, and vquad 0.08 V higher, so the mixers' transconductors keep their Vce. The channel bench now prints the least tail Vce over the LO cycle (`tail_vce_min_v`, at least 0.23 V at the corners, at ss_cold), the buffer's tail current (11.8 to 12.3 mA) and the 60 GHz ripple on vtail (under 0.1 mV), each held by a project row. Before and after, from the channel bench at code 4 (before: `records/bias_split/run.sh`; after: `signoff sim signoff/nereid.toml channel --corner CORNER --samples 0` on commit 37617ff, before the trim range was re-centred):

  | Corner | IF quadrature, shared | IF quadrature, split | LO quadrature at the quads, shared / split | Cores' offset, shared / split |
  |---|---|---|---|---|
  | tt | 90.53 deg | 93.68 deg | 94.37 / 94.33 deg | -3.83 / -0.65 deg |
  | ss_hot | 91.98 deg | 93.12 deg | 98.07 / 98.07 deg | -6.09 / -4.95 deg |
  | ss_cold | 90.15 deg | 93.67 deg | 97.69 / 97.66 deg | -7.54 / -3.99 deg |
  | ff_cold | 89.69 deg | 92.07 deg | 90.78 / 90.76 deg | -1.09 / +1.32 deg |

  The slow process now moves by 0.55 deg between cold and hot, where it moved by 1.83 deg on the shared bias, which the trim chosen at 27 C could not follow. The hybrids' quadrature at the quads did not move, so the whole change is in the cores' offset.
- **The beta helper loop rang.** The helper XQhelp is an emitter follower inside a loop with the reference XQref, and it drives every tail base in the channel. After a 5 % step of the reference (`bias_step`), iref overshot by 145 to 171 % and vtail by 50 to 70 %, ringing at 1.5 to 2.7 GHz with a damping ratio of about 0.11 to 0.19. Cause: the loop's unity gain (about 2.6 GHz by hand, with only the devices' capacitance at iref) sat above the pole of the helper's emitter, its 1/gm against the tail bases and the decoupling. Fix: 300 fF from iref to ground, which makes iref the dominant pole, so the overshoot is under 1 % at the corners and under 2.4 % at the crossings, and every loop node settles within 3.3 ns except vquad (31 ns, without overshoot). The project rows `bias_loop_overshoot` (25 %) and `bias_settling` (40 ns) hold it.

## LNA

- **Figures printed after a later analysis were lost.** Values computed after `sp` were echoed after the following `ac` run and gave "no such variable". Fix: echo them before the next analysis.
- **`.noise` refused under KLU.** ngspice stops with "Noise simulation is not (yet) supported with 'option KLU'". Fix: `.options sparse` in the noise deck.
- **Source resistor noise at the wrong temperature.** The instance parameter `temp=` on a resistor shifts its noise temperature by 27 K. Fix: the source resistors are noiseless and the 290 K source noise is added in the noise figure formula.
- **Tail current too high.** A 36 ohm tail resistor gave 7.4 mA. Fix: 53 ohm.

## LO buffer and mixers

- **Dead operating point.** The LO pins were first terminated in 50 ohm to ground at DC, which pulled the quad bases low and left an operating point with no current (a NaN warning from the temperature limiter). Fix: the quads are driven through a MIM, as the hybrid's output coupling capacitor does in the channel.
- **Low core current.** Tail Nx=4 with Nx=2 transconductors gave 2.5 mA per core instead of 3 mA, with the tail node at 0.23 V. Fix: tail Nx=10 and transconductors Nx=4; the root cause was the bias tree's low vbase (above).
- **LO slope too steep.** Quads at Nx=1 gave 0.38 dB per dB of LO at tt and 0.46 at ss_hot, against 0.25. Fix: quads at Nx=2.
- **Buffer output far too large.** A series-C L-match gave 0.66 V into 50 ohm and collector peaks of 3.8 V. Fix: drive the hybrid from the collector and set the level with a 340 ohm shunt rppd.
- **Short rppd values off.** The head resistance of about 66 ohm um / w makes short resistors well above their sheet-only value (145 ohm instead of 126 ohm). Fix: every resistor value in the mixer and buffer was measured in a scratch deck.
- **Control-block traps.** `linearize` opens a new plot, so vectors computed before it are lost, and there is no `atan2`. Fix: compute after `linearize`, and take phases with `ph()`.

## Hybrid

- **Route load in series.** The 10 fF route load was first placed in series with the port instead of to ground, which cost 9 dB of LO level. Fix: tie it to ground.
- **Floating node at ss_hot.** A stand-in load with a node between two coupling capacitors failed its operating point ("timestep too small"). The real `iq_mixer` biases the quad bases on its pins, so the node does not exist in the channel. A pin resistor inside the hybrid was tried and removed, because it would have pulled vquad down.
- **Trim range off centre with the extracted cores.** With the drawn cores, code 4 read 88.1 deg at tt and 84.8 deg at ff_cold, and the code span reaches about 5.4 deg down but only 3.7 deg up, so ff_cold needed nearly all of it. Fix: the same fixed Cs in every cell, where cells 2 and 4 had carried 7.6 fF more. Code 4 then reads 90.2 deg at tt, 86.1 deg at ff_cold and 94.4 deg at ss_hot.
- **Trim range off centre after the bias split.** With the buffer on its own bias the cores' offset moved by up to 3.6 deg, and code 4 read 93.68 deg at tt in the channel. After the re-centring below, the trim searches at 2.5 V and 27 C choose half steps 3 (coils of Q 9 at ss_hot) to 11 (slow HBTs with fast passives), and tt reads 91.91 deg at code 4 (`make crossings`, `make trim`, the channel bench). The re-centring moved the code curve by about 1.5 codes at every corner (hybrid_ac below), so before it the choices would have lain about three half steps lower, at half step 0 for the Q 9 coils. The slow-HBT, fast-passive case sits about three codes above tt's choice, so with code 4 at 90 deg at tt it would want code 7. Fix: cell 2 of each hybrid carries 5.9 fF more fixed Cs and cell 3 5.9 fF less, which moves the code curve down by about 1.5 codes. `records/recentre/run.sh` runs hybrid_ac for the variants tried, at the four corners and the four crossing corners:

  | Variant (fixed Cs of cells 1 to 4) | Code 4 at tt | Largest split change | Largest step ratio |
  |---|---|---|---|
  | before (103.8, 100.0, 101.0, 123.0 fF) | 94.42 deg | 0.21 dB (ss_hot) | 1.19 (ss_hot) |
  | every cell in proportion to its bank (99.9, 107.2, 93.8, 126.9 fF) | 91.60 deg | 0.27 dB (ff_cold) | 1.15 |
  | end cells only (95.8, 100.0, 101.0, 131.0 fF) | 93.07 deg | 0.30 dB (ff_cold) | 1.13 |
  | inner cells only, 19 fF apart (103.8, 110.0, 91.0, 123.0 fF) | 91.40 deg | 0.22 dB (ff_cold) | 1.16 |
  | chosen, inner cells 10.8 fF apart (103.8, 105.9, 95.1, 123.0 fF) | 92.63 deg | 0.19 dB (ff_cold) | 1.16 |

  Moving the inner cells shifts the fast-passive corners by slightly more codes than the slow ones and keeps the split change lowest. The chosen shift puts the choices at half steps 3 to 11 of the 2 to 12 that codes 1 to 6 allow. Code 4 then reads 91.91 deg at tt in the channel, not within 1 deg of 90 deg. Moving it there would leave the slow-HBT, fast-passive crossing at half step 12 or 13, so code 4 at tt is listed as open.
- **Even-mode load above its allowance.** The first bank was sized for 17 fF of even-mode load a line and cell, but at 30 GHz it reads 18.3 fF, because the capacitance of the rppd bias resistors at the switch nodes was left out of the sum. Fix: the bank's budget counts the bias resistors' capacitance.
- **Channel code not set from the command line.** `signoff sim ... --at code_a=7` left the channel deck at code 4, because the deck fixes the code on its own `.param` line. Fix: scratch runs rewrite that line, as the trim bench does.
- **A vector named `ge` fails.** ngspice reads `ge` in a `let` expression as the comparison operator. Fix: other vector names.
- **Uneven steps and a moving split at ss_hot and ss_cold.** With equal banks in every cell, hybrid_ac read a step ratio of 1.42 and a split change of 0.44 dB at ss_hot. About 0.23 dB of that came from the on switches, whose Q falls to 8 or 9 when hot, so the pattern of their loss between cells 1, 3 and 2, 4 moves the split to first order; the rest comes from the capacitance change itself, because the real ports break the ladder's symmetry. Fix: wider MSB switches (about 1.2 um of width per fF of MIM), the end cells' banks at 0.54 of the inner ones, and the fixed Cs set cell by cell. Step ratio at most 1.18 and split change at most 0.21 dB at the four corners.
- **Half end banks lost the reach.** A bank with half banks in the end cells met both rows but read only 84.6 deg at code 7 in the channel at ff_cold. Its split fell with the code there, and the channel turned split into IF phase at about 7 deg per dB at ff_cold (the level alone gives 3.5 to 5.9 deg/dB, see the Model section), so the hybrid's quadrature alone did not predict the channel. Fix: cell 4 carries 19 fF more fixed Cs than cell 1, which lifts the split at ff_cold and narrows the corner spread by 1.5 deg.
- **Unequal end banks failed the ladder test.** A bank with different banks in cells 1 and 4 met the rows and the reach, but switching it alike in all cells moved the ladder's quadrature almost as far as the trim itself. The ladder's sensitivities are mirror-odd, so symmetric switching stays small only with equal banks in cells 1 and 4 and in cells 2 and 3. Fix: mirrored banks.
- **Bit inverter outputs are not AC ground.** Treating them as ground in a bank model moved the quadrature by 0.27 deg and the split by 0.06 dB. Fix: the model includes the inverters' output admittance.
- **Port admittances wrong through large coupling capacitors.** Characterisation decks that drove each port through a 1 F capacitor gave admittances up to 10 % off. Fix: drive each port with a voltage source at its DC level.
- **`compose ... values` misreads a leading minus sign.** Fix: the bench offsets each entry by 1000 and subtracts it afterwards.
- **Paper's Table 1 not matched at K = -3 dB.** The table's Ze 89.4 ohm and Cs 201.5 fF come out only with k = 1/sqrt(2), the exact half-power point (K = -3.0103 dB). Fix: the calculator takes K as given, and the test passes -3.0103 dB for the paper's case.

## Channel

- **Peak Vce measures failed.** `meas tran ... max v(a,b)` in a control block reads `v(a,b)` as a vector name and finds none. Fix: form each difference with `let` first and measure the vector.
- **Quadrature 1.06 degrees off at the default tolerance.** At `reltol=1e-3` the channel read 90.59 degrees at tt, against 89.53 at `reltol=1e-4` and 89.41 at `reltol=1e-5`. With `reltol=1e-3` and a 0.25 ps largest step it read 89.47, so the error is the time step that the default tolerance allows, not the Newton tolerance. Fix: every bench runs at `reltol=1e-4`, which is within about 0.12 degree of the finer runs; a 0.5 ps largest step at `reltol=1e-4` moved the result by under 0.01 degree.
- **Quadrature read 0.11 degree off at a 1 ps step.** On an earlier netlist the IF quadrature at a 1 ps largest step read 0.11 deg off a 0.125 ps run at ff_cold, and tighter reltol, gear and trtol=2 did not remove it. Fix: a 0.2 ps step. With the split bias, `records/step/run.sh 0.125p tt ss_hot` and `records/step/run.sh 1p tt ss_hot` read 93.70 and 93.59 deg at tt and 93.13 and 92.96 deg at ss_hot, against 93.68 and 93.12 deg at 0.2 ps. The error at 1 ps (0.11 and 0.17 deg) is about five times that at 0.2 ps, not the 25 times that a square law would give, so the earlier statement that it grows with the square of the step (1.3 deg per ps²) is withdrawn.
- **ss_hot figures drift with the step count.** At ss_hot the LO at the quads fell from 0.371 to 0.358 V between a 1 ps and a 0.07 ps step, and the gains by about 0.2 dB between 0.2 and 0.125 ps (21.24 / 21.06 dB against 21.02 / 20.85 dB), with reltol 1e-5, with gear and with self-heating off alike. It went away with the split bias (see the bias tree), so the saturated buffer tails, whose base-collector junctions turned on and off at every LO cycle, were the likeliest cause. With the buffer out of saturation, `records/step/run.sh 0.125p tt ss_hot` reads 93.13 deg and 22.49 / 22.42 dB at ss_hot, against 93.12 deg and 22.49 / 22.43 dB at the bench's 0.2 ps step, and 93.70 against 93.68 deg at tt. The operating point still reports "The temperature limiting function received NaN" once at tt and at ss_hot (not at ss_cold or ff_cold). It was earlier said to appear at ss_hot only, but the logs of the channel bench at tt and of the trim searches at tt, ss_cold and ff_cold on commit 16a5d3a showed it too. The transient that follows converges, and the 0.125 ps runs agree with it, so it is left as a warning.
- **Bit edges settled into the record.** The trim bits first rose at 100 ps through 1 kohm, and the switch nodes were still settling 5 ns later at ss_hot, which moved the quadrature by 0.2 degree. Fix: the bits are static levels, as the register holds them, so the operating point has the banks in their final state and 1 ns of settling is enough.
- **A short search record was biased.** Search runs at a 500 MHz IF (RF at 30.5 GHz, 4 ns record after 3 ns of settling) first read 88.43 degrees where the full record read 89.53 at tt, so the search used the full bench. The likely cause was the bit edges above, which were still settling during that short record. With static bits the short search agrees, so it is used again. On one netlist at tt, 2.5 V and 27 C it read 80.934 and 89.969 degrees at codes (0, 0) and (7, 6), where the full 100 MHz record at the same 1 ps step read 80.889 and 89.972, for a quarter of the CPU time.
- **Channel run over its CPU budget.** One channel run took about 270 s of CPU at tt on an idle core with the schematic cores, against the plan's 90 s. With the extracted cores and their unit devices it takes 391 s at a 1 ps step and 431 s at 0.2 ps. Not fixed; the run times are recorded in the README.
- **Trim bench timed out.** With every core busy, the trim bench at ff_cold and one mismatch sample had not finished after the 30 minutes first allowed (four channel runs of 6 to 9 minutes each under load). Fix: the bench is allowed 90 minutes; the run time itself is listed as open.
- **Ripple row not measured at tt.** `signoff sim signoff/nereid.toml channel --corner tt` left `tail_bias_ripple` unmeasured, because the ripple (0.03 mV) sits 30 times under its 1 mV row and the tool took the figure for one printed without its prefix. The bench prints it in mV. Fix: the channel bench lists `tail_bias_ripple_mv` in `as_printed`.
- **CI far over its time aim after the traps.** The landed CI run of commit c88deba took 5091 s against 1166 s for commit b71ab23. The traps, the unit tails and the unit degenerations had taken the channel from 94 to 141 HBTs and added about 55 rppd, and one channel run at tt rose to 378 s of user CPU with three runs side by side (`/usr/bin/time signoff sim signoff/nereid.toml channel --corner tt --samples 0`). Fix: each tail degeneration of six parallel rppd units is one rppd six units wide at the unit's length, so head and sheet still scale together, and the mixer tails are ten Nx=3 units instead of thirty Nx=1 (the same emitter density; from the kit's 10 % area sigma per instance and the degeneration we estimate 0.5 % of tail current mismatch instead of 0.3 %, not run). That gave 295 s at tt, 0.006 deg and 0.03 dB from the old netlist. The channel's largest step then went from 0.2 to 0.4 ps. `records/step/run.sh 0.4p tt ss_hot` and `records/step/run.sh 0.125p tt ss_hot` read 90.047 and 90.037 deg at tt and 89.386 and 89.396 deg at ss_hot, against 90.029 and 89.394 deg at 0.2 ps, and the core offset and gains within 0.015 deg and 0.005 dB. `make cputime CPU_CORNERS=tt` then read 236 s for the channel and 480 s for the trim bench at tt, with two other runs on the machine. The model's LO path and mixer blocks take the same 0.4 ps step.

## Mixer LO slope

- **Slope at the weakest bench drive over 0.25 dB per dB at ss_hot.** Raising vbase by 0.1 V lowered the transconductors' Vce and moved the slope between 0.2 and 0.28 V of LO from 0.229 to 0.264 dB per dB at ss_hot. Fix: quads of Nx=3. At ss_hot `mixer_lo` read 0.50 dB per dB with Nx=1, 0.264 with Nx=2, 0.211 with Nx=3 and 0.194 with Nx=4. Nx=3 was taken, since Nx=4 loads the LO ports with a third more capacitance for 0.02 dB per dB.
- **Slope over the limit again on the extracted cores.** With the drawn unit array the slope at ss_hot rose from 0.195 to 0.297 dB per dB (0.160 at tt). Each emitter net carried 46 fF, about 19 fF of it sidewall to the emitter band's shields 0.4 um away and 5 fF from collector wires and drops that crossed the whole band. The schematic core with 46.5 fF added to each emitter net read 0.273, and the extracted core with its emitter wiring removed read 0.217, so the emitter load is the main cause (about 0.002 dB per dB per fF). The 0.5 ps step read 0.2955, so the bench's 1 ps step is not the cause.
- **Emitter routes redrawn, still over.** Shields at 1.5 um, 0.8 um tracks in the order emip, emqp, emqn, emin, so that each collector wire and drop ends at its own track, and tracks trimmed to their taps cut the emitter nets to 26 to 30 fF and the slope at ss_hot to 0.266. Widening the tail band (tail wiring 52 to 38 fF) moved it by 0.0003, and moving the quad drops off the base stubs left the LO to emitter coupling at 0.73 fF, so both were reverted. In scratch runs on the redrawn wiring, four Nx=1 units a transconductor instead of eight read 0.234 (1.35 dB less IF gain), four Nx=2 units 0.263, Nx=4 quads 0.258 and Nx=2 quads 0.312. The emitter area, not the unit count, sets it. Not fixed; the row stays open with its best figure, 0.266.
- **Slope judged on the wrong window.** `mixer_lo` set its EMF 1.17 times each level's name for a pin load of 15 %, but the Nx=3 quads with their extracted capacitance take 21 to 24 %. The level named 0.2 V reached the pins at 0.178 V at ss_hot and the one named 0.28 V at about 0.251 V, so the 0.2675 dB/dB that failed the row, and the three attempts above, were judged over 0.178 to 0.251 V. Fix: a 0.6 ns run at each level measures the pins' share of the EMF (75.7 to 81.5 %), the record runs at the EMF that it gives, and the post step refuses a level whose I or Q pins miss its name by more than 2 %. On the same netlist the slope over exactly 0.2 to 0.28 V reads 0.2255 dB/dB at ss_hot and 0.2259 with slow HBTs and fast passives at 125 C (`signoff sim signoff/nereid.toml mixer_lo --corner ss_hot`, `signoff sim crossings/nereid_crossings.toml mixer_lo --corner hbt_wcs_passive_bcs`), so the row is met and the three attempts were not needed for it.
- **The phase meter reads 30 GHz tones 0.3 % low on a 1 ps record.** Its linear resampling loses about (omega h)^2/12 of the amplitude, so `mixer_lo` first read its pin levels 0.3 % low. Fix: the mixer post step takes the pin levels from the simulator's own samples. The gains keep the meter, as `core_match` does, where the error reads both tones alike. The channel's 0.2 ps records lose about 0.01 %.
- **Slope judged on the I core only.** The bench's slope took the I gains alone. Fix: it takes the larger of the I and Q slopes; on the redrawn core they read 0.2658 and 0.2661.
- **Scratch decks stopped at the rppd model.** A deck copied out of a signoff run did not load the OSDI models. Fix: point `SPICE_USERINIT_DIR` at that run's `spice/` folder.

## I/Q amplitude imbalance

- **Q gain 0.66 dB below I at tt (0.92 dB at ff_cold).** The fundamentals at the I and Q quads differed by only 0.1 dB (373 and 369 mV), and the mixer's gain is flat within 0.1 dB from 0.3 to 0.7 V of sine drive, so neither the split nor the level was the cause. The LO buffer's hard-switched pair puts out a third harmonic, and the hybrid passes it to the near-end (loq) port at 113 mV against 42 mV at loi. In phase with the fundamental, it flattens the Q quads' zero crossings and slows their switching. Fix: a series trap at 90 GHz (156 pH and 20 fF) on each buffer output, with the tank coils retuned from 0.56 to 0.39 nH. The third harmonic at loq fell to 12 mV and the imbalance at tt to 0.05 dB.

## LO path spread

- **The buffer's harmonics set the cores' offset.** With a trap at 90 GHz alone, the pair's square-wave current left 43 to 53 mV of 60 GHz common mode on the buffer outputs, and both hybrids carried it to the quad bases. A series trap at 60 GHz (40 fF) on each output took the common mode down to 8 to 22 mV, but the offset at ff_cold then grew from +1.6 to +4.1 deg. The third and fifth harmonics, which the near-end (loq) ports receive at two to three times the far-end level, were the next term, and the two traps resonated the node near 150 GHz (75 ohm there at ff_cold, against 43 ohm at 30 GHz). Fix: traps at 60, 90 and 150 GHz, with 120 fF MIMs for the 60 and 90 GHz traps, so that a MIM corner of 10 % detunes each by only a few ohms, and no shunt resistor on the tank, since the larger traps already pulled the LO at the quads down to 0.27 V at ff_cold. `records/traps/run.sh` runs the LO path at code 4 for each set on the final netlist:

  | Traps | Offset tt | Offset ss_hot | Offset ff_cold | LO at the I quads, ff_cold |
  |---|---|---|---|---|
  | 90 GHz, 20 fF (before) | -2.02 deg | -5.87 deg | +1.63 deg | 0.319 V |
  | 60 GHz 40 fF, 90 GHz 20 fF | +0.51 deg | -2.09 deg | +4.06 deg | 0.304 V |
  | 60, 90 and 150 GHz, 40, 40 and 15 fF | +0.35 deg | -1.85 deg | +2.49 deg | 0.295 V |
  | 60 GHz 60 fF, 90 GHz 120 fF, 150 GHz 20 fF, shunt kept | +0.16 deg | -1.40 deg | +1.16 deg | 0.268 V |
  | 120, 120 and 20 fF, no shunt (chosen) | +0.35 deg | -1.16 deg | +1.21 deg | 0.281 V |

  `records/offset/run.sh` took the offset apart at ff_cold on a copy with the 40, 40 and 15 fF set, before the bias and hybrid changes of this section: +1.95 deg of it came from the odd harmonics, +0.77 from the I/Q level (5.5 deg/dB) and +0.30 from the common mode, and driving the hybrids with the buffer's fundamental alone left +0.22 deg, so the harmonics came from the buffer and not from the quads.
- **Offset row missed after the traps.** What is left of the offset follows the I/Q split at the quads, which the cores turn into IF phase at 2.5 to 4 deg/dB. With the isolation termination of the next entry the split swings from -0.54 dB (ss_hot) to +0.30 dB (ff_cold), and the channel reads -1.46 to +1.18 deg of offset against +/-1 deg. With the old termination the split swung less and the offset met the row (-0.86 to +0.78 deg at tt, ss_hot, ff_cold and the two split crossings), but there the LO quadrature spread took the IF quadrature at code 4 from 88.4 to 95.7 deg, and no trim range could centre both. Those figures come from the LO path deck (`signoff sim records/nereid_records.toml offset_lo_path --corner CORNER --at code_a=4 --at code_b=4`) and the channel bench on a copy whose `spice/trd_hybrid.sp` is that of commit b71ab23, with the traps and bias of this change. We kept the termination, because the IF quadrature is what the trim and a calibration must hold. `records/ampm/run.sh tt ss_cold ff_cold` then drove the cores from ideal 50 ohm ports with the Q level 0.5 dB below and above the I level: the cores turn split into IF phase at 4.3 to 5.6 deg/dB at 0.27 V of LO and still 3.1 to 4.5 deg/dB at 0.39 V, so more LO drive would not have met the row. `records/passives/run.sh groups` on commit b7ea989 took the split apart at tt: the fixed Cs MIMs gave -0.12/-0.14 dB at the slow/fast cap corner, the bank MIMs -0.11/+0.11 dB, the output terminations XRQ and XRI -0.19/+0.21 dB (nearly all of the res term) and XRISO +/-0.02 dB. The split peaked near the fast MIM corner, so at ss the cap term added to the res term. Fix: every coil 5 % shorter and every fixed Cs and Ce 5 % smaller, which moves the split's peak towards the slow MIM corner, so that the cap term opposes the res term at ss and ff; cell 4 carries 8 fF more fixed Cs, cells 2 and 3 re-centre code 4, and the banks of cells 3 and 4 carry the same fF less in every bit, which keeps the total Cs over the code and holds the split change over the codes at 0.16 dB. The split at code 4 then reads +0.21, -0.06, +0.01 and +0.20 dB in hybrid_ac at tt, ss_hot, ss_cold and ff_cold (was +0.18, -0.39, -0.31 and +0.39; `records/passives/run.sh candidates`, the `drawn` and `before_split` rows), and the channel's core offset +0.48, -0.29, -0.30 and -0.11 deg (was +0.33, -1.16, -1.43 and +1.24). The price is trim span: 7.44 deg at tt in hybrid_ac, against 8.94 deg before. The fix rests on the two terms cancelling, and where the res and cap corners part it does not hold: the offset reads -2.09 to +1.01 deg there (crossing notes, listed in `signoff/pending`).
- **LO quadrature followed the MIM corner.** At code 4 hybrid_ac read 92.6 deg at tt, +3.5 deg at ss_hot and -3.6 deg at ff_cold. `records/passives/run.sh` isolates each family and element at tt: the cap corner gives +2.60/-2.42 deg (the fixed Cs +1.89/-1.79, the bank +0.49/-0.49), the res corner +0.79/-0.69 (the three hybrid terminations), the HBT corner +0.07/-0.09, the switches +/-0.09, and nothing before the hybrid's input counts. With lossless coils the quadrature is flat with frequency, so the spread is the coils' loss: it gives each mode a complex line impedance, and the error grows by about 1.5 deg per GHz of electrical length, which the MIM corner moves by 5 %. Fix: the isolated port terminated at 122 ohm, whose reflection of the through wave opposes that slope, 34 fF at the near-end port of line 2 to bring the quadrature back down, and 10 fF more fixed Cs in cell 4. hybrid_ac then reads +1.06/-1.04 deg of spread over the corners and crossings. Tried first and dropped: rppd between the lines (slope worse), rppd from every node to ground (no effect on the slope, up to 1 dB of LO lost), the coupling MIMs at 0.7 of their area (0.36 dB of LO lost for 0.08 deg), and the termination raised with fixed Cs alone to recentre (0.8 dB of split).
- **Code 4 off centre.** With the new termination code 4 read 92.8 deg at tt in the channel. Fix: cell 2 carries 7.5 fF more fixed Cs and cell 3 7.5 fF less, about 0.32 deg per fF at tt in hybrid_ac, and code 4 reads 90.02 deg at tt.

## Mixer core layout

- **Metal2 minimum area at the ground via stacks (M2.d).** A single via left a 0.084 um² Metal2 pad. Fix: stacks of two cuts.
- **Unequal IF and tail loads.** Tracks at the edge of a band read 20.8 fF against 28 fF in the middle, and taili and tailq read 24.4 and 21.1 fF, because their neighbours differed. Fix: a ground shield on both sides of every track.
- **LO nets at 25 fF.** With the shields 0.4 um away, each LO net carried 25 fF. Fix: shields 1.0 um away and 0.3 um tracks, which gives 14 fF.
- **Core gain match missed under mismatch.** The first layout, with one Nx=4 instance for each transconductor and one Nx=10 instance for each tail, read 0.57 dB of I/Q gain difference at worst over the 10 samples against 0.3 dB. The kit draws one bipolar mismatch per instance whatever its Nx, and +10 % of area on one transconductor moved its core's gain by 0.12 dB (0.11 dB for a tail, 0.002 dB for a quad). Fix: each transconductor is eight Nx=1 units and each tail ten Nx=1 units over a resistor of twice the width, drawn as a common-centroid array. The worst sample then read 0.13 dB on the extracted core.
- **Stacked rows of different devices coupled rfip to rfin.** The first unit array put the partner device in the upper row of each column, so their base wires ran side by side (12.8 fF between rfip and rfin, 37.5 fF on each RF net). Fix: one device to a column, whose two units share their wires. The RF nets dropped to 22 fF and rfip to rfin to 0.35 fF.
- **Unequal base-to-collector coupling of the I and Q units.** Each column's base wire ran 2.2 um from the next column's collector wire, and through the pattern the I units picked up coupling of one polarity and the Q units of the other (0.024 dB of offset without mismatch). Fix: grounded Metal2 walls on the shared ring sides, which leave 0.01 dB.

## Model

- **The cores' quadrature offset missing from block runs.** (Shared bias, commit 7ea6d76 and before; the ideal-source figures below come from scratch runs that no deck kept, and the next entry replaces them.) The LO quadrature that the hybrids' AC transfers give matches the 30 GHz fundamentals at the channel's quad pins within 0.2 deg at every corner, but the channel's IF quadrature sits 3.8 deg below it at tt (6.1 at ss_hot, 7.5 at ss_cold, 1.1 at ff_cold). A mixer run with ideal 90 deg LO sources through 50 ohm read +0.24 deg at tt, the same with the LNA in front read +0.24 deg, ideal sources into the two hybrids read +0.74 deg, and ideal sources that replay the channel's own differential LO waveforms at the pins read -0.37 deg. With the LO buffer in the path and 50 ohm RF sources it read -4.4 deg, and the model then missed the channel's quadrature at code 4 by 0.52, 0.79, 0.55 and 2.26 deg at tt, ss_hot, ss_cold and ff_cold. The offset needs both the buffer and the LNA and moves with the corner. The mechanism was not isolated then. Fix: the model's LO path run holds the buffer, both hybrids, the cores and the LNA, which puts the model within 0.3 deg of the channel at code 4 at all four corners.
- **The cores' own offset taken apart.** On commit 55396c0 at code 4 the cores add -5.11 deg (ss_hot) to +1.66 deg (ff_cold) to the LO quadrature at the quads. `records/offset/run.sh` replays each corner's pin waveforms from an LO path run on ideal sources at the pins, and the replay reads the LO path's offset within 0.06 deg at all eight corners and crossings, so the hybrid ports' impedance plays no part beyond the waveform it sets. Taking the drive apart at ss_hot gives -3.51 deg for the common mode, -0.72 for the differential harmonics, -1.48 for the Q/I level (3.5 deg/dB, and 4.4 to 5.9 at tt and cold, not the 7 to 9 deg/dB that the channel suggested), +0.35 for the LO quadrature error and +0.25 for the cores under an ideal 90 deg drive, which the schematic cores read as 0.00. The common mode is mostly the LO buffer's second harmonic (35 to 63 mV at its outputs), which both hybrids pass to the quad bases, and the near-end (loq) ports carry 21 to 30 % more of it than the far-end ports. Each core's IF phase moves by about 0.3 deg per mV of it, so the Q core moves further. The near end also carries up to 11 times the third harmonic and 3 to 4 times the fifth. The LO quadrature error term passes through the transconductor bases that the cores share, and it vanishes when each core has its own LNA. The RF source (at most 0.34 deg) and the cores' own HBT corner under the same drive (at most 0.21 deg) are minor, so the slow-HBT crossing differs from its fast-HBT partner through its drive, not its cores. The offset also moves with the trim code, from -5.65 to -4.20 deg at ss_hot and from +3.39 to +0.89 deg at ff_cold between codes 0 and 7, and the model, which holds its code-4 offset at every code, does not follow it.
- **Buffer harmonics left in place.** A common-mode trap at 60 GHz on the buffer outputs (or a 150 GHz trap for the fifth harmonic) would take out most of the offset, but not its corner spread in the IF. With the hybrids driven by the buffer's fundamental alone (`records/offset/run.sh`, run `buffer_fundamental`) the offset stays within -1.01 to +1.86 deg, and the IF quadrature at code 4 (the LO quadrature plus that offset) would span 88.77 to 96.82 deg over the corners and crossings, against 87.47 to 91.93 deg with the harmonics. The common-mode term cancels up to about 4 deg of the slow passives' LO error, and the 3-bit range, which holds codes 1 to 6 over about 6 to 8 deg, could not hold the wider spread. Not mended. It is the next change to make together with a hybrid whose quadrature moves less with the MIM corner.
- **The model's LO path run was the whole channel.** (Commit 30c9262 and before.) To carry the cores' offset, the LO path run held the bias tree, LNA, buffer, both hybrids and the mixer at code 4 under the held run's own header. Wherever the trim held code 4, `model_agreement` compared the channel with itself on a shorter record, and away from code 4 the model held the code-4 offset. In the CI run of commit b71ab23 the search at ff, 2.5 V and 27 C read 88.26, 93.45 and 89.94 deg at (0, 0), (7, 7) and (3, 2), where the model's equations gave 86.84, 94.04 and 89.37 deg, because the offset moved from +3.39 to +0.89 deg between codes 0 and 7. The row compared only the chosen pair and read 0.77 deg. Fix: the LO path runs without the RF path (the LO drive run), the cores run with the LNA in front and their pins held at the drive run's waveforms, both at codes 0, 4 and 7, and the trim bench also judges the model at the search's own runs (row `model_search_agreement`).
- **The AC transfers read the LO quadrature high.** With the buffer outputs of the LO drive run, the hybrids' AC transfers put the LO quadrature at the pins 0.43, 0.63 and 0.78 deg above the drive run's own pins at codes 0, 4 and 7 at tt, and 0.15 to 0.80 deg over the four corners (model bench, run L). The AC run holds the quads at balance, and we take the difference to be their load over the LO cycle, which is not the balanced one. This was not taken further. With the shared bias and no traps the two had agreed within 0.2 deg (entry above). Fix: each core's LO is scaled by the ratio of the drive run's pin fundamental to the AC value, between the drive codes, and the model bench prints the difference at each drive code (`ac_lo_error_deg_c0`, `_c4`, `_c7`).
- **Second noise analysis not found.** The front-end deck read its IF noise with `setplot noise3` and ngspice stopped with "no such plot", because a one-point noise sweep makes one plot per analysis. Fix: the second analysis is `noise2`.
- **Unsaved source nodes.** The first LO path deck took the RF reference from the source nodes without saving them, and ngspice stopped with "no such vector". Fix: the deck saves them.

## Trim register and its flow

- **PDN-0185 with a 50 um core.** The platform's TopMetal1 straps need a core about 54 um wide. Fix: a 70 by 70 um core in a 110 by 110 um die.
- **Slow global placement.** OpenMP threads that spin while they wait took global placement of this 33-cell block from 0.5 s to about 30 s on a loaded machine. Fix: `OMP_WAIT_POLICY=PASSIVE` in the flow script, which brought the flow from 111 s to 54 s.
- **No `sta::find_corner`.** This OpenROAD calls its corners scenes. Fix: the corner report uses `sta::find_scene` and `sta::worst_slack_scene`.

## Crossing runs

- **Mismatch samples run at the crossings.** `signoff sim` runs a bench's mismatch samples unless told not to, so the first crossing runs started ten trim samples for each case. Fix: `--samples 0` in the crossing script, since the crossings are corner runs.
- **Channel runs past their time limit.** With the six cases side by side at the lowest priority, behind a CI run, every channel bench at code 4 ran past its 30 minute limit. Fix: those six runs were repeated on the idle machine; the trim benches, whose held runs finished, were kept.

