Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases through it by reading and
calculation, and reported only faults they could show. The plan was fixed before
any circuit was drawn, and no limit was eased. A second reading of the plan and
the specification added cases C1 to C3, which are kept below in the same form.
The plan was read again once the first loop had locked on transistors (V1 to
W5), and again with the logic, the model and the corners before the VCO was
drawn (X1 to X12, Y1 to Y5). It was read once more after the VCO was drawn, and
its changes again after that, which gave Z4 and Q3 below among others. Once every row
but one was met, the plan was read again (S1 to S6), and its changes once
more (T1 to T6).

A test is marked *open* where the part that runs it is not built yet. Each open
test stands in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The band search counted FB through two-flop synchronisers clocked by
       REF. FB at 50 MHz sampled at 50 MHz aliases to the beat frequency, so the
       right band counts about 0 instead of 64 and the search ends in
       CAL_FAIL at every corner.
     - serious
     - An 8-bit counter clocked by FB, gated by an enable synchronised into the
       FB domain, and read only after it has stopped.
     - Logic bench with FB at 0.9, 1.0, 1.01, 1.1 and 1.9 times REF (58, 64,
       65, 70 and 122), and the model's search at tt, ss and ff (counts 64 to
       65).
   * - R2
     - The lock detector sampled a ripple divide-by-4 on the reference edge,
       which sits on FB's rising edge in lock. The ripple passes through
       unrelated codes within about 100 ps, so a sample can read half a period
       off and loss of lock fires in the ramp.
     - serious
     - The asynchronous divide-by-4 is a two-flop Johnson counter clocked by Q4
       (built in ``div16``), and the model gives each divider output its own
       delay. C3 shows that the plan's decoding still needs a change.
     - The divider bench ``benches/tb_div16.sp`` shows the Johnson sequence.
       Logic bench cases with staggered per-bit delays and REF at -100, -40, 0,
       +40 and +100 ps and ±3 ns from FB, and the transistor loop with the
       logic (LOCK high, LOL clear at tt, ss and ff).
   * - R3
     - A 60 MHz reference asks for 960 MHz, which lies inside the bands at every
       corner, so the search succeeds and the error path never fires. Nothing on
       the chip knows absolute time.
     - serious
     - The bring-up code reads REFCNT over an interval of its own timer and ends
       in an error status outside 50 MHz ±5 %. A 20 MHz reference, below every
       band, ends the search in CAL_FAIL.
     - Model bring-up at 20, 47.5, 47.6, 50, 52.4, 52.5, 56 and 60 MHz at
       every corner (rows bringup and bringup_error_path), and the logic
       bench's 20 MHz case that ends in CAL_FAIL.
   * - R4
     - A beta-multiplier pump current makes I_cp·R follow mobility, about 1.5
       times at 125 °C and 0.7 times at -40 °C, which moves the crossover
       outside 1 to 4 MHz.
     - serious
     - I_cp is 0.25·VDD across an rppd of the filter resistor's width, so
       I_cp·R follows VDD only. K_VCO is held within 170 to 380 MHz/V. The
       filter is 16.5 kΩ, 28.9 pF and 0.83 pF.
     - ``benches/tb_bias.sp`` prints I_cp·R at -40, 27 and 125 °C. The model
       rows loop_bandwidth_low, loop_bandwidth_high and phase_margin at every
       corner, and the pfdcp bench takes the pump current from the bias block.
   * - R5
     - 20 % of headroom above 880 MHz absorbs only a slowdown to 0.83, while an
       extracted ring runs at 0.45 to 0.8 of its schematic. At ss and 125 °C the
       slowest band overlaps its neighbour by 26 MHz, below 30.
     - serious
     - The fastest band reaches 1100 MHz at VHI at ss, 125 °C and 1.14 V on the
       wire-loaded schematic, every band tunes over at least 10 % of its own
       frequency across the window, the slowest band stays above 400 MHz, and
       the LSB is 2.5 % of the node capacitance at code 0.
     - The vco bench at every corner and at -40, 27 and 125 °C, all 63
       overlaps, on the schematic, with the ring fed by the bias block. The
       fastest band at VHI reaches 1105.8 MHz at ss, 125 °C and 1.14 V. The
       slowest band at VLO runs at 382.85 MHz there, below the planned 400 MHz
       (*open*, ``signoff/pending``). The same bench on the extracted VCO is
       *open*.
   * - R6
     - L(1 MHz) = -88 dBc/Hz gives 9.5 ps from the VCO alone, so the jitter row
       fails once the pump and the divider are added.
     - serious
     - L(1 MHz) ≤ -94 dBc/Hz with flicker, and the jitter is taken at the
       typical operating point with the lowest bandwidth.
     - Model row jitter at tt with the breakdown by source and the ISF-based
       L(1 MHz), taken at the lowest-bandwidth point's own temperature with the
       ring trimmed to 800 MHz, on the ring fed by the bias block with an RC
       on its replica feed. With the ring sized four times (X11) the row is
       met at 6.48 ps on the drawn VCO (ring 4.98 ps, pump 4.10 ps, resistor
       0.58 ps, L(1 MHz) -94.1 dBc/Hz, within the plan's -94 dBc/Hz).
   * - R7
     - The planned characterisation came to about 3,500 oscillator transients,
       3.4 to 10 core-hours against 6 in 45 minutes.
     - serious
     - One transient a band with VC stepped inside it, eight codes at three
       temperatures for the model, and K_VCO from two short runs.
     - The whole sign-off run on 8 cores, with each bench's wall time read from
       its log and stated in the README. Each model and loop point
       characterises in its own run folder (X1).
   * - R8
     - agree_pct used the peak phase error and settling to 10 %. The peak of a
       phase-step response is the step itself, and settling to 10 % jumps with
       a small gain change.
     - moderate
     - Compare the time of the phase error's first zero crossing and its
       undershoot.
     - The model against itself with K_VCO ×1.0 to ×1.25
       (``tests/unit/test_model_cli.sh``): 0, 4.8 and 20.1 %, smooth, with
       ×1.25 a listed miss just above 20 %.
   * - C1
     - A band write that leaves the loop at 650 to 720 MHz slips the sampled
       position by 0.8 to 1.5 bins a cycle. The zone beyond ±7.5 ns is two bins
       wide and holds at most three samples in a row, and no jump exceeds one
       bin, so loss of lock never fires while the loop slips.
     - serious
     - Loss of lock also fires when any 4 of the last 32 cycles lie beyond
       ±7.5 ns. A steady slip puts about 8 of 32 there.
     - Logic bench case with a steady 10 % frequency error after a band write
       (LOL after 18 cycles).
   * - C2
     - HOLD follows the 64-cycle bias wait, and the first count starts 160 ns
       later. VMID comes through about 30 kΩ into 29.7 pF, a 0.9 µs time
       constant, so the first count runs about 66 MHz low and the search can
       end one band off with CAL_FAIL. The transistor loop starts preset and
       the model has no settling, so lock_time would pass.
     - serious
     - HOLD is asserted from reset. The bias start-up and the VMID preset into
       the real filter are simulated at each corner, and the model takes both
       settling curves.
     - The start-up bench at every corner and temperature (row
       preset_settling), and the model's lock_time, which takes the start-up
       curve from its own run.
   * - C3
     - FB, FBQ and Q4 are no Gray code. Q4 rises on every FB edge, so two bits
       change one clock-to-output delay apart and the sample read on FB's edge
       alternates between codes three bins apart, which sets loss of lock in a
       locked loop.
     - serious
     - The logic replaces Q4 with copies of FB and FBQ retimed on Q4's falling
       edge and decodes the four bits as a Johnson code, which changes one bit
       every 2.5 ns.
     - ``benches/tb_div16.sp`` measures the sequence and the Q4-to-FB delay.
       Logic bench cases that sample REF at every divider edge, and the
       transistor loop with the logic.

Review of the first loop
------------------------

The plan was read again once the whole loop had locked on transistors at tt, ss
and ff. The netlists, benches, open items and the sign-off run were read, and
the cases below were simulated on the landed circuits with the kit's models, one
block or a few blocks at a time. A last reading of the changed plan added W1 to
W5. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - V1
     - The vco bench fed the ring and the buffers from ideal 50 µA and 100 µA at
       every temperature. The bias block gives 39 to 73 µA at tt from -40 to
       125 °C and 88 µA at ff and 125 °C, and with it the slowest band at VLO at
       ff, 125 °C and 1.26 V runs at 780 MHz, so vco_cover_low fails at a point
       the sign-off printed as met.
     - serious
     - Every VCO figure is taken with IB_VCO and IB_BUF from the bias block. The
       ring's reference and its temperature compensation are designed together,
       and the bank is set again.
     - The vco bench with the bias block feeding the ring and both buffers at
       every corner and at -40, 27 and 125 °C, the model's tuning fit with the
       same bias, and the loop and pfdcp benches with every current from the
       bias block. The ring's current is now the vgs of a weak-inversion
       replica over rppd, and the ring slows when hot so that the model's ramp
       steps bands at every corner. K_VCO reaches about 416 MHz/V at ff and
       125 °C, above the planned 380 (*open*, ``signoff/pending``).
   * - V2
     - The pump steered its current at the drains of always-on sources without
       the diode-connected weak pull-ups, and the divider had no merged NAND.
     - serious
     - The pump of the thesis §4-4 with the PFD's overlap covering the mirrors'
       turn-on, and the synchronous divide-by-4 as three flip-flops of which two
       are logic flip-flops and one does not invert.
     - The pfdcp bench (static_phase_error, reference_spur) with 12 mismatch
       samples at every corner, ``benches/tb_div16.sp`` and the vco bench's
       divider count. The static phase error is met at tt and ff and not yet at
       ss.
   * - V3
     - The ff transistor loop ended at -0.477 ns and 800.68 MHz, still moving by
       about 17 ps a cycle. Within ±0.5 ns can't tell a settled loop from a
       slewing one.
     - serious
     - locked also needs the mean phase error over the last 20 cycles within
       150 ps, a drift under 5 ps a cycle, and LOCK high and LOL clear from the
       logic in the same run.
     - The loop bench at every corner.
   * - V4
     - The VMID preset from 0 V took 5.8 µs at tt and 6.4 µs at ss through the
       ladder's 15 kΩ into 29.7 pF, and the model knew nothing of it.
     - serious
     - HOLD is asserted from reset, and the preset source is stiff enough that
       VC and VINT are within 10 mV of VMID 1 µs after the bias starts.
     - A start-up bench at every corner with a row of the project's own
       (preset_settling), whose curve the model takes for lock_time.
   * - V5
     - The vco bench counted FB over about two of its periods in each band, so a
       divider that skips now and then passed.
     - moderate
     - FB is counted over at least four of its periods in the fastest band at
       VHI and the slowest at VLO.
     - divider_counts counts FB over five of its periods after ten cycles in
       band 0 at VHI and band 63 at VLO, and needs 16 CKDIV edges in every FB
       period.
   * - V6
     - The sign-off took 2342 s with two of its six benches, and a vco point took
       15 to 20 minutes.
     - moderate
     - About 8 minutes a vco point and 25 a loop point, 45 minutes in all.
     - The whole sign-off run, each bench's wall time from its log in the
       README. *Open*: the last run of CI took 100 minutes, with vco points
       of 1116 to 1556 s, loop points of 2146 to 2390 s and model points of
       2032 to 3080 s.
   * - V7
     - At ff the divider started with FB high, the PFD took it as an early FB
       edge, and the precharged PFD held DN on for about 80 ns, so the ff run
       was no phase-step response.
     - serious
     - The transistor run starts with FB low and the first REF edge leading the
       first FB edge by the phase error, and checks that no PFD output is held
       past the first cycle. The model takes the PFD's transfer over the whole
       period, and the logic bench and the model enable the pump at every phase
       between REF and FB.
     - The loop bench at every corner (no PFD output held), the model's
       lock_time, and the logic bench case that enables the pump at 32 phases.
   * - W1
     - The logic beside the transistors started from reset, so the preset and
       the phase step were lost and LOCK could not rise before the end of the
       run.
     - serious
     - A warm start takes band_init, keeps the bias and the pump on with HOLD low
       and arms the lock detector.
     - A logic bench case, the Icarus reset test with the warm start, and the
       loop bench at every corner.
   * - W2
     - With γ = 6 a third of a phase step decays with 0.763/f_c, 587 ns at
       1.3 MHz, so a 1.2 µs run still moves by about 2 ps a cycle at its end.
     - serious
     - The drift bound is 5 ps a cycle, and the run lasts at least three slow
       time constants at the corner's measured crossover.
     - The loop bench at every corner.
   * - W3
     - The 45-minute budget rested on 8 minutes a vco point, half of the
       measured time, and counting FB over four periods in every band would add
       more.
     - serious
     - Each band level is read from ring crossings over about five cycles after
       two of settling, with no operating point a band, and FB is counted in the
       fastest and slowest bands only.
     - The vco bench reads its levels this way at all nine points. The whole
       sign-off run, each bench's wall time from its log in the README. *Open*:
       a vco point takes 1116 to 1556 s, since the bank's clamps add devices on
       the ring's nodes and a level settles 8 ns after a bit turns off.
   * - W4
     - The thesis pump's mirror gate charges with a time constant of 100 to
       120 ps, so a 150 ps overlap leaves the mirror 75 to 78 % on and the
       charge near zero phase follows gate dynamics.
     - serious
     - The PFD's overlap at zero phase is at least four time constants of the
       slower mirror at every corner.
     - The pfdcp bench, which prints the time constants and the overlap beside
       its rows at every sample.
   * - W5
     - A 1 ns step undershoots by about 114 ps, so a static offset of a few tens
       of picoseconds or an unsettled tail could decide agree_pct.
     - serious
     - The zero crossing and the undershoot are taken relative to each run's own
       final value, fitted over the tail as a constant plus the slow
       exponential.
     - model_agreement at every corner (not met yet), and the model against
       itself with K_VCO ×1.0, ×1.05 and ×1.25. The bank's off switch drains
       are clamped, so the ring holds its frequency at a fixed control voltage
       (``benches/tb_vco_drift.sp``) and the loop bench gives the model no bank
       drift.

   * - X1
     - The model and loop benches at one corner shared one characterisation
       under ``build/``, keyed by a hash of its inputs, and the loop bench ran
       it as a second ngspice process beside its closed loop.
     - serious
     - No shared results and no cache. Each bench characterises in its own run
       folder, in sequence inside its own point, and the loop bench only what
       the step response needs.
     - Each model and loop point's log states its own characterisation and its
       wall time (the sign-off run).
   * - X2
     - The oscillator fit f = g(VC, T)/(C0 + code·ΔC) gave the lock band 12.5 %
       too little gain at tt.
     - serious
     - The model takes each band's own tuning and gain, with the period linear
       in code between characterised codes. Rows that the truer model misses
       are listed (ramp_band_steps at ss).
     - The loop bench's row model_kvco, the model's K_VCO at the preset band
       against the transistors' secant, within 3 % at every corner (1.64,
       2.19 and 1.22 % at tt, ss and ff from the last run's loop parameters).
       On the drawn VCO the row reads 1.59, 2.30 and 1.34 %, and every
       bandwidth and phase-margin row holds with the filter as it was
       (highest bandwidth 3.417 MHz at ff).
   * - X3
     - The model has no rails, and with REF stopped for 1 µs VC runs to -2.4 V.
     - serious
     - The pump characterised from 0 V to VDD, VC and VINT held within the
       rails, the oscillator characterised from 0 V to VDD.
     - The model bench's case ``pll_model PARAMS refgap`` at every corner locks
       from reset, stops REF for 1 µs 5 µs after LOCK rises and runs until 2 µs
       after the relock (rows ref_gap_vc_low, ref_gap_vc_high, ref_gap_lol and
       ref_gap_relock). The pump is characterised from 0 V to VDD, so its
       current runs out at each rail from the table itself. The unit tests
       drive VC into each rail with one PFD input missing on every corner's
       design file. On the drawn VCO (model of the extracted VCO, whole run of
       ``.ci/run`` at 8c405ea) VC and VINT stay between 8.9 mV and 0.884 V (73.7 % of VDD)
       at tt, 16.4 mV and 0.662 V (58.0 %) at ss and 4.5 mV and 0.830 V
       (65.9 %) at ff, LOCK falls 92.8, 91.7 and 94.3 ns into the gap with LOL
       set, and LOCK rises again 1.40, 1.36 and 1.40 µs after REF returns
       (model points of 1594, 1180 and 1715 s). In the tt run each output of the pump
       reads -0.14 nA (DN at 0 V) and -2.2 nA (UP at VDD) at its rail, and the
       ring runs at both ends of every staircase (408 MHz for code 63 at 0 V
       and 125 °C at the slowest).
   * - X4
     - Nothing on the chip sees the reference stop, and FB at exactly twice REF
       raises LOCK.
     - serious
     - A reference watchdog in the FB domain, and LOCK also needs the FB count
       within ±1.
     - Logic bench cases ``ref_gap_200_ns`` and ``ref_gap_1000_ns`` (REF held
       low from a rising edge of its grid, warm start on the tt oscillator of
       the model): REF_LOST and LOL set, LOCK low 89.23 ns after the last REF
       edge, LOL held once REF returns, relock 1.42 and 2.30 µs after REF
       returns and REF_LOST clear again. ``fb_2x_ref``: no LOCK over 400 cycles
       with FB at twice REF. Figures from the logic bench at commit 18077ec,
       the same in the whole run at 8c405ea. The model case of X3 stops REF
       for 1 µs at every corner, and the bring-up code reads REF_LOST while it
       holds lock (X10).
   * - X5
     - The vco bench stepped at 35 points a cycle, settled 8 ns after a bit
       turns off where the ring needs 10 ns, and never checked that a level had
       settled.
     - serious
     - 50 points a cycle, levels read over two cycles and refused when their
       first and last cycle differ by more than 0.01 %, settles from the bench's
       own probe, serpentine sweeps, the divider in its own deck.
     - *Open*: such a bench was built and, on the drawn VCO at ss and 125 °C,
       read every row in 2126 s, but a 1.5 µs run showed the ring still
       drifting 0.013 % per 100 ns after a step where the bank's drains are
       clamped, and each band's reading depended on its history by up to
       0.42 % (design notes, "Microsecond creep of the clamped bank drains").
       With its probe refusing a settle in the second half of a segment it
       stops at its probe. A sink on each off drain ended the drains' creep
       but loaded the ring and slowed the characterisation's settles, and with
       it the bench still stopped at its probe at ss and 125 °C, ff and 125 °C
       and ff and -40 °C, because the bank's gates share the input diode with
       the replica's feed (design notes, "A sink on each off drain"); it was
       taken out. The two-transient bench stands (``vco-creep``,
       ``vco-reading-history`` and ``vco-bench-time`` in ``signoff/pending``).
   * - X6
     - The filter fault reran the whole characterisation at three corners, and
       the pump fault was aimed at a row the clean design misses at ss.
     - serious
     - Each fault aimed at a row the clean design meets, on a short bench.
     - The pump fault is replaced by ``ladder_units_long`` on
       preset_settling (startup bench, about 20 s a point), and the drawn VCO's
       layout fault ``ring_inputs_straight`` is caught by lvs in seconds.
       The model-row fault ``filter_cs_quarter`` on phase_margin is in the
       sign-off configuration again, now that a model point is shorter (Z4).
   * - X7
     - The loop bench took LOCK from the last sample only and never checked the
       loop run's first phase error.
     - moderate
     - LOCK over the whole 20-cycle window, and the first cycle within 0.1 ns of
       the set phase error.
     - The loop bench at every corner, where locked needs LOCK high at every
       sample of the last 20 cycles, LOL clear over the whole run, and the loop
       run's first cycle within 0.1 ns of -1 ns. At tt on the logic of 18077ec
       the first cycle read -0.995 ns and LOCK held high over the window (loop
       bench at tt at b9aba56, schematics with the extracted VCO). In the whole
       run of ``.ci/run`` at 8c405ea the first cycle read -0.995 ns at every
       corner, and LOCK rose at cycle 36 and held over the window with LOL
       clear at tt, ss and ff.
   * - X8
     - The committed parameter cases of the model's unit tests described an
       earlier ring and named no commit.
     - moderate
     - Regenerated from a named run and read by a unit test, or removed.
     - The design files of all three corners, written by
       ``tests/cases/design_params.sh`` from the design values, are read by the
       model's unit test (``make unit``), which checks the rails, the bandwidth
       and the phase margin on each. The parameter files of tt, ss and ff are
       copied from ``params.txt`` of model bench runs on the drawn VCO with
       the pump characterised from rail to rail, each naming its run and the
       commit of its tree. The logic bench reads them, and the model's command
       test (``tests/unit/test_model_cli.sh``) checks that each gives the
       bandwidth and phase margin that its run printed.
   * - X9
     - NREF was read live during the search, NREF = 0 gave a 256-cycle window,
       and the reset had no synchroniser.
     - moderate
     - NREF latched at START and refused outside 8 to 127, a two-flop reset
       synchroniser, the start as a level.
     - Logic bench cases ``nref_written_in_search`` (NREF = 80 written at cycle
       50 of the first window, search ends at band 34 with count 64 as
       without the write), ``nref_0_refused`` and ``reset_release_-1_ps`` and
       ``reset_release_+1_ps`` (the sequencer in BIAS ten cycles after release,
       HOLD low on the 547th REF edge after release on either side), from the
       logic bench at commit 18077ec.
   * - X10
     - The bring-up code hangs without REF and reads no status bit while it
       holds lock.
     - moderate
     - Every wait bounded, every status bit read, a relock after LOL, STEPS
       counted over every lock, and the REF window narrowed by the timer's
       tolerance.
     - Model bring-up (``pll_model PARAMS bringup``, row bringup at every
       corner): with REF absent every write times out and the code ends in its
       no-reference status; a 1 µs REF gap halfway through the temperature
       ramp is counted as one loss with REF_LOST seen and ends in one relock
       with no STEPS reading lost; 47.5 and 52.5 MHz, the window's own edges,
       end in the error status, and 47.6 and 52.4 MHz lock. In the runs of X3
       every one of these held at every corner (bringup_errors 0): no REF
       ended in the no-reference status, and the gap's ramp counted one loss,
       REF_LOST once, one relock and its band steps (9 at tt, 2 at ss, 40 at
       ff) exactly, as again in the whole run at 8c405ea. A reference outside
       the window that is not refused counts as a failed step too (none in
       that run).
   * - X11
     - The ring gives 11.69 of the 12.36 ps jitter estimate while the loop draws
       4.41 of its 14 mW.
     - serious
     - The ring sized for the jitter row with margin before it is drawn.
     - The model's jitter row at tt on the drawn VCO. The ring, its references
       and the bank are four times their first size and the beta multiplier
       runs 25 µA a branch. On the drawn VCO the estimate is 6.48 ps at tt
       (ring 4.98 ps, L(1 MHz) -94.1 dBc/Hz), and the loop draws 10.91 mW at
       tt.
   * - X12
     - The pump's UP current exceeds DN by up to 5 % across the window at ss,
       and the pump leaks when off at a fast crossing.
     - serious
     - The headroom split again, the overlap from the pump's own current, the
       offset centred with charge, the leak cut.
     - *Open*: the pfdcp bench at every corner still misses the static phase
       error at ss.
   * - Y1
     - LOCK rises about 36 cycles after a warm start, so a count over 64 cycles
       and a run of three slow time constants leave no 20 locked cycles.
     - serious
     - The FB count over the same 32 cycles as the phase test, and a run of the
       longer of three time constants and LOCK's rise plus 20 cycles.
     - Logic part: the stagger cases of the logic bench raise LOCK 35 cycles
       after a warm start, two cycles later than before the reset synchroniser
       and none later for the count, and ``fb_2x_ref`` shows the count refusing
       a harmonic (logic bench at commit 18077ec). Loop part: the run lasts
       the longer of three slow time constants and 58 cycles (LOCK's rise at
       about 36, two cycles of margin, plus 20). At tt on that logic LOCK rose
       at cycle 36 of the transistor loop, and a run of 56 cycles (1.13 µs)
       kept it high over the last 20 (loop bench at tt at b9aba56). In the
       whole run at 8c405ea the runs were 58, 65 and 58 cycles at tt, ss and
       ff, LOCK rose at cycle 36 at each, and every corner locked.
   * - Y2
     - The vco bench of X5 and the loop's characterisation would take 400 to
       560 core-minutes.
     - serious
     - Settles from the probe, the divider in its own deck, about 15 minutes a
       vco point, the loop characterising only what it needs.
     - The wall time of each point in the README. The loop bench characterises
       only its preset band and two neighbours; the drawn VCO is simulated from
       its extraction with each transistor's fingers written once, about seven
       times faster than a device a finger. The characterisation's staircases
       drive a stand-in for the divider's first stage, and each level keeps
       its own wait. *Open*: the whole run of ``.ci/run`` at ffcc135, with
       the model's chains side by side and the filter fault in, took
       62.9 minutes on 8 cores, pll's spec checks 2618 s and its faults
       1097 s (``signoff-time``).
   * - Y3
     - A watchdog of 3 FB periods fires in the search with a slow reference.
     - serious
     - Armed only in RUN after its first toggle, 4 FB periods.
     - Logic bench cases ``cal_fail_20mhz`` (CAL_FAIL with the watchdog in),
       ``cal_fail_20mhz_watchdog`` (no REF_LOST over 10 µs of RUN at band 63
       after it), the REF gap cases of X4, and ``warm_start_watchdog`` (no
       REF_LOST and no LOL over 10 µs after warm starts with REF 5 ns early,
       aligned and 5 ns late).
   * - Y4
     - An extraction at 0.45 to 0.8 of the bare ring puts the fastest band at ss
       and 125 °C below 880 MHz.
     - serious
     - The present ring drawn and extracted first, its wire loads set from that
       extraction, then sized and drawn again.
     - drawn_vco_reach on the extracted VCO (``signoff/vco.toml``) at every
       corner and at -40, 27 and 125 °C: the first drawing reached 800.7 MHz at
       ss and 125 °C and missed; the ring sized four times on that
       extraction's loads and drawn again meets it everywhere, by 6.455 MHz at
       worst (slowest band at VLO at ff and -40 °C) and 151.98 MHz at ss and
       125 °C.
   * - Y5
     - NREF = 255 is accepted and the search ends at band 0 without an error.
     - moderate
     - NREF refused outside 8 to 127.
     - Logic bench case ``nref_255_refused``: NREF reads 64 after the write,
       and the search ends at band 34 with count 64 and LOCK (logic bench at
       commit 18077ec).

Review of the drawn VCO
-----------------------

The plan was read again once the VCO had been drawn and every bench ran on its
extraction. A test is marked *open* where the part that runs it is not built
yet, as above.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - Z1
     - model_agreement missed at ss (27.9 %) and ff. On the same ss record a
       model started 0.3, 0.5 and 0.65 MHz higher read 15.0, 5.5 and 4.3 %, so
       a 0.07 % error in the ring's frequency at the preset decided the row.
       The preset run stepped trap at 25 ps, which reads the ring about 0.13 %
       slow, while the closed loop's events cut its steps to about 13 ps.
     - serious
     - The preset run, the bank run, the pre-run and the closed loop step at
       10 ps, and the preset read again at 5 ps must agree within 0.02 %. The
       loop bench prints both readings, their difference and both runs'
       fitted final values beside agree_pct.
     - model_agreement on the loop bench at the converged step: 3.97 % at tt
       (check 0.0153 %), 4.50 % at ss (0.0151 %) and 6.37 % at ff
       (0.0171 %), ``signoff sim`` of the loop bench at each corner at
       50a3f4e, and the same in the whole run of ``.ci/run`` at ffcc135. The
       project's row converged_step judges the check at every corner.
   * - Z2
     - static_phase_error misses at ss (192.7 ps, 3 of 12 samples over 150 ps).
       Each sample's offset moves by about +90 ps from VLO to VHI on a random
       part whose spread grows with the overlap, and the overlap is 1.83 ns at
       ss because the mirrors conduct only about 0.8 ns after the PFD's edge.
     - serious
     - The pump's turn-on made shorter, then an overlap of max(on_up, on_dn)
       plus a margin that follows the mirrors' own turn-on, and the UP side's
       turn-on at VHI brought to the DN side's at VLO.
     - *Open*: the fourth attempt shortened the pump's turn-on to 98 % to
       1.20 to 1.33 ns at ss, but the overlap stays at the fixed chain's
       1.80 ns, and static_phase_error gives 199.11 ps at ss sample 2 (3 of 12
       samples over 150 ps), 137.56 ps at tt and 126.69 ps at ff (pfdcp bench
       at each corner at 5e0a4d1). The offset still moves by +94 to +97 ps from
       VLO to VHI at ss. The pfdcp log gives each level's offset, both time
       constants, both 98 % times and overlap − max(on_up, on_dn), 485 to
       545 ps at ss, 340 to 380 ps at tt and 171 to 194 ps at ff. The whole
       run of ``.ci/run`` at b8c804b gave the same static_phase_error
       figures. The row stands in ``signoff/pending`` with four recorded
       attempts.
   * - Z3
     - The model builds the pump's charge from DC currents times the PFD's
       on-times, which gives it a static phase error of about 80 ps at ss,
       while the transistor pump's charge a cycle at aligned edges amounts to
       about 1 ps. agree_pct is taken against each run's own final value and
       does not see it.
     - moderate
     - After the specification stands, the charge of each paired pulse comes
       from a transient table over offset and VC, while the PFD stays an
       event machine.
     - The loop bench prints model_final_ps and transistor_final_ps beside
       agree_pct: 57.6 against 41.3 ps at tt, 81.0 against 23.2 ps at ss and
       40.4 against 12.7 ps at ff (the runs of Z1), and on the pump that
       switches its output cascodes 82.0 against 9.9 ps at tt, 121.7 against
       34.2 ps at ss and 53.4 against −32.2 ps at ff, with agree_pct 12.57,
       4.45 and 2.96 % (whole run of ``.ci/run`` at b8c804b). The table's
       test is open.
   * - Z4
     - The circuit fault that moves a row of the model was out of the run.
       A fault reruns its row at every corner, and a model point took 20 to
       29 minutes because its 24 to 30 staircases ran one after another.
     - serious
     - Each temperature's staircases form a chain of their own, and the three
       chains run side by side, one ngspice process each in its own folder
       inside the point's run folder. A chain takes its first guesses from its
       own probe of the first code, and each level's wait from the codes before
       it in the same chain. The chain at the corner's temperature ends with
       the divider run, and a chain that fails stops the others and fails the
       bench. The filter fault ``filter_cs_quarter`` (C_S at a quarter) is
       aimed at phase_margin.
     - The model bench alone through ``signoff sim`` at 575abee (schematics
       with the extracted VCO). At tt the chains took 303, 346 and 354 s, the
       27 °C chain with its divider run of 47 s, and the point 737 s with the
       jitter estimate (333 s), every model row met. At ff the chains took
       325, 381 and 637 s and the point 694 s, with a phase margin of 69.80°,
       and at ss 338, 340 and 385 s and the point 441 s.
       On a copy of the tree with the fault applied the phase margin read
       48.35° at ff (753 s), 43.57° at ss (430 s) and 46.84° at tt (802 s),
       each under the 50° of the row. The faults section of the whole run of
       ``.ci/run`` at ffcc135 caught it at every corner with the same
       figures. With each chain as two streams the whole run at b8c804b
       caught it at every corner (46.69° at tt, 43.41° at ss, 48.27° at ff).
   * - Z5
     - The drawn VCO's box is 817 × 426 µm and mostly empty, and its ring
       nodes run hundreds of micrometres, which is the wiring the ring was
       sized up against.
     - moderate
     - After the specification stands, a compact floorplan and the ring sized
       down again on that extraction.
     - *Open*: vco.area_um2, drawn_vco_reach and the power row hold the
       present drawing; the compact floorplan is not drawn.
   * - Z6
     - The vco rows have 6.5 MHz of margin at the low end, and the bank's off
       drains creep for microseconds, so a band's reading depends by up to
       0.42 % on what ran before it.
     - moderate
     - The followers' gates get a bias leg of their own, and the bank is set
       again for at least 15 MHz at the low end.
     - *Open*: a variant with a fixed 50 fF plate on each ring node and the
       bank 11 % larger (``signoff run signoff/vco.toml`` at ecb28bb, SIGNOFF
       PASS) read the slowest band at VLO at 626.36 MHz at ff and −40 °C and
       680.35 MHz at sf, −40 °C and 1.26 V with bcs passives, and met every
       vco row at ff and ss, but the model's temperature ramp at ss then took
       one band step against two in the whole run of ``.ci/run`` at 33e6d57,
       so it was taken out (design notes, "Range at the skewed corners"). The
       VCO as drawn keeps 6.5 MHz at the low end at ff and −40 °C (713.54 MHz,
       vco bench in the whole run of ``.ci/run`` at b8c804b). Its vco bench at
       every crossing (``benches/crossings.sh`` at 36e9e76, Crossings) reads
       770.12 MHz at sf, −40 °C and 1.26 V, a largest step of up to 2.876 %
       where wcs passives meet transistors faster than ss, and K_VCO at
       800 MHz up to 455.0 MHz/V at the hot crossings with fast nmos; these
       stand in ``signoff/pending`` as ``crossing-range-sf``,
       ``crossing-band-step`` and ``crossing-kvco``. ``vco-creep`` and
       ``vco-reading-history`` stay open; the followers' bias leg was not
       built.
   * - Q1
     - An overlap set at four mirror time constants (0.94 ns at ss) ends with
       both mirrors below half current, and a delay that follows the pump's
       current alone would be a dead zone with fast transistors at 1.14 V and
       125 °C.
     - serious
     - The pump's turn-on shortened first, and the overlap made max(on_up,
       on_dn) plus a margin from a replica of the mirror gate's slew.
     - *Open*: the pump's turn-on is shorter (see Z2) and the pfdcp bench
       prints overlap − max(on_up, on_dn) for each sample and fails a sample
       where it is below zero. It stays above zero in every sample at tt, ss
       and ff and at every crossing without mismatch (119 to 616 ps at the
       crossings, ``benches/crossings.sh`` at f8a4aad and again on the VCO as
       drawn at 36e9e76), and in every sample of
       the whole run of ``.ci/run`` at b8c804b. The overlap
       still comes from the fixed chain, because a reset from a half-size
       replica of the up mirror tried in design decks ended 0.08 ns before
       the pump's 98 % point with fast transistors at 1.14 V and 125 °C.
   * - Q2
     - With the staircases, the preset run and the closed loop all at the
       converged step, a loop point would take 33 to 36 minutes.
     - serious
     - Only the runs whose frequency the comparison uses step at 10 ps. The
       band search, the secant and the characterisation's staircases stay at
       fifty steps a cycle, because they only place the preset and give the
       slope near it.
     - The loop bench's wall time a point at the converged step, with one or
       two other simulations on the machine: 1251 s at tt (closed loop
       908 s, and 642 s for the same deck at 25 ps run beside it), 1323 s at
       ss (948 s) and 1462 s at ff (1018 s). In the whole run of ``.ci/run``
       at ffcc135 the loop points took 1658 to 2028 s (closed loops 1027 to
       1323 s), and each point's wall time is in the README.
   * - Q3
     - The jitter estimate needs the lowest-bandwidth point and the PFD table,
       so it cannot run beside the chains, and the model-row fault reruns all
       three model points, about 12 to 14.5 minutes alone.
     - serious
     - The chains run side by side and the jitter estimate after them. The
       faults are budgeted at 20 minutes with the whole run within 60.
     - The points of Z4 (737 s at tt with the jitter estimate, 441 s at ss,
       694 s at ff; with the fault 802, 430 and 753 s). In the whole run of
       ``.ci/run`` at ffcc135 the model points took 599 to 892 s and the
       faults section 1097 s, because signoff gives each of the three
       faults two of the eight cores, so the filter fault's model points ran
       two at a time. With the waits from each chain's probe the model
       point at ff alone took 756 s at 0367c38 on a busy machine, its chain
       at 125 °C running each staircase once (699 s). In the whole run of
       ``.ci/run`` at 4dd23c8 the faults section took 1065 s (model points
       747 s at tt and 485 s at ss, then 574 s at ff), and the run 67.4
       minutes. Each chain of four codes or more now runs as two streams, and
       the loop bench characterises beside its preset and closed loop
       (design notes, "Staircases of a chain one after another"). In the
       whole run of ``.ci/run`` at b8c804b the faults section took 650 s
       (model points 580 s at tt and 326 s at ss, then 319 s at ff, the
       fault caught at every corner), the spec checks 2441 s (loop points
       1549 to 1991 s, model points 516 to 773 s), and the whole run 52.4
       minutes on 8 cores.
   * - Q4
     - A charge-per-cycle table books nothing for an output held while REF is
       missing, where the transistors take VC to 0 V in about 0.34 µs.
     - serious
     - The PFD stays an event machine; only paired pulses take their charge
       from the table, and an output held past its last entry delivers the DC
       current.
     - *Open*: the charge table waits until the specification stands. Today
       every pulse delivers the DC current, and the model's REF-gap case
       (ref_gap rows) runs on it.
   * - Q5
     - The table needs reltol 1e-5 to hold its charge within 0.05 fC, 11 to
       18 CPU-minutes a point over 35 offsets and 13 levels.
     - serious
     - Dense offsets within ±2 ns at four or five levels, timed and budgeted
       before the table goes in.
     - *Open*, with Q4.
   * - S1
     - static_phase_error misses at ss (199.11 ps, sample 2) after four
       attempts. The two pulse ends differ by −63 to +106 ps over the 12 ss
       samples, because each side ends through its own weak pull-up; the
       pump's own charge mismatch leaves an sd of 58 ps at ss; the overlap is
       1.79 to 1.88 ns where the slower mirror reaches 98 % at 1.28 to
       1.33 ns; and the offset rises about 95 ps from VLO to VHI through the
       output cascodes.
     - serious
     - The fifth attempt: the pulses end on one reset from a half-size replica
       of each side's switching path (T2), the slope is corrected on the
       reference side (T3), and the output's source nodes are held between
       pulses. The mirrors keep a time constant near 0.15 ns at ss (111 to
       154 ps), and their degeneration was tried and dropped (design notes).
     - static_phase_error at every corner with 12 samples: at most 83.53 ps
       at ss, 113.97 ps at tt and 116.15 ps at ff (pfdcp bench through
       ``signoff sim`` at a747e97, schematic), and the same in the whole run of ``.ci/run`` at dab6531. The pfdcp log
       prints each sample's pulse-end difference, both on-times, the overlap
       less the later 98 % point, the offset and the idle current at each
       level. These are read within three reference cycles of the bench's
       operating point, before the pump's flat loops settle. At ss, 1.14 V,
       -40 °C the row fails once settled from a supply ramp
       (``crossing-pump-cold-op``).
   * - S2
     - The pump sets the in-band phase noise (−96 dBc/Hz from 300 kHz to
       1 MHz at tt) and gives 4.10 of the 6.62 ps of jitter, with its mirrors
       in moderate inversion for a 1.2 ns overlap.
     - moderate
     - The shorter, tracked overlap of S1.
     - jitter row and the model bench's share by source: 6.61 ps at tt with the pump's share at 4.14 ps
       (model bench through ``signoff sim`` at dab6531), against 6.62 and
       4.10 ps before. The tracked overlap came out about 60 ps longer than
       the fixed chain's at tt (``pfd-overlap-window``), so the pump's share
       did not fall.
   * - S3
     - The quadrature output, the specification's later work, was neither in
       the plan's ports and rows nor listed as not built.
     - moderate
     - CK800Q from the ring's first stage through a third buffer with its own
       bias leg, a matching load on the second stage, QEN in CTRL, and rows
       for skew, duty, the current with QEN low and lock through a QEN
       toggle.
     - *Open*: not built; ``quadrature-output`` in ``signoff/pending``.
   * - S4
     - K_VCO reaches 455 MHz/V at fs, 1.14 V and 125 °C, which from K_VCO
       alone would put the crossover near 3.75 MHz, close to the 4 MHz limit.
     - minor, refuted by a run
     - None: the model bench at that crossing read 1.89 to 3.18 MHz and at
       least 66.6° of phase margin in the review's run, since the estimate
       from K_VCO at 800 MHz alone overstated the crossover. A later gain
       calibration may only lower the pump current and must resolve the gain
       to a few percent.
     - The model's bandwidth rows at each corner; K_VCO at each crossing in
       the Crossings document. The model bench at that crossing was not run
       again here.
   * - S5
     - The drawn VCO is still the sparse first drawing (348,215 µm²), the ring
       takes 8.74 of the loop's 10.87 mW at tt, its bank's drains creep, and
       at the skewed corners the range and the band step miss.
     - moderate
     - A compact drawing of at most 40,000 µm², a restoring path on each off
       drain and a gate leg of its own for the clamps, range and step set for
       sf and fs, and the ring sized again on that extraction.
     - *Open*: the VCO is not drawn again yet; ``vco-creep``,
       ``crossing-range-sf`` and ``crossing-band-step`` stand in
       ``signoff/pending``.
   * - S6
     - The ring's phase noise is led by flicker of the control and bias path
       up to about 15 MHz (−94.1 dBc/Hz at 1 MHz free-running at tt, a figure
       of merit of −142.7 dB at 8.74 mW).
     - moderate
     - With the new drawing, longer devices in the V-to-I, replica and bias
       mirrors and the bias noise filtered before the feeds, then the ring
       sized down.
     - *Open*, with S5.
   * - T1
     - A 10 ps quadrature skew can't be met with today's buffer: its delay
       from the input crossing spreads with an sd of 12.1 ps over mismatch
       seeds at tt, from the input offset of its small pair.
     - serious
     - Buffers designed for matched delay, with the input offset kept out of
       the timing, proven by a buffer-pair run with 12 samples at each
       corner before the quad bench is trusted.
     - *Open*, with S3.
   * - T2
     - One replica can't follow the later of the two mirrors, since the slower
       side is DN at ss and UP at tt and ff, and the PFD has no shared reset.
     - serious
     - A replica of each side's switching path, whose outputs RU and RD drive
       the series devices of the PFD's reset stacks, and strong pull-ups, so
       both pulses end on one reset that waits for the later mirror.
     - pfdcp at 12 samples a corner: the pulse-end difference has an sd of
       3.85 ps at ss, 2.93 ps at tt and 2.17 ps at ff (at most 12.9 ps).
       *Open* for the overlap window: overlap less the later 98 % point
       reads 245.5 to 425.1 ps over the three corners' samples, above
       0.35 ns at tt and ss, and 71.8 ps at ff, 1.14 V, 125 °C and
       145.8 ps at fs, 1.14 V, 125 °C without mismatch (``pfd-overlap-window``
       in ``signoff/pending``). The crossings are in the Crossings document.
   * - T3
     - A higher output impedance does not fit the headroom at 1.14 V, and a
       regulated output cascode can't live with its gate switched to the
       rail between pulses; neither touches the lv NMOS cascode's leak.
     - serious
     - The switched output stack stays. The slope is corrected on the
       reference side by a slow loop that matches the diode's drain to a
       replica output branch at a buffered copy of VC, and the output's
       source nodes are held at their on-level between pulses.
     - The pump table at ss, 1.14 V without mismatch: up and dn within 0.52 %
       of their VMID values at VLO and VHI (design deck). The offset's change
       from VLO to VHI stays within -14.6 to 11.8 ps at ss, 10.1 to 22.9 ps at tt and
       15.0 to 22.3 ps at ff over the 12 samples (whole run of ``.ci/run`` at
       dab6531), against about +95 ps at ss before. The idle current reads
       0.80 to 1.07 nA at ss over 12 samples and 5.82 nA at ff, 1.14 V,
       125 °C without mismatch.
   * - T4
     - A gain calibration from two counts resolves the gain to ±18 to ±25 %,
       and the crossover still moves with temperature after it.
     - serious if adopted
     - No calibration is built (S4).
     - The model's bandwidth rows at each corner.
   * - T5
     - A gate leg of its own for the clamps removes only the kick into the
       replica's feed; the creep comes from the one-sided follower clamp.
     - moderate
     - A restoring path on each off drain that does not load the ring, beside
       the separate leg.
     - *Open*, with S5: a 1.5 µs drift run at ss and ff and 125 °C and the
       settled vco bench once the VCO is drawn again.
   * - T6
     - The quad bench had no line in the time budget, and its 36 extracted
       ring samples would take the run to about 60 to 64 minutes.
     - moderate
     - The quad bench reads VMID only, budgeted from one timed sample.
     - *Open*, with S3.
