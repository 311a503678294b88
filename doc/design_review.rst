Design review
=============

The plan was read by reviewers who had no part in it, with only the specification, the plan,
the locked limits and the kit notes. They worked concrete cases through it by reading and
arithmetic. A second reading of the plan and the specification added cases 11 to 15, and a reading of
the built lane against the plan for the logic and the model added cases 16 to 20. A reading
of the plan's margins at the input added cases 21 to 25, and a reading of the built design's
figures added cases 26 to 33, in the second table. Each
fault was checked against the plan before it was fixed, and no limit was eased. The last
column names the run or test that covers the fix, or the ``signoff/pending`` row that stands
for it while the part is not built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Bandwidth was budgeted as if the stages were one pole, and the trace had no length, so
       the front end reached only 4.8 GHz before the photodiode, trace and pad.
     - serious
     - Channel fixed at 50 ohm and 6 ps (120 fF). Bandwidth budgeted as the product of the
       responses, with the photodiode, trace and pad in the TIA's.
     - ``frontend`` bench at ss (row ``bandwidth``); wire_scale 2 recorded in the datasheet
   * - 2
     - The offset loop's 1 MHz was its filter corner, so the closed-loop low corner was 23 to
       46 MHz and a 31-bit PRBS31 run drooped by half. The S2D average had no corner.
     - serious
     - Closed-loop low corner of the offset loop and the S2D average at most 0.5 MHz, loop
       gain 150, filter near 3 kHz, sense amplifier behind the filter resistor.
     - ``frontend.low_corner_mhz`` at every corner (own row ``offset_loop_low_corner``)
   * - 3
     - The coarse search could end a whole coarse step from the target, beyond the fine range,
       and the retrain repeated the same search forever.
     - serious
     - Nearer of the two codes, fine range about 2 coarse steps (2.5 before the coarse unit
       grew for ff at 100 C), one FINE retry after a coarse step, every return to COARSE
       counted.
     - ``logic`` bench (row ``logic_bench``): ``coarse_sweep`` moves the tt, ss and ff DCO
       tables across one coarse step in tenths, each LOCKED within 50 us with fine at least 8
       from an end; ``range_fail`` ends in CAL_FAIL (range)
   * - 4
     - Lock waited for PRBS sync, so payload that is not PRBS could never stay locked.
     - serious
     - Lock from frequency, guard band and balanced up/dn. PRBS sync is a status only.
     - ``logic`` bench cases ``payload_not_prbs`` (seeded random payload, LOCKED for 100 us)
       and ``rate_step`` (3000 ppm step leaves LOCKED within one window and relocks)
   * - 5
     - A count of clk500 cycles was coarser than the fine step, so FINE ended inside the
       counter's quantisation.
     - minor
     - The counter reads the last fraction of a DCO/32 period in clk2g cycles (0.98 MHz a count).
     - ``logic`` bench case ``cold_lock`` at +200 and -200 ppm on each corner's table: fine
       code equal to the best code after FINE
   * - 6
     - Neither planted circuit fault was sure to fail: the model read the proportional step at
       the DCO's ports, and la_offset could settle on the balance point of a reversed loop.
     - serious
     - The model measures the proportional step through the phase detector. la_offset settles
       from a perturbed start. The dco bench prints each step signed, intended direction
       positive.
     - ``dco`` bench (``prop_up_a_mhz`` ... signed); ``la_offset`` settles each sample from a
       kick; fault ``bbpd_up_dn_swapped`` fails ``bbpd_function`` and, as
       ``bbpd_up_dn_swapped_model``, ``lock_time`` through the model's measured sign; fault
       ``la_offset_loop_reversed`` fails our row ``la_offset_settled``
   * - 7
     - The proportional and fine steps had no margin at ss, because both scale with the
       capacitors' spread and the ring's own V/I.
     - serious
     - Budgets carry both spreads. Most of each ring node's capacitance is designed.
     - ``dco`` bench at ss and ff (rows ``dco_fine_step``, ``dco_proportional_step``)
   * - 8
     - With doubled wire loads the top of the ss range fell under 4.4 GHz.
     - minor
     - Coarse range re-centred to 3.2 to 5.6 GHz at tt.
     - ``dco`` bench at ss with wire_scale 2, recorded in the datasheet
   * - 9
     - The lane set only the offset-loop capacitors, so the S2D reference started a half swing
       away and the lane failed from the bench, not the circuit.
     - serious
     - Offset-loop and S2D reference nodes set by .ic, photocurrent at its mean through the
       start delay.
     - ``lane`` bench prints both at the first compared bit and fails beyond 2 mV
   * - 10
     - The CPU table did not close (about 700 DCO codes a corner).
     - minor
     - One code-stepped DCO transient a corner with a stated reduction.
     - ``dco`` bench CPU time, whole sign-off run time in the datasheet
   * - 11
     - The four sampler streams change a quarter DCO cycle apart, and all four demuxes sample
       them on the same clk2g edge, so one stream can slip a cycle and pair edges with the
       wrong data while the data bits still compare.
     - serious
     - A retimer brings all four streams to clk90 (D0 through clk180 first), and the divider
       is clocked by clk270, so clk2g edges fall mid-way between the retimer's changes.
     - ``lane.edge_errors`` (own row ``edge_order``)
   * - 12
     - The coarse search runs the logic from the DCO it is searching, up to about 4.4 GHz at
       ss after the first step, while the logic is timed for 4 GHz.
     - serious
     - Every frequency the search can visit must be inside the signed-off period (see the
       training note).
     - The coarse search climbs from the slowest code (see the training note); ``model`` bench
       prints ``search_fmax_ghz`` over every training run; pending: ``flow`` and the row that
       holds the flow's clock above it
   * - 13
     - A 3 kHz filter with capacitors to ground leaves the filter nodes far below the LA common
       mode for tens of microseconds after power-up, so the sense pair is off when TRACK starts.
     - serious
     - Filter capacitor between oc_p and oc_n, so the common mode follows at once. Power-up
       settling is measured.
     - ``frontend_powerup`` bench; the ``model`` bench measures the settling itself and holds
       the samplers' data off until then, so it is inside ``lock_us`` (row ``lock_time``)
   * - 14
     - Re-centring the fine bank while locked went through FINE with ``prop_en`` low, losing
       about 98,000 bits, or a bare coarse step of 12,500 ppm.
     - serious
     - Hitless re-centring: coarse and the equivalent fine step in one clk500 cycle.
     - ``logic`` bench case ``temperature_drift``: two hitless re-centrings on PRBS7 with no
       bit error
   * - 15
     - The retry count never cleared, so a lane that relocked twice over a month went to
       CAL_FAIL at its third disturbance.
     - serious
     - The count clears after LOCKED holds 1 ms, and a register write restarts from CAL_FAIL.
     - ``logic`` bench case ``repeated_loss``: four losses of lock, each relocked after more
       than 1 ms in LOCKED, never CAL_FAIL
   * - 16
     - A counter that counts whole DCO/32 periods and reads only the last fraction loses up to
       15 clk2g cycles, 2.8 coarse steps at k = 5, and its error drifts with the reference
       phase near lock.
     - serious
     - The counter counts clk2g cycles between two synchronised reference edges, so both ends
       of the window are read to one clk2g cycle.
     - ``logic`` bench case ``reference_phase`` (16 reference phases, every reading within one
       count); ``tests/test_rtl.py`` at k = 5 and k = 8
   * - 17
     - A fitted DCO period law can be 0.7 % off at the lock codes, beyond what the
       proportional path pulls on PRBS7, so the lane slips.
     - serious
     - After the RTL locks on the model, the bench measures the ring at the lock codes and
       their fine neighbours, puts them in the table and trains again.
     - own row ``model_dco_error`` (``model.dco_error_mhz``, each lock code left out of the
       table); the ``lane`` bench starts from the codes found
   * - 18
     - With faults rerunning their rows, the CI's CPU time passed its 200-minute budget.
     - serious
     - la_offset stops after three unsettled samples; the model measures the DCO only at the
       codes that training needs; the lane does no code search of its own.
     - the whole sign-off run's CPU time, recorded in the datasheet
   * - 19
     - The logic runs from the DCO it searches, and a binary search that reaches code 0 at ff
       clocks it at 6.8 GHz.
     - serious
     - The coarse search starts at the slowest code and climbs four codes at a time.
     - ``model.search_fmax_ghz`` over every training run; pending: the row that holds it under
       the flow's clock
   * - 20
     - Under the swapped up and dn fault training never locks, and a model bench that stopped
       with an error would count as no catch.
     - serious
     - The model bench prints every figure it owes when training fails (lock_us as the give-up
       time, jitter tolerance 0, sensitivity at a ceiling) and exits 0.
     - fault ``bbpd_up_dn_swapped_model`` on row ``lock_time`` at every corner
   * - 21
     - A DC-cancellation loop held a decade under the offset loop's low corner takes at least
       32 us to settle, and a target at the TIA's trip point holds the TIA output 26 mV away at
       the nominal mean, so the S2D reference settles after 82 us, past power-up and lock. The
       trip-point target also lifts the S2D input by 23 mV and costs 1.6 dB of S2D gain.
     - serious
     - The loop (``analog/dccancel.sp``) senses the TIA output through a 1 MHz filter against a
       scaled replica of the TIA at the nominal input, and sinks the excess at the TIA input.
       At the nominal 42 uA mean it rests on a clamp that holds its sink near 0.5 uA and keeps
       both integrator nodes at their working levels, so it has nothing to settle and no
       wind-up. It is in series with the S2D average and the offset loop.
     - own rows ``dc_cancellation_crossover`` (10 to 200 kHz at a 420 uA mean) and
       ``dc_cancellation_range`` (at least 500 uA at a 580 uA mean) at tt, ss and ff (records
       ``frontend_C``, crossings ``crossed/frontend_X``); ``offset_loop_low_corner`` with the
       loop present; ``frontend_powerup``, whose settling check holds the loop's gate; the
       model's lock state and ``lock_time``; the lane's settled check (node ``xdc.g``). A step
       of the light from 42 to 420 uA, run after these records, left the loop in a limit
       cycle; its fix and a row on the step stand in pending ``dc_cancellation_step``
   * - 22
     - LOS is asserted from reset until the front end settles. A sequencer that holds on LOS
       before COARSE locks at about 54 us with the FINE retry, and one that ignores LOS times
       out in the dark and stays in CAL_FAIL after the light arrives.
     - serious
     - COARSE and FINE run whatever LOS says. After FINE the sequencer waits with the codes held
       and the TRACK timer stopped, and a loss in TRACK or LOCKED holds the codes and counts no
       retry.
     - not built: pending ``loss_of_signal``
   * - 23
     - The gain from photocurrent to the S2D output spreads 9.8 dB over the crossings, more than
       the 7.6 dB between a fixed threshold's assert and clear levels, and a wide detector pair
       on the S2D output pulls its pole to about 3 GHz.
     - serious
     - The detector compares with the rectified response of a replica to a reference current,
       and is fed through a small buffer.
     - not built: pending ``loss_of_signal``
   * - 24
     - Feeding the decision noise into jitter tolerance would loosen the row's stated 2.5 uA rms,
       and 1.6 uA rms of decision noise would leave the sensitivity budget over 25 uA pp.
     - serious
     - jitter_tolerance keeps exactly the specification's 2.5 uA rms, 0.01 UI and offsets at
       their limits. The decision noise feeds only the sensitivity, the bathtub and the printed
       margins, and is budgeted at 1.5 uA rms for the band-limited front end.
     - ``tests/test_model_bench.py``
       (``test_jitter_tolerance_keeps_the_specification_assumptions``,
       ``test_both_noise_figures_are_printed``); the ``model`` bench's notes at every corner
   * - 25
     - The CPU budget did not close with the new benches: a bandwidth trim set by the logic
       would need every front-end bench to train first, and an LOS transient over its assert
       time is 48,000 bits.
     - serious
     - The bandwidth pole tracks the corner in the circuit. LOS thresholds come from DC sweeps
       and its times from one short transient. Room is made first in the lane and flow benches.
     - the whole CI run's CPU time with faults, recorded in the README; the band-limiting
       poles are capacitors across the LA's feedback resistors, with no trim (row
       ``bandwidth_floor``)

Review of the built design
--------------------------

A reading of the built design's figures against its rows found the cases below. Each names
the run or test that covers its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The sensitivity took the input noise to 6 GHz (1.02 uA rms at tt), while the samplers
       see the whole LA band: 2.31 uA rms to 40 GHz at tt and 2.43 at ss.
     - serious
     - The decision noise (the LA output noise to 40 GHz and the sampler's own noise over its
       measured integration time, both over the mid-band transimpedance, added in power) feeds
       the sensitivity, the bathtub and the printed margins. The noise row stays at 6 GHz.
     - ``frontend`` bench (``decision_noise_uarms``) and ``model`` bench
       (``decision_noise_model_uarms``, row ``sensitivity``) at tt, ss and ff;
       ``tests/test_blocks.py`` (``test_pair_noise_known_answer``), ``tests/test_model.py``
       (``test_sensitivity_takes_the_decision_noise``); pending ``sensitivity_decision_noise``
       while the stretch row is missed
   * - 27
     - The model's eye agreement was judged only at 50 uA pp, where both the lane's and the
       model's LA clip, so it confirmed the clipped swing rather than the model's gain and
       pulse response.
     - serious
     - A second comparison at 5 uA pp on the 42 uA mean, where the LA is linear, with the four
       samplers clocked through inverter drivers, on the same bits and eye definition.
     - own row ``model_agreement_linear`` (``frontend_linear.edge_eye_error_pct``) at tt, ss and ff
   * - 28
     - The model's LA residual offset was the operating point without mismatch (2.2 uV at tt),
       against 4.5 mV at 3 sigma from the la_offset bench.
     - serious
     - The block measurement settles the LA on the la_offset bench's first 12 seeds and
       carries their mean and sigma. The budget takes abs(mean) + 3 sigma, as for the sampler.
     - ``model`` bench (``la_residual_model_mv``); ``tests/test_model.py``
       (``test_offset_limits_take_each_mean_and_three_sigma``), ``tests/test_blocks.py``
       (``test_la_offsets_carry_mean_sigma_and_seeds``)
   * - 29
     - A target written above the DCO's top sent the climb to code 0, and clocked the logic at
       6.3 GHz (tt) to 7.2 GHz (ff) against the 4.5 GHz that the flow is timed for.
     - serious
     - TARGET saturates at 4096 (4 GHz), so the climb, which stops at the first code that
       reaches the target, stays within about 4.28 GHz. The logic bench fails every case whose
       DCO passes 4.285 GHz, both proportional lanes included.
     - ``logic`` bench (row ``logic_bench``): cases ``target_ceiling`` and
       ``range_fail/side=high`` (a DCO whose top is 3.9 GHz ends in CAL_FAIL (range));
       ``tests/test_rtl.py``
   * - 30
     - The logic bench ran on committed parameter sets that nothing tied to the current
       netlists.
     - serious
     - Each set carries a sha256 of the blocks bench's leaf cells, decks, corner settings and
       measurement code (``tb/params_digest.py``), written by ``make params``. A set whose
       digest differs counts as a failure.
     - ``logic`` bench records ``parameter_digest/corner=tt``, ``ss`` and ``ff``;
       ``tests/test_logic_bench.py``
   * - 31
     - The reference-phase case stepped the reference by exactly one clk2g period, so the
       synchroniser always saw the same phase.
     - minor
     - 16 steps of 17/16 of a clk2g period, which land on every sixteenth of a clk2g period
       across one DCO/32 period.
     - ``logic`` bench case ``reference_phase`` (every reading within one count)
   * - 32
     - The lane bench stopped before the lane at ss cold (the model's limiting deck, "singular
       matrix") and at ff hot low (the model's ring operating point, "trouble with node
       iref"). A transient from power-up settles every bias at its operating point, so the
       solver, not the circuit, was at fault. The ring table then failed at ff hot low and at
       ff high RC.
     - serious
     - The limiting deck is seeded from the front end's own operating point, the model's ring
       decks share the dco bench's retry without ``noopiter``, the table's climb switches units
       on and waits 2 ns after switching coarse units off, and its windows hold 1.5 law
       periods.
     - ``make lane-crossings`` (records ``doc/runs/crossed/lane_*.csv``);
       ``tests/test_crossing_decks.py``
   * - 33
     - The lane started from the offset loop's idle state, while under data the filter nodes'
       common mode sits about 40 mV lower.
     - serious
     - Fixed with case 36: the common-mode target is the trip point of a replica of the LA's
       last stage, and the lane starts from the state under data that its bench finds as a
       fixed point. Earlier runs of the tt lane with the filter nodes moved toward that state
       (-0.6 to -5.5 mV) on the former target are kept in ``doc/failures.rst``.
     - ``lane`` at tt, ss and ff (records ``lane_C``); ``doc/failures.rst`` ("Lane start
       state against the state under data", "Lane eye from the state under data")
   * - 34
     - la_offset at ff devices, 0.735 V, 0 C and R and C 15 % high gave 59.67 mV against
       10 mV, with one of 100 samples stuck at -191 mV. The offset loop had run out of
       injection current: the S2D currents that it must balance follow iref, while its tail
       follows Rbias and is smallest against them there.
     - serious
     - The injection tail grows from 160 to 192 fins at the same loop gain (injection pair 64
       to 40 fins, sinks 80 to 64), which gives 52 uA a side of range at that crossing against
       44. The reversed-loop fault patch was regenerated for the new lines.
     - ``la_offset`` at tt, ss, ff and the four crossings (records ``doc/runs/la_offset_*.csv``
       and ``doc/runs/crossed/la_offset_*.csv``); fault ``la_offset_loop_reversed``
   * - 35
     - The CI run took 239 CPU minutes, over the 200 that a 2-core machine can take. The
       lane bench repeated at each corner the model bench's block measurements (about 300 CPU s
       a corner), and the phase-detector fault repeated them at three corners.
     - serious
     - A cache of the block-measurement decks was tried and taken out again, because benches
       share no results. The stepped ring decks join the bank units that switch together
       over their schedule, as the lane does at its fixed codes, which takes about a third
       off the ``dco`` bench with the same figures; a joined deck that finds no operating
       point tries KLU after gmin stepping and plain Newton. The sampler offset search
       brackets each offset from an early estimate in place of a seven-step bisection, the
       LA offset bench runs each sample once on longer Gear steps, the model's DCO table
       run climbs through the codes near 4 GHz and hands its ring state to the proportional
       deck and the ring runs, a logic group stops after two failed cases, and the layout
       fault is a routing-layer slip that global routing finds sooner.
     - ``tests/test_dco_join.py``, ``tests/test_crossing_decks.py``,
       ``tests/test_sampler_offset.py``, ``tests/test_la_offset.py``,
       ``tests/test_blocks.py``, ``tests/test_logic_bench.py``; the CI run's CPU time in the
       README

Fourth reading: margins and cost
--------------------------------

A reading of the built design against its margins and the CI run's cost, with runs made
beside it, found the cases below. Cases 42, 45 and 46 belong to the front end's band and
range and to loss of signal, which are not built yet, and stand in ``signoff/pending`` under
those names. Case 40 was withdrawn when checked against the
records.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - Under data the LA output's average is set by the rails, so the offset filter settles a
       few millivolts from idle and the eye shrinks. The lane starts from the idle state.
     - serious
     - The common-mode loop targets the trip point of a replica of the LA's last stage, which
       the limited output also averages to, and the filter nodes' ground capacitors that only
       slowed the drift are gone. The lane bench finds the state under data as a fixed point
       of the held slow nodes from short front-end transients averaged over a whole PRBS7
       period, starts there, and holds its settled check at 0.2 mV. The model's eye takes
       the LA's static curve at the same state.
     - ``lane`` at tt, ss and ff and ``make lane-crossings`` (records ``lane_C``,
       ``crossed/lane_X``: the eye rows and ``model_agreement`` from the state under data);
       own row ``la_common_mode``; ``tests/test_fixpoint.py``
   * - 37
     - At 5 uA pp sampler kickback inflates the best-phase eye, so a model with 25 % too much
       gain would pass ``model_agreement_linear``.
     - serious
     - The row takes the opening at the data samplers' clock edges, against the model read
       at the same instants after the photodiode bits, with our limit at 5 %. The best-phase
       eyes are printed beside it.
     - own row ``model_agreement_linear`` (``frontend_linear.edge_eye_error_pct``) at tt, ss
       and ff; ``tests/test_frontend_linear.py`` (``test_a_wrong_transimpedance_fails_the_row``,
       ``test_edge_samplers_instants_fail``)
   * - 38
     - The CI run took 214 CPU minutes on 8 cores, and a run pinned to two cores missed its
       120 minutes. Every transient ran at a 1 ps maximum step.
     - serious
     - Each transient bench runs at the largest step that holds its figures within stated
       tolerances of its own 1 ps figures at tt, ss and ff, and a deck that stops at that
       step runs again at 1 ps, which the bench prints. The lane's and the phase detector's
       kit and static flops gave way to pin capacitances and dynamic flops, and the faults
       aim at shorter runs.
     - ``tests/test_step.py``; datasheet section "Methods: time step" (records
       ``BENCH_CORNER`` against ``BENCH_step1p_CORNER``); the CI run on commit 796dd10
       pinned to two cores, 92 CPU minutes and 47.2 minutes (README, CI cost)
   * - 39
     - The la_offset bench's Gear steps of up to 1 us would damp a ringing loop, and no row
       read the offset loop's stability.
     - moderate
     - The settle window is judged on a final segment with trapezoidal steps of 100 ns from
       the Gear run's node voltages, and our row ``offset_loop_peaking`` holds the
       transimpedance's peaking at the low end within 1 dB of mid band.
     - ``la_offset`` and ``frontend`` at tt, ss and ff (records ``la_offset_C``,
       ``frontend_C``); ``tests/test_la_offset.py``, ``tests/test_frontend_peaking.py``
   * - 40
     - The fine sweep was read as one coarse code near 4 GHz.
     - none
     - Withdrawn: the sweep sits at the coarse code nearest 4.4 GHz, where the step is
       largest, and gap pairs span the band.
     - ``dco_fine_step`` as it stands
   * - 41
     - The dco gap check's first point settled 0.34 ns after a jump that switches 5 to 8 coarse
       units off, against 2 ns for the plates. The reset test read the register bus at one
       address.
     - minor
     - The first gap point waits the plate time. The reset test reads every address from
       0x00 to 0x3F and names each unknown bit.
     - ``dco`` bench (records ``dco_C``); ``tests/test_dco_measure.py``; ``logic_reset``,
       ``tests/test_rtl.py``
   * - 42
     - At 420 uA mean the TIA output falls out of the S2D's range, and the current sources on
       the LA input node carry 30 % of the decision noise at ss.
     - serious
     - DC cancellation at the TIA input (case 21) holds the TIA output at its target up to
       500 uA of excess mean. The S2D pair is doubled, which divides every source on the LA
       input node by its gm times Rf, and those sources run at higher density or are
       resistors. At 500 uA pp on a 420 uA mean the eye at the sampler input stays open at
       every corner and crossing, so neither an S2D clamp nor a switched TIA feedback was
       built. The TIA's compression and the S2D's swing at the overload were not measured
       apart.
     - own rows ``overload_eye_height`` and ``overload_eye_width`` (``frontend_overload`` at
       500 uA pp on a 420 uA mean, records ``frontend_overload_C`` and
       ``crossed/frontend_overload_X``), caught by fault ``dc_cancellation_sense_reversed``;
       own row ``decision_noise``
   * - 43
     - Sensing the LA input for the common-mode loop would leave the output common mode open
       loop at 47 V/V.
     - serious
     - The loop stays closed around the four stages, with an error amplifier of gain 7 ahead
       of its steering pair, which took the idle output common mode's spread over the
       ``la_offset`` samples from 19.5 to 6.5 mV sigma at tt. The samplers are
       characterised at the replica's trip point.
     - own row ``la_common_mode`` (``la_offset.cm_error_mv``, at most 30 mV) at tt, ss and ff
       and the crossings (records ``la_offset_C``, ``crossed/la_offset_X``);
       ``tests/test_la_offset.py``, ``tests/test_common_mode.py``
   * - 44
     - A fixed point averaged over a window that PRBS7 does not balance would set the
       differential offset about 43 mV off.
     - serious
     - The fixed point averages each held source's current over one whole PRBS7 period
       after an 8-bit preamble, and the search runs in the lane bench only.
     - ``make fixpoint-window`` (record ``fixpoint_window_tt``: preambles of 8 and 75 bits,
       fixed points 0.013 mV apart against 0.2 mV); ``tests/test_fixpoint.py``
   * - 45
     - A band window of 5.5 to 7.5 GHz does not hold with one pole over the corners.
     - serious
     - A bandwidth floor with the noise rows, and no servo: the noise rows are met at tt, ss
       and ff with two fixed poles.
     - own rows ``bandwidth_floor``, ``decision_noise`` and ``sensitivity_decision`` at tt, ss
       and ff (records ``frontend_C``, ``model_C``); the crossings in the datasheet's table
       "Front end over corners and crossings", with the two that miss the decision-noise
       budget in ``signoff/pending``
   * - 46
     - When the light goes its mean goes too, and the S2D output's DC step would hold a
       rectifying detector in signal for 6.5 to 12 us.
     - serious
     - Not built yet: a detector that rejects a DC step.
     - pending ``loss_of_signal``
   * - 47
     - The CPU budgets did not chain, and the flow bench on two cores, started late and
       sharing both cores, ran past its 40-minute time-out.
     - serious
     - The flow runs two threads on any machine with a 60-minute time-out, and its layout
       fault stops in placement. Each later item's budget is set on 8 cores and on two.
     - the CI run on commit 796dd10 pinned to two cores, in the README
   * - 48
     - No document named the current at ``iref``. In an exploratory schematic run at ff hot
       with low RC, 25 uA put the slowest DCO code above 3.6 GHz.
     - minor
     - Stated as 20 uA sourced into the pin.
     - README; datasheet conditions
