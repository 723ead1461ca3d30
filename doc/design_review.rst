Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification, the plan and its locked rows. They worked concrete cases through it by
hand arithmetic and reported only faults they could show. A second reading of the plan
and the specification added three cases (R1 to R3 below), and the simulations of the
channel and of the drawn mixer cores two more (R4 and R5), the model and the trim register two more (R6 and R7), the crossing runs two more (R8 and R9), and the bias tree's step bench one more (R10). Rows 11, 12 and 14 come from a
review of the built channel, R11 from a trim of the slow corner with its mismatch samples, and rows 21 and 23 to 28 from a review of the split bias, and row 22 with R12 and R13 from a review of the model. The table keeps each case
with its severity, what was done about it, and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Moving every Cs together hardly moves the quadrature, because the coupler's
       symmetry holds it at 90 deg (under 2 deg for +/-10 % of Cs with Q 12 coils).
     - fatal
     - Antisymmetric banks: cells 1 and 3 take the trim bits, cells 2 and 4 their
       complements, so total Cs is constant and the quadrature moves to first order.
     - ``hybrid_ac`` at codes 0 to 7 at every corner (quadrature, step ratio held by the
       project row ``trim_step_evenness``, split change held by ``trim_split_change``),
       the ``trim`` bench, and the ladder test with the banks in ``tests/test_hybrid.py``
       (each Cs the fixed part plus its bank with the switches' off capacitance; the
       code moves the quadrature evenly, switching every cell alike moves it far less,
       and a doubled bit fails)
   * - 2
     - The bank's off switches load the even mode beyond its 17 fF per cell.
     - fatal
     - Span cut to +/-4 deg, gates fed through rppd of 10 kohm or more, drain and
       source biased to the bit's complement, every capacitance to ground counted
       against the allowance.
     - ``hybrid_ac`` split, match and quadrature at codes 0 and 7 at ss_hot and ff_cold
   * - 3
     - An end-loaded ladder does not realise the coupler equations (-4.42/-2.11 dB).
     - serious
     - Centre-loaded ladder (L/2, L, L, L, L/2) in the circuit and in the calculator's test.
     - ``tests/test_hybrid.py``: centre-loaded ladder passes 3 +/- 0.3 dB and
       90 +/- 2 deg, the end-loaded ladder is a case that must fail
   * - 4
     - The trim search can keep the half step on the wrong side, and a straight line
       through three codes misleads it on a bowed code curve.
     - serious
     - The search interpolates from codes 0 and 7, measures the nearest half step, and
       takes the crossing of the three measured points, so the half step follows the
       sign of the residual.
     - ``tests/test_trim.py`` (linear 2 deg steps, falling curve, bowed curves both
       ways), and the ``trim`` bench
   * - 5
     - A route difference between the loi and loq nets moves the quadrature by about
       0.27 deg per fF, far beyond the budget with the core at one end of the hybrid.
     - serious
     - Folded hybrid floorplan, four equal LO routes carried as equal estimated
       loads in ``iq_mixer``.
     - ``hybrid_ac`` prints the I and Q port loads and their difference (1 fF limit)
   * - 6
     - If Q took the far end of line 2, the quadrature would read -90 deg.
     - minor
     - ``loq`` is the near end of line 2 and feeds the Q mixer.
     - ``tests/test_phase.py`` (RF below LO reads -90 deg, swapped I and Q), and
       ``hybrid_ac`` (``loq`` leads)
   * - 7
     - The LO buffer breaks BVCEO at ff_cold (2.5 V of Vce with a base that cannot sink).
     - serious
     - Cascoded buffer, cascode bases on a diode stack that sinks the reversed current.
     - ``channel`` prints ``vce_peak_v``, held to 1.4 V by the project row ``vce_headroom``
   * - 8
     - A fixed coil Q hides the gain lost at hot; the slow, hot crossing costs more.
     - serious
     - Benches keep Q 12 as specified; the 2 dB gain margin at ss_hot is checked by
       recorded crossing runs.
     - ``make crossings`` (coil Q 9 at ss_hot, Q 17 at ff_cold, slow HBTs with fast
       passives at 125 C and 2.375 V, and the reverse), recorded in ``doc/crossings.md``
   * - 9
     - Trimming phase through the split breaks the amplitude budget.
     - serious
     - Antisymmetric banks keep the split within 0.2 dB; a mixer bench measures IF gain
       against LO amplitude.
     - ``mixer_lo`` (IF gain at 0.2 to 0.4 V of LO and its slope, held by the project row
       ``mixer_lo_slope``, open at ss_hot), ``trim`` bench ``imbalance_db``
   * - 10
     - The CI time was counted too low (6 runs per trim bench, 90 s not measured).
     - serious
     - Search cut to 3 runs plus the held run; channel run time measured.
     - Recorded CPU times in the README
   * - R1
     - The model agreement row can pass with a model that is several degrees wrong,
       because each side nulls its own error and the distance from 90 deg is unsigned.
     - serious
     - ``model_error_deg`` is the absolute difference of the signed ``quadrature_deg``
       of model and transistors, both at the transistors' chosen code pair and the
       held run's own header.
     - ``trim`` bench at every corner (row ``model_agreement``), which runs the model's
       hybrid and LO path blocks beside its held run; ``tests/test_trim.py`` (the
       difference is taken at the codes that the register loads)
   * - R2
     - The 1.4 V collector-emitter limit was printed but never judged.
     - serious
     - The project row ``vce_headroom`` holds ``channel.vce_peak_v`` to 1.4 V at every
       corner; the quad base level hangs a fixed drop below vcc, so the quads' Vce
       does not grow with supply.
     - ``channel`` at every corner (row ``vce_headroom``), probing the labelled emitter
       nets of the extracted mixer cores
   * - R3
     - The model would trim at the hot or cold corner instead of at 2.5 V and 27 C.
     - serious
     - The model chooses its pair from block runs at 2.5 V and 27 C without mismatch for
       each process corner, then evaluates it with the corner's own block runs, as the
       transistor trim bench does.
     - ``model`` bench at every corner (rows ``image_rejection`` and its stretch), and
       ``tests/test_model.py`` (a pair chosen from nominal blocks and evaluated with the
       corner's drifted ones)
   * - R4
     - The LO buffer's third harmonic reaches the hybrid's near-end (loq) port at a third
       of the fundamental, flattens the Q quads' zero crossings, and costs the Q core
       0.6 dB against I (0.9 dB at ff_cold). Found in the channel's LO waveforms.
     - serious
     - A series trap at 90 GHz on each buffer output, tank coils retuned.
     - ``channel`` ``imbalance_db`` and the 30 GHz fundamentals ``lo_i_peak_v`` and
       ``lo_q_peak_v`` at every corner, ``trim`` in the mismatch run
   * - R5
     - The kit draws one bipolar mismatch per instance whatever its Nx, so a single large
       transconductor or tail device sets the I/Q gain match (0.57 dB over 10 samples
       on the first drawn core, against 0.3 dB).
     - serious
     - Transconductors of eight Nx=1 units and tails of ten, drawn common-centroid.
     - ``core_match`` on the extracted core over 10 samples (row ``core_gain_match``)
   * - R6
     - The mixer cores add their own quadrature offset of -1 to -7.5 deg, which a model
       built from the hybrids' AC transfers and a mixer driven by ideal LO sources misses
       (+0.2 deg there). It appears only with the LO buffer and the LNA in the run, and
       with 50 ohm in place of the LNA the model still missed by up to 2.3 deg at
       ff_cold. Found by the model.
     - serious
     - First the model's LO path run held the whole channel at code 4, which made its
       row pass by construction (R12). Now the LO drive run gives each core's pin
       waveform without the RF path, and the cores run replays it with the LNA in front,
       at codes 0, 4 and 7.
     - ``model`` bench (``core_offset_deg_c0``, ``_c4``, ``_c7`` at every corner), rows
       ``model_agreement`` and ``model_search_agreement``
   * - R7
     - A register that loads its word in the wrong bit order would set codes that the
       search did not choose, and the trim rows would judge the wrong pair.
     - serious
     - The trim bench shifts its pair through the RTL and holds the codes that the
       register's pins show.
     - ``trim_logic`` (row ``logic_bench``, planted fault ``fault_trim_reg_order``),
       and ``tests/test_trim.py`` (a register that swaps the codes changes the held pair)
   * - R8
     - With coils of Q 9 at ss_hot the trim bank's steps go uneven (ratio 1.20) and its
       split moves by 0.35 dB over the codes, against 1.2 and 0.25 dB. Found by the
       crossing runs.
     - minor
     - None yet: the phase error and imbalance after trim still hold there (1.87 deg,
       0.15 dB). Listed as open.
     - ``make crossings`` (coil Q 9), recorded in the crossing runs' notes
   * - R9
     - With slow HBTs and fast passives the search takes codes 7 on both hybrids at
       2.5 V and 27 C, at the end of the trim range. Found by the crossing runs.
     - minor
     - The split bias and the re-centred range: cell 2 of each hybrid carries 10.8 fF more
       fixed Cs than cell 3, and the search now takes codes 6 and 5 there. Every corner
       and crossing chooses within codes 1 to 6.
     - ``make crossings`` (``hbt_wcs_passive_bcs``), recorded in the crossing runs' notes
   * - 11
     - The LO buffer's tails saturate (0.06 V of Vce at ss_hot, 0.13 V at tt), because
       its pair takes vbase, which is set for the input pairs' density. The LNA's and the
       mixers' tails keep only 0.12 to 0.13 V at the slow corners. The buffer carries
       9.4 mA instead of 12 mA at ss_hot.
     - serious
     - The buffer has a base, cascode and tail level of its own, and vbase, vcas and
       vquad are raised so every tail keeps at least 0.2 V at the LO minimum.
     - ``channel`` at every corner: rows ``tail_headroom`` (``tail_vce_min_v``, 0.2 V)
       and ``buffer_current`` (12 mA within 5 %); the crossing runs
   * - 12
     - The shared vtail carries the buffer's 2xLO ripple into both mixer tails, which
       turns I and Q apart by a corner-dependent amount (1.8 deg of drift between
       ss_cold and ss_hot) that a trim chosen at 27 C cannot follow.
     - serious
     - The buffer's tails take vtail_lo from a beta helper of their own, so no bias
       node of the LNA or the mixers is shared with the buffer.
     - ``channel`` at every corner: row ``tail_bias_ripple`` (60 GHz on vtail, 1 mV),
       ``lo_quadrature_deg`` and ``core_offset_deg``; ``records/bias_split/run.sh``
       for the shared bias
   * - 14
     - Claims resting on scratch runs, stale figures in a pending row, two bias tree
       comments, bottom-plate parasitics on the kit's top-plate pin, a machine path in
       the datasheet.
     - minor
     - Each mended: the scratch figures replaced by decks under ``records/``, the
       pending row's figures rerun, the MIMs turned so the kit's bottom plate carries
       the estimate, the datasheet names its folder relative to its checkout.
     - ``records/step/run.sh``, ``records/offset/run.sh``,
       ``tests/test_datasheet.py`` (a folder outside a checkout fails)
   * - R10
     - The beta helper loop of the bias tree rings at 1.5 to 2.7 GHz after a step of the
       reference, with 145 to 171 % overshoot at iref, because the helper's emitter
       drives every tail base of the channel. The plan had said the tree has no loop.
     - serious
     - 300 fF from iref to ground makes iref the dominant pole (under 1 % overshoot).
     - ``bias_step`` at every corner: rows ``bias_loop_overshoot`` (25 %) and
       ``bias_settling`` (40 ns)
   * - R11
     - At ss_hot one of 10 mismatch samples read 3.34 deg after trim, against 3 deg,
       because 1.98 deg of systematic error was left at that corner. CI runs the
       mismatch samples at tt only, so it did not see it.
     - serious
     - The split bias removes the drift from 27 C to 125 C that the trim could not
       follow.
     - ``make trim CORNER=ss SAMPLES=10`` and ``CORNER=ff``, recorded in the crossing
       runs' notes
   * - 21
     - ``mixer_lo`` set its EMF for a 15 % pin load, but the Nx=3 quads with their
       extracted capacitance take 21 to 24 %, so the slope that failed its row
       (0.2675 dB/dB at ss_hot) was taken over 0.178 to 0.251 V at the pins, not 0.2 to
       0.28 V.
     - serious
     - Each level is set at the pins: a 0.6 ns run measures the pins' share of the EMF
       and the record runs at the EMF that it gives. The post step refuses a level whose
       I or Q pins miss its name by more than 2 %.
     - ``mixer_lo`` at every corner (row ``mixer_lo_slope``, figure
       ``lo_pin_error_pct``), ``tests/test_mixer.py``
   * - 22
     - The model holds the code-4 offset at every code. At ff, 2.5 V and 27 C the
       transistor search read 88.26, 93.45 and 89.94 deg at (0, 0), (7, 7) and (3, 2),
       and the model 86.84, 94.04 and 89.37 deg, up to 1.42 deg off, because the cores'
       offset moved from +3.39 to +0.89 deg between codes 0 and 7.
     - serious
     - The cores' offset, the buffer outputs and the large-signal correction of the
       hybrids' AC transfers come from runs at codes 0, 4 and 7 on both hybrids, taken
       between them along the half steps.
     - ``trim`` at every corner (row ``model_search_agreement``, 1 deg, at the search's
       own runs), ``tests/test_model.py`` (offset and correction along the half steps)
   * - R12
     - ``model_agreement`` passed by construction. The model's LO path run was the whole
       channel at code 4 under the held run's own header, so wherever the trim held code
       4 the row compared the channel with itself on a shorter record.
     - serious
     - No model run holds the whole channel or the LNA, buffer, hybrids and mixer
       together. The LO drive run has no RF path, and the cores run has no buffer or
       hybrid.
     - ``trim`` at every corner (rows ``model_agreement`` and
       ``model_search_agreement``), ``tests/test_trim.py``
   * - R13
     - The planted trim-bank fault was said to move the model's image rejection, and no
       run showed it.
     - minor
     - ``records/faults/run.sh`` runs the model bench with and without a planted fault.
       With ``tests/faults/trim_bank.patch`` at tt the model chooses (6, 5) in place of
       (4, 4) and its image rejection falls from 60.74 to 47.20 dB.
     - ``records/faults/run.sh tests/faults/trim_bank.patch tt``, recorded in the
       README; the fault itself is caught by ``trim_step_evenness`` in CI
   * - R14
     - The LNA's common mode oscillates when the RF source shorts it, and
       ``lna_stability`` forms mu on the differential mode only.
     - minor
     - The row names its mode; the Ports table names the source's common mode.
     - README and datasheet, Ports
   * - 23
     - The LO buffer's second harmonic reaches the quad bases as common mode and sets
       most of the cores' offset. It cancels the hybrids' passive-corner error only
       where HBTs and passives move together (87.41 deg at code 4 with slow HBTs and
       fast passives at 125 C, where the LO at the quads reads 89.37 deg).
     - serious
     - Series traps at 60, 90 and 150 GHz on each buffer output. With the second
       harmonic alone trapped, the buffer's third and fifth harmonics became the
       largest terms at ff_cold, so all three are trapped. The channel prints the
       60 GHz common mode at the buffer and both cores' quad bases. What the traps
       left followed the hybrid's I/Q split, which the cores turn into IF phase at 3
       to 6 deg/dB, so the hybrid's coils and fixed Cs are 5 % smaller and the split
       at code 4 no longer follows the MIM corner together with the terminations.
     - ``channel`` at every corner (row ``core_offset``, figures ``cm_buffer_mv``,
       ``cm_quad_i_mv``, ``cm_quad_q_mv``); ``records/traps/run.sh``;
       ``records/offset/run.sh``; ``records/ampm/run.sh``;
       ``records/passives/run.sh groups``
   * - 24
     - The trim range leaves no room for a calibration at the hot split crossing: code
       7 reaches only about 90.0 to 90.4 deg there.
     - serious
     - The passive-corner spread of the LO quadrature is reduced at its source (a
       high isolation termination, see 26 below) and code 4 is centred at tt.
     - ``make room`` (bench ``calibration_room``, 1.5 deg at each end), recorded in
       the crossing runs' notes
   * - 25
     - The LO buffer pair runs in quasi-saturation at the LO peak (base-collector
       junction 0.58 V forward at ss_cold), where a slow, cold npn13G2 loses up to half
       its fT.
     - serious
     - vbase_lo and vcas_lo moved apart, so the pair's junction stays under 0.35 V
       forward at the LO peak with every tail above 0.2 V.
     - ``channel`` at every corner (row ``junction_forward``, 0.4 V, figures
       ``vbc_buffer_v`` and ``vbc_quad_v``); the crossing runs
   * - 26
     - The buffer current follows temperature and the passive corner (10.97 and
       12.62 mA at the split crossings), because the tails run at three times the
       reference's density and their degeneration carries a head resistance of the
       opposite temperature coefficient.
     - minor
     - Every tail degeneration and the reference's are built from one rppd unit (in
       series, or one resistor several units wide at the unit's length), and
       the buffer's density step is carried by the emitter ratio of its own beta
       helper.
     - ``channel`` at every corner (row ``buffer_current``) and at the crossings
   * - 27
     - Comments and notes disagree with the runs: the LNA's gain to the mixer bases,
       the LO benches' pin load, the buffer tails called the mixer tails' cell, a
       second-harmonic figure that no kept output gives.
     - minor
     - Each mended. The channel bench now prints the common mode that the notes name.
     - ``lna_sp`` (gain), ``mixer_lo`` (pin levels), ``channel`` (``cm_buffer_mv``)
   * - 28
     - ``bias_step`` judged the slowest of four nodes, and vquad, outside the loop,
       settles through a passive RC in 21 to 31 ns, so a loop node that rang for 15 ns
       would still pass 40 ns.
     - minor
     - The loop nodes' settling has a figure and a row of its own.
     - ``bias_step`` at every corner (rows ``bias_loop_settling``, 5 ns, and
       ``bias_settling`` on vquad, 40 ns), ``tests/test_bias.py``
