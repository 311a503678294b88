Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run
that showed them.

Channel delay and loss could not all hold
-----------------------------------------

- **Seen:** carrying the skin (R rising as the square root of f) and dielectric (G rising as
  f) loss laws on to 20 GHz gave 9.4 ps of group delay at 4 GHz, not 6 ps, with 2.0 dB of
  loss (``model/channel.py`` on the first ladder, schematic of the bench channel).
- **Cause:** a ladder is minimum phase, so a loss that keeps rising brings its own phase. A
  50 ohm, 120 fF line cannot have 2.0 dB at 4 GHz and 6 ps of delay with loss laws that keep
  rising.
- **Fix:** both loss laws level off above 5.3 GHz (the top branch corner in
  ``channel/ladder.py``). The ladder now gives 2.00 dB and 5.98 ps group delay at 4 GHz,
  2.58 dB at 8 GHz (``tests/test_channel.py``).
- **Plan figure corrected:** the dielectric branches add capacitance below their corners, so
  the TIA sees about 370 fF at low frequency and about 300 fF at 4 GHz, not the plan's
  280 fF. The skin branches add 0.73 nH of series inductance at 4 GHz.

TIA bandwidth at the slow corner
--------------------------------

- **Seen:** a TIA sized to the plan's 52 dBohm and 9 GHz at 1.0 mW gave under 5 GHz at ss
  with the bench channel (schematic, frontend helper runs at ss).
- **Cause:** the channel's capacitance is larger than the plan's 280 fF (see above), and the
  TIA alone sets the front end's bandwidth.
- **Fix:** 280 + 280 fins with Rf = 600 ohm (0.97 mW at tt). The ``frontend`` bench gives
  7.06 GHz and 83.5 dBohm at ss.

Offset-loop gain spreads with the LA gain
-----------------------------------------

- **Seen:** the loop gain spreads about six times from ss to ff (183 at ss, 1111 at ff,
  loop broken in a copy of the schematic), so a 3 kHz filter put the closed-loop low corner
  above 0.5 MHz at ff.
- **Fix:** a 260 Hz filter (22 Mohm to each filter node, 14 pF between them). The
  ``frontend`` bench gives low corners of 0.151, 0.059 and 0.391 MHz at tt, ss and ff.

Noise after the TIA
-------------------

- **Seen:** the stages after the TIA add 0.72 uA rms to 6 GHz, against the plan's 0.3 uA
  (``frontend`` bench at tt, 0.957 uA rms in all).
- **Cause:** the S2D's current gain is only about 2, and the offset injection and its sinks
  feed noise current in at the S2D output.
- **Fix:** none needed for the limit (2.5 uA rms). The plan's noise split is corrected to
  TIA 0.59 uA and later stages 0.72 uA.

Filter nodes drift in the lane
------------------------------

- **Seen:** with only the 14 pF between oc_p and oc_n, the filter nodes moved 5 mV during a
  20 ns PRBS7 run started from rest (schematic, tt), beyond the lane's 2 mV check.
- **Fix:** 100 fF from each filter node to ground. The drift is 0.4 mV at tt and 0.12 mV at ss.

Kit flip-flops would not simulate as shipped
--------------------------------------------

- **Seen:** the kit's DFFHQNx1 gave a NaN operating point in ngspice, and the OSDI model
  rejected the W parameter of its devices (``tests/test_kitcells.py``).
- **Cause:** the extracted cells carry 10 uohm resistors and W beside nfin.
- **Fix:** ``orx8/kitcells.py`` writes a run-time copy outside the repository with devices
  renamed to N, W dropped (nfin sets the width) and 10 uohm resistors raised to 1 mohm. The
  flop's timing is unchanged in the short capture test.

Divider and demux power
-----------------------

- **Seen:** the divider takes 24 uW and the four demuxes 26 uW at tt (``divider`` and
  ``demux`` benches), against the plan's 0.4 and 0.5 mW.
- **Fix:** none needed. The plan's power split is corrected, and about 0.85 mW of the
  7.5 mW budget is free.

Sampler offset at the limit
---------------------------

- **Seen:** with the plan's 32-fin input pair, the sampler's offset was 19.8 mV at 3 sigma at
  tt (100 seeds, ``sampler_offset`` bench on the first sizing), at the 20 mV limit.
- **Cause:** the plan counted the input pair alone. The latch NMOS adds about 3.5 mV sigma.
- **Fix:** 48 fins a side for the pair and 16 for the latch NMOS. The ``sampler_offset``
  bench gives 15.8 mV at tt (100 seeds), 17.1 mV at ss and 15.4 mV at ff. The input
  capacitance rises about 1.5 times.

Phase-detector retiming phase
-----------------------------

- **Seen:** retiming lane a on clk90 left about 5 ps of setup at ss (``bbpd_decisions`` deck,
  first version).
- **Fix:** each sample is first captured half a cycle after its own sampler edge, and lane a
  is retimed on clk180, lane b on clk0. Setup is 63 ps and hold 49 ps at ss.

DCO range and spread
--------------------

- **Seen:** the ring's period spreads by 1.185 at ss and 0.895 at ff, not the plan's 12 %,
  and doubled wire loads cost about 15 % of frequency at code 0 against the plan's 3 %
  (``dco`` bench on the schematic at each corner and at wire_scale 2).
- **Cause:** each bank unit's off-state load is mostly its plate wire, which doubles with the
  wire loads.
- **Fix:** the range at tt is widened to 2.98 to 6.20 GHz (the plan's 3.2 to 5.6 GHz is
  corrected). The coarse step is about 42 MHz (1.05 %) at 4 GHz, not 1.25 %. The ss top with
  doubled wire loads is 4.50 GHz, 2 % above the 4.4 GHz limit.

Ring stuck at code 0
--------------------

- **Seen:** with a cross-coupling latch a quarter the size of the stage inverter, the ring sat
  in a static state at coarse code 0 (schematic, tt, first sizing).
- **Fix:** the latch is half the stage inverter (12 fins against 24).

Long instance lines lose their supply
-------------------------------------

- **Seen:** on an instance line of more than 100 words, ngspice read a node named like a
  parameter (vdd) past the 100th word as the parameter's value, so the DCO's supply was
  silently disconnected.
- **Fix:** the generated DCO instance lines put the supply first, and the benches name the IP
  supply vdda.

DCO bench CPU time
------------------

- **Seen:** every coarse code at both fine ends, plus every fine code near 4.4 GHz, needs about
  130 ns of simulation at about 8 CPU s/ns, well over the bench's 13 minutes.
- **Fix:** the bench checks both fine ends only for the coarse codes that can reach 3.5 to
  4.5 GHz at that corner, the corner codes for the range, and fine codes 20 to 43 at the coarse
  code nearest 4.4 GHz. It states this reduction. It takes 523 CPU s at tt.

LA residual offset under mismatch
---------------------------------

- **Seen:** 27 mV at 3 sigma at tt, 42 mV at ss and 38 mV at ff, against the 10 mV limit, with
  13 of 100 samples at tt not responding to the kick (``la_offset`` bench, first LA).
- **Cause:** the loop's beta-multiplier bias had only about 50 mV across its resistor, so a few
  mV of mismatch in its 4-fin mirror doubled or halved every loop current, and the sense gain
  collapsed. The common-mode loop could move only 46 uA a side, less than the S2D's
  common-mode current error, so some samples had their outputs stuck at a rail.
- **Fix:** a 25 kohm resistor into a 32-fin diode biases the loop, the common-mode loop moves
  92 uA a side around fixed sinks, and its devices are doubled. The bench gives 4.5, 5.4 and
  4.2 mV at tt, ss and ff (100 seeds each). The LA takes 0.80 mW at tt instead of 0.72 mW.

DCO codes found on the wrong ring current
-----------------------------------------

- **Seen:** the lane's ring ran at 3.93 GHz with codes 38 and 38, and two bits were lost
  (lane bench at tt, first run with the transistor DCO).
- **Cause:** the code search was given a list of include files rather than the netlist text,
  did not see the bias cell and fell back to an ideal 40 uA sink for the ring current.
- **Fix:** the search is given the composed netlist. It finds coarse 37 and fine 25 at tt and
  the lane's ring runs at 3.9992 GHz.

Path latency search at ff
-------------------------

- **Seen:** the lane bench stopped at ff with "the best opening reaches an end of the search
  range" (``signoff sim`` of the lane at ff).
- **Cause:** the eye at ff is so wide that the delays within 1 % of the best opening reached
  below the search's first delay of 1 ps.
- **Fix:** the search runs from -120 ps to 300 ps.

Lane bench CPU time
-------------------

- **Seen:** the lane bench takes 1017 CPU s at tt and 979 s at ss (``signoff sim``), over the
  plan's 16 CPU minutes (960 s).
- **Cause:** the plan's "about one CPU second a bit" is wrong for this lane. The main run
  costs about 5 CPU s a bit (902 s for 22.2 ns of about 1400 transistors at a 1 ps maximum
  step, tt). The phase detector (286 transistors), the DCO (259) and the kit flip-flop loads
  (242) cost the most, and the DCO code search adds 90 to 150 s.
- **Fix:** not yet. The kit loads are already reduced to their capacitance (their parasitic
  resistor networks tripled their CPU time), and KLU saves 8 %. The time is recorded here and
  in the README. The whole sign-off run still fits CI's time because the corners run in
  parallel.

Whole-lane operating point
--------------------------

- **Seen:** an operating point of the whole lane failed after 8.7 CPU minutes, and a start
  with ``uic`` disturbed the offset filter's common mode, which takes microseconds to recover
  (lane bench at tt). 8 mV on the oc_p and oc_n common mode moved the LA output common mode by
  180 mV.
- **Fix:** the bench sets every node by ``.ic``: the front end at its own operating point, the
  ring's start kick, every other node at 0 V.

Sampler kickback on the bit-centre estimate
-------------------------------------------

- **Seen:** the samplers' kickback dents the LA output at the sampling instant, which moved a
  bit-centre estimate taken from the lane's own waveform by about 19 ps (lane bench at tt).
- **Fix:** the bit centres come from a short run of the front end alone with the samplers
  held in reset.

FINE retry moved the wrong way
------------------------------

- **Seen:** the first statement of the FINE retry moved coarse one code slower when FINE ended
  below code 8, and one code faster above 55. Worked through the RTL, that pushes the fine
  code further to its end at the retry.
- **Cause:** units slow the ring, so a fine result below 8 means the coarse bank already
  carries too much load.
- **Fix:** a fine result below 8 moves coarse one code faster (down), above 55 one code
  slower, the same direction as the hitless re-centre in LOCKED (``rtl/train_sequencer.sv``,
  the note *rx_digital ports and registers*).

Loop filter cost in event-driven simulation
-------------------------------------------

- **Seen:** Icarus spent about 300 us of CPU a word in the loop filter whenever the data moved,
  most of the logic bench's CPU time (cocotb logic bench, first version of
  ``rtl/loop_filter.sv``).
- **Cause:** one ``always_comb`` loop wrote and read the sixteen up and dn bits, so each bit
  that changed woke the block again.
- **Fix:** the decisions are vector expressions and the counts a function. The logic bench
  fell from 259 to 209 CPU s with 0 failures in both.

DCO and phase detector deck without an operating point
------------------------------------------------------

- **Seen:** a deck of the DCO with the phase detector driving it failed every operating-point
  method (block measurement for the model, tt).
- **Cause:** the clock buffers idle at their trip points, which leaves the phase detector's
  latches balanced.
- **Fix:** every phase-detector node is held at 0 V by ``.ic``, from a node listing run, and
  the ring starts from its usual kick.

Proportional sign hidden by two lanes
-------------------------------------

- **Seen:** measuring the proportional step with both lanes deciding up, then both down, gave
  about zero under the swapped up and dn fault, because that fault swaps lane a only and
  lane b still corrects (block measurement for the model, fault patch on a copy at tt).
- **Fix:** four states of the two lanes between two bases with ``prop_en`` low, solved by
  least squares for each lane's up and dn step. Under the fault lane a reads -11.3 and
  -11.2 MHz and lane b +11.2 and +11.0 MHz at tt.

Period law at the fast corner
-----------------------------

- **Seen:** the coarse code nearest 4 GHz chosen from the rough period law
  (``orx8.dco.expected_period``) ran at 4.07 GHz at ff, so the proportional step was measured
  away from 4 GHz.
- **Fix:** the block measurement picks that code from its own measured points.

Sign-off run time
-----------------

- **Seen:** the whole sign-off run with its four faults took 174 CPU minutes, under the
  200-minute budget, but 38.4 minutes on 8 cores against an aim of 35 (``.ci/run`` on a clean
  clone). The model bench took 353 CPU s at ff against an aim of 300.
- **Cause:** each lane bench (1472 to 1646 CPU s) runs on one core, so the three lanes set the
  wall time, and the four fault entries run after the rows (576 s). The block measurements
  for the model spend most of their time in two ring transients, at about 11.5 CPU s a
  simulated ns for the ring alone and 24 with the phase detector.
- **Fix so far:** the block measurements take every eighth climb code with shorter windows
  over four taps and restart the proportional deck from the points run's end state (286 to
  367 CPU s a corner down to 209 to 234). The lane uses the model's codes, so it no longer
  searches for its own. Not yet fixed: the lane's wall time.
