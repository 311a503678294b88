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
- **Fix:** the block measurements take every eighth climb code with shorter windows
  over four taps and restart the proportional deck from the points run's end state (286 to
  367 CPU s a corner down to 209 to 234). The lane uses the model's codes, so it no longer
  searches for its own. The dco bench's schedule was cut by a third (see "DCO bench cost").
  The next whole run, with the rows at doubled wire loads added, took 147 CPU minutes and
  28.5 minutes on 8 cores (``.ci/run`` on a clean clone), with the lanes at 1188 to
  1308 CPU s and the faults at 334 s of wall time.

Transimpedance at ss devices with R and C low
---------------------------------------------

- **Seen:** at ss devices, 0.665 V and 100 C with R and C 15 % low, the front end gave
  70.99 dBohm against 75 (``frontend`` at the ss low RC crossing, schematic,
  ``doc/crossed_corners.rst``). The plain ss corner, with R high, gave 82.95.
- **Cause:** every gain in the chain is a resistor against a device gm (the TIA's Rf, the
  S2D loads and the two LA feedback resistors), so the transimpedance goes roughly as R to
  the fourth power and falls 12 dB when R moves from 15 % high to 15 % low.
- **Attempts** (each at tt, ss, ff, the four crossings and doubled wire loads):

  1. LA feedback resistors 2.4k to 3.3k alone: 78.17 dBohm at the crossing, but the offset
     loop's gain follows the LA's, and its low corner rose to 0.790 MHz at ff with R high
     (limit 0.5).
  2. The same, with the sense stage's gain cut (Rgatediff 27k to 10k, Cgate doubled to keep its
     pole): the front end held, but the LA's residual offset rose to 11.4 mV at tt (limit 10)
     with one unsettled sample, because the residual goes as the input offsets over the sense
     gain.
  3. The same LA gain with the offset filter's resistors 22M to 40M: every row held, with
     the low corner at 0.476 MHz at ff with R high, too close to 0.5.
  4. Filter resistors 47M with the filter's ground capacitors halved to keep their
     common-mode time constant: the front end held, but ``la_offset`` stopped at ff on
     "timestep too small" (see the next entry).

- **Fix:** LA feedback resistors 3.3k and filter resistors 47M, with the filter capacitors
  unchanged. The filter corner falls from 260 to 120 Hz and takes back the loop gain that the
  LA added, so the residual offset keeps the sense chain's gain. Transimpedance at the
  crossing is 78.17 dBohm, and the worst low corner is 0.412 MHz (ff with R high, was 0.441).
  The filter nodes' common-mode time constant grows from 2.5 to 5 us, and power-up at tt is
  still 13.5 us, set by the S2D reference. LA residual offset 4.50, 5.44 and 4.21 mV at tt,
  ss and ff. The figures at every crossing are in ``doc/crossed_corners.rst``.

LA offset bench stopped on its time step
----------------------------------------

- **Seen:** with the filter's ground capacitors at 47 fF in place of 100 fF, or with Cflt at
  30 pF, ``la_offset`` at ff stopped in its first sample on "timestep too small" (helper runs
  of the bench at ff, schematic). A run of the same deck by hand with a 1 ns step went through.
- **Cause:** the settling runs took a fixed 200 ns step. Within the first one or two
  microseconds after the kick the S2D outputs and the filter common mode settle, and the LA
  output can drop by 0.15 V in 50 ns (about 0.4 us in at ff, 1.3 us at ss). A 200 ns step
  across that drop does not converge, so whether a design passed was numerical luck.
- **Fix:** each sample's deck carries a damped 10 MHz sine on a 1 pF capacitor of its own,
  tied to nothing else, whose error control holds the step at 10 ns or less over the first
  microsecond and lets it grow back to 200 ns by about 2.5 us. The residual offsets at tt, ss
  and ff are unchanged to the digits printed (4.503, 5.441 and 4.206 mV), the variant with
  47 fF runs through at ff, and the bench costs 17 to 28 % more CPU. The reversed-loop fault
  still stops after three unsettled samples.

DCO range bottom at ff and 100 C
--------------------------------

- **Seen:** the slowest code ran at 3.873 GHz at ff and 100 C, and 3.652 GHz at 0.665 V,
  against ``dco_low`` at most 3.6 GHz (``dco`` at the ff hot crossings, schematic,
  ``doc/crossed_corners.rst``).
- **Cause:** heat raises the starved stages' current by about 10 % and lowers their swing, so
  the ring runs 16 % faster from 0 to 100 C, and the full bank load could not pull it down.
- **Attempts** (short transients of the dco deck at the extreme codes, then the bench):

  1. Coarse unit 0.51 to 0.62 fF, node capacitor 1.1 to 0.75 fF: 3.42 GHz at ff hot and
     4.578 GHz at the top of ss with doubled wire loads, 4 to 5 % inside both limits.
  2. Coarse unit 0.66 fF, node capacitor 0.6 fF: taken (below).

- **Fix:** coarse unit 0.66 fF and the fixed node capacitor 0.6 fF. The range at tt is now
  2.45 to 6.49 GHz, ff at 100 C gives 3.28 GHz at the bottom, and ss with doubled wire loads
  4.63 GHz at the top. The fine unit stays at 0.063 fF, so the fine bank spans about two
  coarse steps in place of 2.5, and the smallest proportional step is 9.0 MHz at ff and
  100 C. The period law that the dco bench and the block measurements use to lay out their
  windows was refitted at tt (``expected_period`` in ``orx8/dco.py``, within 0.35 % at twelve
  codes), because the old one left less than a whole period in the gap check's windows at ff.

DCO bench operating point at ss and 0 C
---------------------------------------

- **Seen:** ``dco`` at ss and 0 C stopped before any code ran, on "trouble with node iref"
  (``signoff sim ... dco --corner ss --at temp=0``).
- **Cause:** ``.option noopiter`` sends ngspice straight to gmin stepping from zero, and with
  the ring held by its ``.ic`` every stepping method failed through the bias cell's
  high-impedance reference node. Without the option, plain Newton failed at tt instead.
- **Fix:** a ``.nodeset`` of 0.33 V on ``iref`` seeds the start. The node settles at 0.30 to
  0.37 V over the corners, and every figure at tt is unchanged.

DCO bench cost
--------------

- **Seen:** the ``dco`` bench took 607 to 669 CPU s a corner inside the sign-off run, and
  the rows with doubled wire loads need it at three more corners.
- **Cause:** the solver holds 1 ps steps throughout, so the cost follows the simulated time
  (65 ns at tt): a gap check of 50 points over 3.5 to 4.5 GHz, a fine sweep of 24 codes and
  the proportional steps.
- **Fix:** the fine sweep runs eight codes at the top of the band, first, while the ring
  settles from its start. The fine bank is a thermometer of equal units, and the 24-code
  sweep showed steps of 2.00 to 2.49 MHz with no trend over the codes. The gap check runs
  from the last coarse code wholly above 4.4 GHz to the first wholly below 3.6 GHz, with 2.5 %
  room for the period law, and the bench now checks that the measured codes reach past both
  band edges and runs more codes if they do not. Simulated time fell to 45 ns, and the
  figures at tt, ss and ff agree with the old schedule within 0.1 % (range), 2.7 % (fine
  step) and 2.2 % (proportional steps). A 2 ps step would have saved 38 % more, but moved the
  fine step by 18 %, so it stays at 1 ps.

Block measurements with doubled wire loads
------------------------------------------

- **Seen:** the first lane runs with doubled wire loads stopped in their model part. At ss,
  "no climb code above 4.6 GHz was measured". At ff, with the LA's new 47 Mohm filter
  resistors, the power-up deck's log showed "singular matrix" at the sampler's inner nodes
  (``make wire-x2`` and ``record-lane_ff``, schematic).
- **Cause:** the table's climb stopped where the period law put 4.6 GHz, but with doubled wire
  loads the ring's fastest code at fine mid range runs at 4.56 GHz at ss, and the law runs
  fast at the top codes, where the wire load moves the period most (20 % at code 0 against
  8 % at code 32). The power-up deck starts every supply at 0 V, so the samplers' inner nodes
  float in its first operating point.
- **Fix:** the climb runs to the first code that the law puts 10 % above 4.4 GHz, the top of
  the band, or to code 0, and must measure a code above 4.4 GHz. The search visits about
  4.13 GHz at most. The power-up deck shunts every node with 1 Tohm, which moves the filter
  nodes behind their 47 Mohm by some 20 uV.

Lane ring read slow at its start
--------------------------------

- **Seen:** the lane at ss with doubled wire loads stopped before its main run: "the ring runs
  at 3.9126 GHz in the lane, -21862 ppm from the target", at the codes where the model's own
  ring measurement gave 4.001 GHz (``make wire-x2``, schematic).
- **Cause:** the preamble reads the ring period from the last three periods before 1.25 ns,
  on the view that the long first period after the start lies earlier. With doubled wire loads
  at ss the clocks start later, only four edges fit, and the mean took in the first period
  (3.73 GHz, then 4.006 and 4.017 GHz).
- **Fix:** the first period is always left out, and the mean takes up to three periods after
  it, at least two. Runs with five or more edges give the same figures as before.

Proportional step at ff 100 C with doubled wire loads
-----------------------------------------------------

- **Seen:** with every wire load doubled, the smallest proportional step near 4 GHz was
  7.52 MHz at ff and 100 C and 7.64 MHz at ff, 100 C and 0.665 V, under the 8 MHz of
  ``dco_proportional_step`` (``dco`` with ``--at temp=100``, schematic). Before, the bench had
  read these at 4.51 and 4.26 GHz, where they were over 8 MHz.
- **Cause:** heat and doubled plate wires both shrink the switched units' share of the ring
  node. The bench chose its proportional base from the period law scaled by the corner's name,
  so at a crossing the base landed well above 4 GHz, where the step grows as f squared.
- **Fix:** the proportional unit went from 0.18 to 0.195 fF, which raises every step by 16 %
  (8.76 MHz at the worst crossing, 14.64 MHz at the largest, ff with R and C 15 % high). The
  bench now bends the period law through three measured codes, so the base lands at 3.96 to
  4.01 GHz and the fine sweep at 4.36 to 4.44 GHz at every condition.

Logic's frequency counter too slow for clk2g
--------------------------------------------

- **Seen:** the first flow runs gave -207 ps of setup slack at the slow libraries, on paths
  into the frequency counter's 16-bit count, its 9-bit edge count and its 12-bit missing
  reference count, and -46 ps in the PRBS checker's error count on clk500 (``flow/run.sh``,
  routed logic, clk2g at 2.25 GHz with the 5 % derate).
- **Cause:** each count was a single increment with a compare on the same path, so a
  ripple of 10 to 12 gates followed a slow asynchronously reset flop, against 444 ps. The
  kit's adder cells ripple through every bit, and synthesis ran with no clock period.
- **Fix:** the counts are ``carry_counter`` modules, 4-bit segments that carry into the next a
  cycle later, and the window's end waits five cycles for them. The reference edge, the end
  compare and the missing-reference compare are registered. The PRBS checker adds a word's
  errors a cycle after it counts them. Synthesis takes the clk2g period and maps adders to
  plain gates. The routed logic then has +31 ps of setup slack at the slow libraries.

Flow bench over its CPU budget
------------------------------

- **Seen:** the flow bench took 1,879 CPU s (31 minutes) against its budget of 20, with
  1,404 CPU s of it in detailed routing: 2.5 minutes of pin access, then 7.7 and 9.2 minutes
  for the first two of four iterations (``flow/run.sh``, routed logic, 5,760 cells after
  synthesis).
- **Cause:** detailed routing on this kit costs about 0.15 CPU s a cell for the first two
  iterations, which route every net, and the logic has 765 flip-flops and 5,000 gates. Every
  step before routing takes about 8 minutes together.
- **Attempts, none enough:**

  1. One routing thread in place of two: pin access took 2:34 against 2:31 and the first
     iteration about the same, so the time is work, not threading.
  2. Core utilization 30 % and placement density 0.45 in place of 45 % and 0.60: the first
     iteration took 9:09, longer.
  3. The CUGR global router (``-use_cugr``): global routing stopped with RSZ-0074 when the
     resizer rebuilt a net from its routes.
  4. Synthesis for area: 6,017 cells in place of 5,760.
  5. Global routing on 30 % of each layer's tracks in place of 75 % (``flow/fastroute.tcl``):
     the first iteration took 7:04 and the second 8:14, about 10 % less, and this is kept
     because a too-dense placement then stops in global routing, which makes the fourth fault
     cost 10 CPU minutes rather than a whole routing run.

  6. Synchronous reset in every block but the synchronisers, with core utilization 60 % and
     density 0.75: synthesis gave 6,250 cells (the kit's plain flip-flops with reset gates in
     front), the first iteration took 6:31 and the whole run 1,771 CPU s.
  7. Core utilization 60 % and density 0.75 alone: the first iteration took 7:03 and the run
     1,881 CPU s.
  8. One access point a pin in place of the router's default (``-min_access_points 1``): pin
     access took 1:24 in place of about 2:30, and the iterations about the same as before;
     detailed routing took 1,098 CPU s against 1,230 in the last CI run, and the whole run
     1,631 CPU s.
  9. Routing up to M9 in place of M7: the first two iterations took 6:46 and 7:13, as before.

  Attempts 6 to 9 were trial runs of ``flow/run.sh`` on copies of the flow, three at a time
  with two threads each on an 8-core machine, and none was kept. The budget would need about
  half the cells. It stays open in ``signoff/pending`` with its best figure.

Flow bench past its time-out in CI
----------------------------------

- **Seen:** a CI run failed with the ``route`` row failing without the density fault too, so
  the fault could catch nothing. In the CI run before it on this machine, the flow bench had
  taken 18.7 minutes of wall time against its 20-minute time-out.
- **Cause:** the bench's time-out was set equal to its 20-CPU-minute budget, while the bench
  takes 25 to 30 CPU minutes on two threads beside the other benches; a slower or busier
  machine runs it past 20 minutes, and a timed-out bench gives no figure.
- **Fix:** the time-out is 40 minutes, twice the budget. The budget itself stays unmet and
  listed (above).

Logic clocked far above its timed frequency in the range-fail case
-------------------------------------------------------------------

- **Seen:** the logic bench's ``range_fail/side=high`` case wrote a target of 1.1 times the
  DCO's top and passed, while its climb ran to coarse 0 and clocked the logic at the DCO's top
  (6.30 GHz at tt, 7.20 GHz in the ff table) against the 4.5 GHz that the flow times. Run on a
  copy with the target saturation taken out (``tb/run_logic.py --only target_ceiling``, model
  tt set): the DCO reached 6.3034 GHz and training ended at coarse 0.
- **Cause:** TARGET took any value, and the climb stops only at a code that reaches the target,
  so a target above the DCO's top sends it through every code. No case checked the highest
  frequency that it visited.
- **Fix:** a TARGET write saturates at 4096 (``rtl/registers.sv``). Every logic case fails when
  the DCO, with both proportional lanes raising it, visits more than 4.285 GHz. The range-fail
  case runs on a DCO table scaled so that its top is 3.9 GHz at the reset target, and
  ``target_ceiling`` checks the saturation and a lock after writing 65535.

Reference-phase case stepped by whole clk2g periods
---------------------------------------------------

- **Seen:** ``reference_phase`` moved the reference by exactly one clk2g period at each of its
  16 steps, so the frequency counter's synchroniser saw the reference at one phase only.
- **Cause:** the step was written as a sixteenth of a DCO/32 period, which is one clk2g period.
- **Fix:** each step is 17/16 of a clk2g period (531 ps at the tt lock), so the 16 phases lie
  across one DCO/32 period and fall on every sixteenth of a clk2g period. In the ``logic`` run
  every reading stayed within 0.705 counts of the expected count.

Parameter sets not tied to the netlists
---------------------------------------

- **Seen:** the logic bench ran on the committed sets in ``tests/cases`` with nothing to show
  which netlists and measurement code had made them.
- **Fix:** ``tb/write_params.py`` stores a sha256 digest of the blocks bench's leaf cells, the
  DCO parent and channel decks, the corner's settings and the measurement code
  (``tb/params_digest.py``), and the logic bench counts a set whose digest differs from the
  current files as a failed case. ``make params`` writes the three sets again.

Frontend bench slow at ff with the timed sampler
------------------------------------------------

- **Seen:** with a fifth sampler added to ``benches/frontend.sp`` to time its integration,
  ``signoff sim frontend --corner ff`` took 74 CPU s for its two runs (tt 23 s, ss 11 s). Each
  analysis at ff spent about 5 s in the operating point against 1.5 s before.
- **Cause:** the new sampler's SR latch sits at its balanced point in the operating point, and
  at ff the gmin stepping takes many more steps around it.
- **Fix:** a ``.nodeset`` sets that latch to one side, as the blocks measurement already does
  for the lane's samplers. The same run then took 20.6 CPU s. The operating point lands
  slightly differently at ff, so the ff figures of the existing rows move in their fifth or
  sixth digit (transimpedance 98.85096 to 98.85141 dBohm, bandwidth 12.8887 to 12.88882 GHz).
  The tt and ss figures agree with their records to six digits or better.

LA limiting deck at ss and 0 C
------------------------------

- **Seen:** the ``lane`` and ``model`` benches at ss devices, 0.665 V and 0 C stopped in the
  model's limiting-curve deck on "singular matrix: check nodes xla.st1n and binn#branch"
  (``signoff sim signoff/orx8.toml model --corner ss --at temp=0``).
- **Cause:** the solver, not the circuit. The deck starts its gmin steps from 0 V, where the
  cold slow devices around ``xla.st1n`` conduct almost nothing, and one step meets a zero
  pivot. ngspice then raised gmin and finished both sweeps, and the curve it wrote is the
  same as the one found from the seeded start below (0.537 V at either end). The LA's loop
  bias is a resistor into a diode and its inputs are held by the bench, so it has no state
  without current. The harness stops on any "singular matrix" line, which is kept.
- **Fix:** the deck sets a ``.nodeset`` on every LA node and the outputs from the front end's
  own operating point at the same corner, which is this deck's solution at zero input. The
  log is clean at ss and 0 C, and the curve moved by at most 3 nV in the wide sweep and
  67 uV (within ngspice's 1e-3 relative tolerance on a 0.43 V node) at the fine sweep's first
  point.

Model ring runs at ff, 100 C and 0.665 V
----------------------------------------

- **Seen:** at ff devices, 100 C and 0.665 V the lane stopped in the model's second ring run
  on "Transient op failed ... trouble with node iref", after the ring had run at codes
  (39, 41) to (39, 44) in the first. With that mended, the second training pass failed with
  CAL_FAIL at codes (40, 1), so the lane had no lock state to start from
  (``signoff sim signoff/orx8.toml lane --corner ff --at temp=100 --at vdd=0.665``).
- **Cause:** two faults, neither in the circuit.

  1. The operating point: gmin and source stepping from 0 V lose ``iref`` at code (40, 1)
     but not at (39, 41), and the node list shows NaN even on the supply. Plain Newton from
     the ``iref`` nodeset finds ``iref`` 0.3014 V and ``iring`` 0.2781 V, and a 12 ns
     transient with every supply and the reference ramped from 0 in 1 ns settles at the same
     0.3014 V and 0.2781 V, with the ring running at 4.04 GHz. The reference is a current
     source into a diode, so the bias has no state without current. The dco bench already
     ran its decks again without ``noopiter`` when this happened, and the model's ring decks
     did not.
  2. The table: the first ring run read (39, 41) at 4.026 GHz, above the 4.016 GHz that the
     table's code-stepped run had given (39, 32), although fine units lower the frequency.
     A coarse unit switched off leaves its plates some 60 mV below ground, and they return
     through the 1 Mohm bleed resistors with a time constant near 0.7 ns. At ff and 100 C the
     ring runs slow until they are back: at a fixed code, the first ring run climbed from
     4.011 to 4.026 GHz over its first 3 ns while the plates returned from -67 mV. The
     table's climb switched 8 units off before each code and read it one period later. With a
     longer wait the climb codes read 15 to 31 MHz faster, and (39, 32) gave 4.040 GHz.
- **Fix:** the model's ring decks and the proportional deck go through the dco bench's own
  retry (``run_deck`` in ``orx8/dco.py``). The table's climb now runs from its fastest code
  down in frequency, so each jump switches units on, and the one jump that switches coarse
  units off (to the codes nearest 4 GHz) waits 2 ns (``PLATE_SETTLE`` in ``orx8/blocks.py``).
  The points run is 22 % longer at ff hot low (10.5 ns against 8.7 ns), and both passes lock.

Model table windows at ff with C high
-------------------------------------

- **Seen:** the lane at ff devices, 0.735 V, 0 C and R and C 15 % high stopped in the blocks'
  ring run on "no whole clock period between 9.2644e-09 and 9.5824e-09 s"
  (``signoff sim signoff/orx8.toml lane --corner ff --at res_scale=1.15 --at cap_scale=1.15``).
- **Cause:** the ring's windows are laid out by the ff period law, since a crossing carries
  the name of its devices' corner, and with C 15 % high the ring ran 284 ps at (36, 63)
  against the law's 252 ps. The window of 1.2 law periods and the 5 % layout margin held
  318 ps, and no tap had two rising or two falling edges inside it.
- **Fix:** 1.5 law periods a window (``WINDOW`` in ``orx8/blocks.py``) for the table and the
  proportional deck, which holds a whole period for a ring up to 37 % slower than its law.

Lane bench CPU time, second look
--------------------------------

- **Seen:** the lane bench took 996 to 1,062 CPU s a corner in a loaded CI run, about 840 of
  it in the main transient, against an aim of 700. Our baseline ``lane_0`` (tt, commit
  abac0b0, beside other runs at a load of 6 to 7 on 8 cores) took 1,627 CPU s, 311 of them in
  the model part.
- **Cause:** measured on the main run's own deck cut at 3 ns (tt, ``rusage all``), the step
  sits at its 1 ps limit throughout: 3,033 time points, none rejected, so no node limits it.
  Newton takes 3.26 iterations a point, and 147 of the 165 s go to loading the devices, with
  7.7 s in KLU's factor and solve and 5.2 s in truncation error. Every device is evaluated at
  every iteration (the OSDI devices have no bypass), so the cost follows the device count:
  1,395 BSIM-CMG devices, of which the phase detector has 286, the DCO 259 (126 of them bank
  switches), the kit flip-flop loads 242, the demuxes 216, the divider 126, the retimer 118,
  the samplers 92 and the front end 56.
- **Attempts:**

  1. ``reltol=3e-3`` (3 ns deck): 9,587 iterations against 9,887, 3 % fewer. Not kept.
  2. ``method=gear`` (3 ns deck): 10,016 iterations, 1 % more. Not kept.
  3. ``vntol=1e-5`` with ``abstol=1e-10`` (preamble deck, 1.25 ns): 3,964 iterations against
     4,061, 2.4 % fewer. Not kept. The iteration count does not follow the tolerances.
  4. The bank units at their fixed codes joined, one scaled unit for each bank, stage and
     state (devices ``m=k``, capacitors times k, resistors over k, the group's code nodes
     joined): 16 units in place of 126. On the preamble deck the iterations stay at 4,061,
     the clk0 edges agree within 0.001 fs, and the load time fell from 62.2 to 53.8 s. Kept.
  5. The kit flip-flops reduced to pin capacitors, to measure their share: the 3 ns deck
     crashed (signal 11) after 304 CPU s and the preamble deck did not end within 300 s. Not
     followed further.
  6. Only the probes saved (``.save``): the main run no longer holds every node, some
     575 MB. Kept.

- **Fix, in part:** attempts 4 and 6 (commit d8ffb8c). ``lane_1`` (tt) gave the same figures as
  ``lane_0``: 0 errors, 0 edge errors, 127 bits, eye 1,150.6 mV and 0.98948 UI, 0.31523 pJ/bit,
  model eye agreement 0.0854 %. It took 1,371 CPU s, with the model part at 260, so the lane
  part fell from 1,316 to 1,111 CPU s (16 %). The model part, which did not change, moved by
  51 s between the two runs, so the load on the machine blurs these figures by some 10 %.
  The aim of 700 CPU s is not met. With the 1 ps step and every transistor kept, the main run
  costs about 3.3 iterations of about 1,300 devices a picosecond. What is left to take is the
  model part (260 to 311 s here, 217 of it in the block measurements), the preamble run, which
  repeats the main run's first 1.25 ns (about 45 s), and the kit flip-flop loads (17 % of the
  devices).

Lane start state against the state under data
---------------------------------------------

- **Seen:** the lane starts its offset filter nodes (``oc_p``, ``oc_n``) at the front end's
  operating point at the mean photocurrent, which is their idle state. Under data the LA
  output common mode sits 67.5 mV lower (0.384 V over the compared bits of ``lane_1``, tt,
  against 0.452 V idle), so those nodes drift down (0.2 mV over the run), and the lane never
  sees the state that the common-mode loop reaches under data.
- **Cause:** with the filter nodes forced (front-end operating points, tt), the common-mode
  loop moves the idle LA output common mode by about -110 V/V of filter common mode (0.519 V
  at -0.6 mV, 0.561 V at -1.0 mV, 0.655 V at -3 mV), but under data, with the LA limiting,
  by only some -12 to -35 V/V (from the runs below). The filter common mode under data
  therefore settles a few millivolts below idle, not by the 67 mV that the output moves.
- **Runs from other start states** (the lane alone from ``lane_1``'s lock state, tt, with the
  filter nodes moved by the shift: -2.6 mV by ``python3 benches/lane.py RUN SHIFT OUT`` at
  commit ab00170, -0.6 and -5.5 mV by the same steps from a script at commit 86eb05a):

  ============ ====== ===== ======== ======= ========= ========== ============ ==========
  Shift (mV)   Errors Edge  Eye (mV) Eye UI  pJ/bit    Model (%)  Data CM (V)  Lane CPU s
  ============ ====== ===== ======== ======= ========= ========== ============ ==========
  0 (lane_1)   0      0     1,150.6  0.9895  0.31523   0.085      0.384        1,111
  -0.6         0      0     1,143.9  0.9882  0.31530   0.68       0.391        974
  -2.6         0      0     1,040.9  0.9822  0.31621   10.6       0.429        931
  -3.2         0      0     975.4    0.9806  0.31655   18.1       not read     1,055
  -5.5         0      0     583.6    0.9707  0.31757   97.3       0.51 to 0.55 895
  ============ ====== ===== ======== ======= ========= ========== ============ ==========

  The settled check held in each (the filter nodes within 0.2 mV of their start at the first
  compared bit). At -2.6 mV the data common mode (0.429 V) still lies below the filter's
  (0.449 V), and at -5.5 mV above it, so the state under data lies between, near -3.2 mV by
  interpolation. There the LA output sits higher, its negative output stops short of the low
  rail (0.12 V at -2.6 mV, 0.39 V at -5.5 mV, against 0.07 V), and the eye shrinks. The
  -3.2 mV run was made afterwards with ``python3 benches/lane.py RUN -0.0032 OUT`` from the
  same lock state, on the lane code of commit ab00170.
- **Fix:** not yet. The lane is free of errors and edge errors from every start state tried,
  the idle one and the one near the state under data among them, but its eye height, and
  with it the model agreement, depends on the start: the idle start gives the largest eye.
  Near the state under data the tt eye is 975 mVppd and the model's 1,152 mVppd is 18.1 %
  above it, inside the 20 % of ``model_agreement`` but with little room. The lane still starts
  from the idle state, so its eye and model agreement rows are figures from that start, and
  the item stayed open in ``signoff/pending``. The fix came later, with the common-mode
  target moved to a replica of the last stage and the lane started from the state under
  data found by its bench (section "Lane eye from the state under data").

Flow bench over its CPU budget, with smaller logic
--------------------------------------------------

- **Seen:** after the nine flow-setting attempts (above), the flow bench still took 1,696 CPU s
  alone, with the logic at 5,760 cells after synthesis (4,876 generic cells in ``make synth``,
  2,434 of them in the training sequencer with its divider and 1,004 in the loop filter).
- **Cause:** the sequencer and the loop filter computed the same differences several times, the
  sequencer had two timers for two states that never overlap, the divider held copies of its
  divisor and quotient, and every flip-flop had an asynchronous reset. On this kit a reset
  flip-flop is the set-and-reset cell, so each one also gets its own tie cell (770 of them) and
  two more pins to reach.
- **Attempts:** each was a ``flow`` bench run on a worktree commit, with two threads, while three
  to five other benches ran on the 8-core machine. All of them routed with 0 violations and
  every slack at or above 0.

  ====================  =========  ======  ========  =========  ===========================
  Run                   Generic    Cells   Area      CPU s      Routing iterations 0 and 1
                        cells              (um2)                (CPU minutes)
  ====================  =========  ======  ========  =========  ===========================
  flow_base (abac0b0)   4,876      5,760   782       2,298      8:44, 11:10
  flow_1 (d59f3d8)      4,288      5,324   735       2,529      9:16, 11:53
  flow_2 (81b978c)      4,100      5,171   715       2,088      7:34, 10:01
  ====================  =========  ======  ========  =========  ===========================

  1. Shared arithmetic (flow_1): the loop filter keeps each word's net and total decisions in
     place of its up and dn counts, so the window keeps a total and a net count, and it
     compares the accumulator with its power-of-two limit by masks with one adder for the
     overflow. The sequencer takes the count's difference from the target once for the
     comparison and both error bounds, keeps the first fine step's difference in place of the
     second count, works out the nearer bracket end with one subtraction, and has one timer
     for the TRACK time-out and the LOCKED hold. The divider reads the sequencer's steady
     divisor and gives its shift register as the quotient. Routing took 1,813 CPU s.
  2. No reset where the value is written before it is read (flow_2): the search codes and
     counts, the timer, the divider's registers, the loop filter's word, accumulator and
     window, and the frequency counter's window counters, length, settle count and result,
     257 flip-flops in all. The tie cells fell from 725 to 468, and routing took 1,501 CPU s.

  The bench's CPU time grows with the machine's load (1,696 CPU s alone, 2,298 here), so the
  baseline was rerun under the same load (flow_base, a copy of commit abac0b0). Routing took
  1,647 CPU s there. The shared arithmetic alone gave no gain in time (flow_1 routed slower than
  the baseline), and the unreset registers cut the whole run by 9 %. Both commits pass the
  logic bench (0 failures, 0 unknown outputs) and ``tests/test_rtl.py``. The sequencer with its
  divider and the loop filter were also run beside the RTL of abac0b0 in Icarus, comparing
  every output on every cycle, under random stimulus with resets (a
  scratch testbench, not committed), with no mismatch: the final RTL over 1 million cycles a
  block, an earlier step over 3 and 4 million. The loop filter check holds enable low
  through each reset, as prop_en is in rx_digital. The frequency counter's change was checked
  by the logic bench and its unit test only.
- **Fix:** the shared arithmetic and the unreset registers are kept. Scaled by the baseline's
  two figures, the bench would take about 1,540 CPU s alone (2,088 x 1,696 / 2,298), still over
  its budget, so it stays open in ``signoff/pending``. The vectorless power rose from 3,579 uW
  to 3,842 and then 3,936. The second rise is in the registers (0.71 to 0.86 mW), because the
  flow maps an unreset register to the kit's x4 flip-flop. The first was not looked into.

LA offset at ff with R and C high
---------------------------------

- **Seen:** ``la_offset`` at ff devices, 0.735 V, 0 C and R and C 15 % high gave 59.67 mV
  against 10 mV, with sample 28 of 100 unsettled (``signoff sim signoff/orx8.toml la_offset
  --corner ff --at res_scale=1.15 --at cap_scale=1.15``). Plain ff gives 4.21 mV and the
  other crossings 4.77 to 5.33 mV.
- **Cause:** the circuit, found only in part. Sample 28 balances with the LA output at
  -191 mV and does not move with the bench's 20 mV kick. Its sense pair is fully steered, and
  the output common mode sits at 0.36 V against the 0.4725 V of ``cmref``, so both loops are
  at their ends. A 200 us transient of the same sample with the supply, the input and the
  reference ramped from 0 in 1 us reaches the same state (-248 mV at 50 us, -205 mV at
  100 us, -196 mV at 200 us), so the solver is not at fault. The bench's balance deck also
  starts the sample from the nominal operating point by ``.nodeset`` (both outputs at
  0.4755 V) and still ends there. Whether the seed's offset is
  beyond the loops' range at this crossing or the loops hold a second, saturated state was not
  found. That one sample sets the 19.3 mV sigma.
- **Fix:** in the entry "LA offset at ff with R and C high: cause and fix" below.

DCO bench cost, second look
---------------------------

- **Seen:** in the CI run on commit 87d4728 the ``dco`` bench took 369 to 406 CPU s at each of
  its six corners (tt, ss and ff, each again at wire_scale 2), and the ring decks of the block
  measurements (``blocks.measure_points``, ``blocks.measure_proportional`` and the model
  bench's ring runs) cost some 120, 77 and 46 CPU s more at each corner of the lane, model and
  fault runs.
- **Cause:** as in the lane (``Lane bench CPU time, second look``), the cost follows the device
  count. Every stepped ring deck kept the 126 bank units apart, each with its own switch,
  although most units of one stage switch together over the whole schedule.
- **Fix:** every ring deck that ``orx8/dco.py`` builds joins the units of one bank on one stage
  whose code is the same at every point of the schedule into one scaled unit (devices ``m=k``,
  capacitors times k, resistors over k), with ``lane.join_banks``, which the lane's
  ``static_banks`` now calls with one point. Each unit keeps its own code source, with its
  edges and its 1 kohm resistor, and the group's code nodes are joined by 1 milliohm, so the gate
  sees the same parallel source resistance. The ring state that the blocks bench carries into
  the proportional deck is moved onto that deck's groups, each group taking the mean of its
  units' plate voltages. Runs on commit c899bb2 (before) and on this change (after), each pair
  at the same time, one thread a run (schematic):

  ======================================  ==============  ==============
  Run                                     CPU s before    CPU s after
  ======================================  ==============  ==============
  ``dco`` tt                              437.2           288.4
  ``dco`` tt, wire_scale 2                437.6           293.5
  ``dco`` ss, wire_scale 2                436.5           280.8
  ``dco`` ff                              505.3           234.7
  ``dco`` ff, wire_scale 2                463.1           371.5
  ``blocks`` tt, ring points              128.6           80.4
  ``blocks`` tt, proportional steps       78.6            70.9
  ``blocks`` tt, whole bench              260.0           199.1
  ``model`` tt, ring at the lock codes    56.0            30.1
  ``model`` tt, whole bench               409.8           321.9
  ======================================  ==============  ==============

  The two ff runs of each side ran in the other order, so only their sum compares (968 against
  606 CPU s). Every printed figure of the five ``dco`` runs is the same to its six digits
  except the fine step at tt with doubled wire loads (1.55631 and 1.55632 MHz, a rounding).
  Read again from the waveforms at full precision, the frequencies agree within 1.5 Hz and the
  fine and proportional steps within 2.3 Hz, against a tolerance of 100 Hz (a thousandth of
  the fine step's 0.1 MHz point noise). The decks take the same time points, except at ff
  where one step after a code edge at 30.76 ns lands 10 fs apart. The clock edges agree within
  0.08 fs from 1 ns on (2.8 fs after that step at ff), while in the first nanosecond, where the
  ring starts from its operating point and nothing is measured, they differ by up to 18 fs.
  The ``blocks`` ring points agree within 3.2 Hz and the proportional steps within 19 Hz.
  Those are not exact, because the proportional deck joins its units at its own codes and
  starts units with different histories from their mean. The proportional deck gains less,
  because the phase detector's 286 devices stay. The ``model`` bench gave the same figures to
  their printed digits, except the sensitivity (34.3747 and 34.3750 uA pp), which its search
  finds to about 0.008 uA pp.

LA offset at ff with R and C high: cause and fix
------------------------------------------------

- **Seen:** the entry above. The baseline was run again on commit c899bb2
  (``signoff sim signoff/orx8.toml la_offset --corner ff --at res_scale=1.15 --at
  cap_scale=1.15``) and gave the same 59.67 mV, sigma 19.27 mV, 1 unsettled, in 217 CPU s.
- **Cause:** the offset loop runs out of injection current. It is a range limit, not a second
  stable state. We ran sample 28 alone (seed 1028, schematic, 1 to 5 CPU s a run) in a
  reduced copy of the bench's sample deck, at this crossing unless stated.

  - The injection pair is fully steered in the stuck state (``Ninjp`` 0.19 uA, ``Ninjn``
    72.9 uA). The tail carries 73.1 uA against 87.5 uA in a mismatch-free LA at the same
    crossing, because the draws of ``Nbias`` (1.4 sigma) and ``Ninject`` (1.4 sigma) cut every
    loop tail by 12 % and 7 %.
  - The differential current that the injection must cancel is about 73 uA. The S2D sinks
    carry 183.6 and 148.4 uA (a 2.6-sigma pair difference on their 24 fins, and the replica
    tail ``Npreptail`` drawn 2.7 sigma high lifts both), the S2D pair 132.5 and 156.0 uA
    (2.6 sigma), and the common-mode sources 95.8 and 106.4 uA (2.3 sigma on ``Npsrcp``).
    The LA stages' own offset asks for only 5.6 mV at the LA input.
  - These currents follow iref and the device corner, while the injection tail follows
    ``Rbias`` and falls by 1.15 / 0.85 from plain ff. A mismatch-free LA holds an ideal
    differential current at its inputs, with the residual under 10 mV, up to 44 uA a side
    here, against 59 uA at ff, 45 uA at tt, 32 uA at ss, 34 uA at ss cold, 47 uA at ff hot low
    and 40 uA at ss low RC. An ideal input voltage offset is held to the ends of a +-30 mV
    sweep, so the voltage range is not the limit.
  - With the mismatch scaled from 0 to 1 the residual grows smoothly (-1.06 mV at 0.5,
    -4.13 at 0.9, -8.16 at 0.97, -11.1 at 0.98, -65.2 at 0.99, -191.4 at 1.0), and the same
    sweep started from the stuck state gives the same points, so there is no hysteresis. The
    sample kicked from its own balance by +-20 mV, or started from the balanced filter state
    of sample 27 or of a mismatch-free LA with kicks of 0 and +-0.1 V, ends between -190 and
    -198 mV after 200 or 400 us (one run was still moving 6 mV towards that state).
  - Zeroing one device group un-sticks the sample when the group is the S2D pair, the S2D
    sinks, the S2D bias and replica devices, LA stage 1, ``Nbias``, the injection devices or the
    common-mode sources. Zeroing the sense pair, the second stage, the common-mode loop, LA
    stages 2 to 4 or the LA sinks does not. No group alone needs more than 24 mV of the 166 mV
    that the second stage can put across the injection gates, so the sample fails on a sum of
    ordinary draws.
  - The common-mode loop is not at its end. ``pgate`` sits at 0.457 V both in the stuck
    state and once the sample balances, and the sources stay near 100 uA of their 0 to 180 uA.
    The 0.36 V output common mode comes from the detector: with ``oc_p`` at 0.268 V,
    ``Ncmp`` is off and the pair reads about the higher output. Once the sample balances (with
    the fix below), its output common mode is 0.438 V, 34 mV under ``cmref``, because the loop
    has little gain and must supply 17 uA more source current than a mismatch-free LA.
  - Sample 28 is near the end at every corner with the old sizes: -4.75 mV at tt, -3.37 mV at
    ff and -6.68 mV at ss cold, with the pair 87 % steered at ss cold.

- **Fix:** a larger injection tail at the same loop gain, in ``analog/la.sp``. ``Ninject`` goes
  from 160 to 192 fins, ``Nsinkp`` and ``Nsinkn`` from 80 to 64 fins so that the common-mode
  sources keep their current, and ``Ninjp`` and ``Ninjn`` from 64 to 40 fins so that the pair's
  gm at balance, and with it the loop gain, stays within 2 %. The range of the mismatch-free
  LA grows to 52 uA a side here (69 at ff, 52 at tt, 36 at ss, 39 at ss cold, 52 at ff hot low,
  43 at ss low RC). Sample 28 then balances at -4.19 mV with the pair 86 % steered. The fault
  patch ``tests/faults/la_offset_loop_reversed.patch`` was regenerated for the new lines, and
  with it samples 0 and 1 at tt ran away from the kick (5.7 and 5.0 mV still moving at
  200 us). Runs after the fix (schematic):

  ======================  ===========================  ===========================  =======
  Run                     Before (record)              After                        CPU s
  ======================  ===========================  ===========================  =======
  la_offset ff high RC    59.67 mV, 1 unsettled        4.299 mV (1.429), 0          210
  la_offset tt            4.503 mV (1.496), 0          4.461 mV (1.478), 0          190
  la_offset ss            5.441 mV (1.805), 0          5.368 mV (1.776), 0          192
  la_offset ff            4.206 mV (1.395), 0          4.189 mV (1.387), 0          196
  la_offset ss cold       4.767 mV (1.588), 0          4.611 mV (1.531), 0          199
  la_offset ff hot low    5.33 mV (1.768), 0           5.269 mV (1.744), 0          190
  la_offset ss low RC     5.227 mV (1.729), 0          5.255 mV (1.734), 0          178
  frontend tt             95.84 dBohm, 9.929 GHz       95.94 dBohm, 10.085 GHz      17
  frontend ss             89.56 dBohm, 6.869 GHz       89.71 dBohm, 6.926 GHz       14
  frontend ff             98.85 dBohm, 12.889 GHz      98.94 dBohm, 13.146 GHz      29
  frontend ff high RC     109.37 dBohm, 9.562 GHz      109.46 dBohm, 9.736 GHz      33
  ======================  ===========================  ===========================  =======

  The ``la_offset`` figures are the residual at 3 sigma with its sigma and the count of
  unsettled samples. The front end's other figures moved by at most 2.3 %: noise to 6 GHz
  1.021 to 1.015 uA rms at tt (1.265 to 1.255 at ss, 1.024 to 1.017 at ff), the loop's low
  corner 0.1391 to 0.1400 MHz at tt, 0.0501 to 0.0506 at ss, 0.3885 to 0.3882 at ff and
  0.4118 to 0.4209 at ff high RC, LA power 0.793 to 0.791 mW at tt, and the decision noise
  2.308 to 2.329 uA rms at tt. The bandwidth rose by up to 2.0 % (ff) because the smaller
  injection and sink devices load the LA input less. ``frontend_linear`` at tt gave 6.62 %
  (6.62 % in its record, 181 CPU s), ``frontend_powerup`` at ff high RC settled in 17.98 us
  as before (offset filter 11.07 us against 11.09, 19 CPU s), and ``model`` at tt kept its
  lock time (20.23 us) and gave a sensitivity of 34.67 uA pp against 34.37 with an LA
  residual of 4.97 mV over its 12 seeds against 4.91 (452 CPU s on a loaded machine).
  ``lane`` at tt gave 0 errors and 0 edge errors in 127 bits, an eye of 1150.9 mVppd and
  0.992 UI, 0.3149 pJ/bit and 0.06 % against the model, as in its record (1470 CPU s). At ff
  high RC the lane gave 0 errors and 0 edge errors, 1293.1 mVppd and 0.995 UI, 0.4328 pJ/bit
  and 0.15 % (record 1293.0 mVppd, 0.994 UI, 0.4330 pJ/bit, 0.14 %; 1427 CPU s).
  ``frontend_linear`` gave 6.39 % at ss (6.38 % recorded, 108 CPU s), 7.04 % at ff (7.11 %,
  121 CPU s) and 5.54 % at ff high RC (5.48 %, 150 CPU s), and ``model`` at ss 38.95 uA pp
  against 38.85 with an LA residual of 6.03 mV against 5.94 (389 CPU s). The records in
  ``doc/runs`` and ``doc/runs/crossed`` were then made again on the merged design, with the
  ring decks' bank join, for the front end, ``la_offset``, ``frontend_linear``, ``model`` and
  ``lane`` at tt, ss, ff and the four crossings, and every row they carry holds there but the
  stretch row ``sensitivity``.

Whole CI run over its CPU limit
-------------------------------

- **Seen:** the CI run on commit 87d4728 took 14,349 CPU s (239 CPU minutes) against the 200
  that a 2-core machine can take and the 170 aimed at.
- **Cause:** at each corner the lane bench repeated the model bench's block measurements
  (about 300 CPU s), and the phase-detector fault repeated them again at three corners. Every
  stepped ring deck kept its 126 bank units apart.
- **Attempts:**

  1. The simulation cache of the block-measurement decks (``orx8/simcache.py``), which runs
     each of them once a run and lets the fault's copy reuse every deck that does not reach the
     patched cell.
  2. The bank join of the stepped ring decks (entry "DCO bench cost, second look").
  3. Ten in place of thirty extra global-routing iterations for the density fault, tried on a
     copy of the flow with the fault's patch: the fault took 886 CPU s against 935 in the CI
     run before, because 437 CPU s of its global routing go to pin access before the first
     iteration. Not kept.

- **Fix, in part:** attempts 1 and 2. The CI run on commit 65ee507 took 12,217 CPU s
  (204 CPU minutes) and 40.9 minutes, with every figure as before. It stays over 200, and the
  rest lies in the flow bench and its density fault (2,040 and 1,142 CPU s) and the lane's
  transients (about 3,000 CPU s), whose attempts are in the entries on the flow and lane
  benches.
- **Later:** attempt 1 was taken out again, because benches share no results (entry
  "Simulation cache shared between benches").

Simulation cache shared between benches
---------------------------------------

- **Seen:** the block-measurement decks went through a cache in the build folder, so the
  ``model`` bench reused the decks that the ``lane`` bench had simulated at the same corner,
  and the swapped-phase-detector fault reused 40 of 43 decks from the clean run. The kit and
  tool notes for the sign-off (section "signoff") say that benches share no results and write
  no cache.
- **Cause:** the cache was built to cut the CI run's CPU time, and the note was not read
  against it. A bench that reads another bench's results is not judged on its own run, and a
  fault whose copy reuses the clean run's results is no longer a run of the faulty design.
- **Fix:** the cache is taken out (commit daab3ab). Every bench simulates its own block
  measurements each time it runs. The ``model`` bench at tt took 253 CPU s alone on that
  commit, against 86 to 130 CPU s in the last CI run with the cache. The CPU time that this
  gives back is won elsewhere (entry "Whole CI run over its CPU limit, without the cache").

Logic fault over its CPU limit
------------------------------

- **Seen:** under the reversed integral sign (``tests/faults/loop_filter_integral_sign.patch``)
  the ``logic`` bench took 341 CPU s in the CI run on 65ee507, more than the 280 CPU s of the
  clean design. Run again under ``/usr/bin/time -v`` on a clone of daab3ab with the patch
  applied (RTL on the model, a loaded machine), it took 427 CPU s and gave 32 failures (29 cases
  and the 3 parameter sets that daab3ab left stale), against 294 CPU s for the clean design.
- **Cause:** 29 of the 48 cases fail under the fault, each on a lock not reached within
  50 us. A failed lock runs to its limit and took 10 to 16 CPU s, where a lock takes 2 to 3,
  and every case ran.
- **Fix:** each group of cases stops after two failures and records every later case as a
  failure, "not run: the group stopped after 2 failures" (``tb/run_logic.py``). The cases run
  in the order of ``tb/logic_cases.py``, so under this fault the cold locks at ss -200 ppm,
  tt -200 ppm and ff +200 ppm and the locked missing-reference case are the four failures
  that stop the groups, each after its fourth case. On the fault's clone of the fix (h/logicstop
  c20706a and 032b121) the bench took 84 and 55 CPU s in two runs and gave 47 failures
  (3 stale parameter sets, 4 failed cases and 40 not run). On the clean design every one of
  the 48 cases ran and passed, in 347 and 248 CPU s against 294 and 317 on daab3ab. The
  machine was loaded by other work (load average 4 to 8 on 8 cores), which moves a run's CPU
  time by a fifth or more.

Model bench DCO decks' CPU time
-------------------------------

- **Seen:** in ``signoff sim signoff/orx8.toml model --corner tt`` on commit daab3ab, on a
  loaded machine, the table's ring run (``points``) took 80.0 CPU s, the proportional deck
  76.1 s and the ring run at the lock codes (``ring_1``) 30.9 s, of 310. The model bench runs
  these decks again as the lane bench's model part and in the phase-detector fault, nine times
  in a CI run.
- **Cause:** with the 1 ps step pinned, the CPU time follows the simulated time, about 5 CPU s
  a nanosecond for the ring alone and 16 to 19 with the phase detector's 286 devices. The table
  run spent 3 ns starting the ring and 2 ns waiting for the plates after the jump from code 63
  down to the codes near 4 GHz (``PLATE_SETTLE``), and ``ring_1`` started the ring from its
  kick again, so 3 ns of its 4.8 ns measured nothing. Below 4 GHz the table took every eighth
  code, although the search only compares those codes with the target.
- **Attempts:**

  1. The table run takes the codes near 4 GHz on its way down in frequency. The near codes at
     fine 32 come first and then the fine ends, so every step up to the kept state switches
     units on, and no step switches more than one coarse unit off. The ring's state is kept
     at the close of the nearest code's window (``restart_code``, ``STATE_KEPT``), and the
     proportional deck and the model's ring runs restart from it with one period of settling.
     Kept.
  2. Below the near codes the table keeps the first climb code past them and every sixteenth
     code from 63 (``SLOW_STEP``), which drops (39, 32) and (55, 32) at tt and ss and (55, 32)
     at ff. Kept.
  3. The proportional deck laid out on the ring period measured by the table run, without the
     law's 5 % margin (4.6 % shorter at tt). A step moved 5.5 % at tt, because the windows then
     opened inside the ring's response to the last load change, which lags the decision
     output by about 0.1 ns. Reverted.
  4. Read on the waveforms of the runs before the change, not simulated: a table start of
     2.5 ns leaves the first code at ss 0.13 % slow (0.37 % at 2 ns), half a period of settling
     after a climb jump moves the codes by 0.1 to 0.4 %, and windows of 1.3 periods by 0.1 to
     0.24 %. Proportional windows of 1.3 periods, or a start a quarter period earlier, move
     the steps by 1 to 2.5 % at tt and ss. Not kept.

- **Fix:** attempts 1 and 2 (commit 7325c05). The table run at tt is 9.0 ns against 12.4 and
  ``ring_1`` 2.0 ns against 4.8. The proportional deck keeps its 4.1 ns. Each deck of the tt
  runs before and after, run again in pairs at the same time on a loaded machine (schematic):

  ==========================  ==============  ==============
  Deck (model, tt)            CPU s before    CPU s after
  ==========================  ==============  ==============
  ``points``                  88.7            62.0
  ``proportional``            71.9            70.9
  ``ring_1``                  32.4            14.2
  ==========================  ==============  ==============

  The three decks fell from 193 to 147 CPU s (24 %), short of the 40 % aimed at. The same
  pairs at ss gave 99.4 and 70.1 s for ``points``, 67.9 and 64.7 for ``proportional`` and 25.6
  and 10.1 for ``ring_1`` (the run after also needed a one-code ``ring_2``, 3.0 s), and at ff
  61.4 and 58.4, 78.1 and 63.4, and 26.2 and 8.4, so two runs at the same time still differ
  by up to 20 %. Counted by ngspice (``rusage all``), the table run's Newton iterations fell
  from 40,407 to 29,265 at tt, from 45,964 to 33,436 at ss and from 37,810 to 29,237 at ff,
  with 31 to 35 joined bank units against 35 to 43.

  The ``model`` runs at tt, ss and ff on daab3ab (before) and 7325c05 (after) print the same
  eye, noise and LA residual, and the same jitter tolerance. The lock time moved by at most
  0.04 %, the highest search frequency by 0.03 %, the sensitivity by 0.009 uA pp and the energy
  by 0.13 %. The lock codes stay at tt (29, 24) and ff (36, 36). At ss they moved from (17, 39)
  to (17, 42): the ring run at the lock codes no longer starts from the kick, which at ss left
  it 0.15 % slow after 3 ns, and the table's (18, 0) is no longer read while the plates return.
  Held 9 ns at one code from its kick (ss), the ring settles at 4.0334 GHz at (18, 0), against
  4.0261 in the table before and 4.0339 after. The table error at the lock codes fell at ss from
  2.17 to 0.70 MHz, and rose at tt from 0.08 to 0.15 MHz and at ff from 0.16 to 0.24 MHz
  (limit 2.5). The table's points that remain agree within 0.07 % at tt and ff and at ss but for
  (18, 0) (+0.19 %) and (18, 63) (+0.09 %). The proportional steps moved by up to 1.3 % at tt,
  2.3 % at ss and 2.7 % at ff, which is the deck's own spread: the restart lands the decision
  changes at another phase of the ring, and windows moved on the earlier waveforms give 1 to
  2.5 %. The delay in DCO cycles agrees within 0.0003. The crossing at ss and 0 C
  (``--corner ss --at temp=0``, 7325c05) ran through, with its table run on the KLU retry as
  before, and locked at (18, 25) as in its record.

  Left as it was: at ss the ring still runs slow for some nanoseconds after its start, and the
  table reads (17, 32) at 4.0197 GHz before and after, 0.08 % below the 4.0228 GHz it settles
  at when held. A shorter start would make this worse.

DCO bench cost, third look
--------------------------

- **Seen:** the ``dco`` bench took 223 to 298 CPU s at each of its six corners in the CI run on
  commit 65ee507 (1,586 CPU s together) for 42 to 47 ns of simulated time a corner.
- **Cause:** every deck holds its 1 ps step throughout, with 3.3 Newton iterations a time point,
  87 % of the CPU time in the device models. At tt the anchors' deck ran 8.3 ns (3 ns of it the
  ring's start), and the main deck 34.5 ns: the start 3, the fine sweep 7.4, the proportional
  loads 8.3 (nine points, a base between each two loads) and the gap check 15.8 (16 coarse codes,
  each fine end read over 1.6 periods on clk0, with 2 % of room for the period law).
- **Attempts** (schematic, ``dco`` at tt and at tt with wire_scale 2 unless named):

  1. Every point read on the four clocks, the anchors and the sweep over one and two periods
     in place of two and three, the later points with 0.3 of a period of room in place of 0.6:
     31.3 ns, but the fine step moved by +4.5 % (2.520 against 2.411 MHz) and by +8.2 % with
     doubled wire loads, and code 63/63 read 0.08 % low after two periods of settling.
  2. Every point read on the eight ring taps, the anchors from 2.5 ns in place of 3, the sweep
     over three periods with 0.2 of a period of room and slots 2 % over the law: 31.4 ns, fine
     step 2.288 MHz at tt (-5.1 %).
  3. The same with the sweep on its former slots: 32.6 ns, within 1.3 % at tt and tt with
     doubled wire loads, but at ss code 0/0 read 0.15 % low from 2.5 ns, and the fine step at ss
     with doubled wire loads was 1.620 against 1.701 MHz (-4.8 %).
  4. The former schedule with every slot of the main deck 0.5 % longer: the fine step moved by
     +1.0 % and the proportional steps by +1.2 and -0.9 %.

  The ring's frequency wanders by about 0.1 MHz over a few periods, alike on every tap, and any
  shift of the code edges by a few picoseconds draws the wander again. The fine step is the
  largest of seven steps of about 2.2 MHz that each carry it, and at ss the sweep also carries
  the tail of the start (steps of +0.5 to -2.7 MHz along the sweep at ss). A sweep moved in time
  therefore reads its largest step up to 5 % away, and the anchors must keep their timing too,
  because the sweep's slots follow the law that they set.
- **Fix:** the anchors and the sweep keep their former timing, and the sweep is still read on
  clk0. After the sweep:

  - The four proportional loads follow each other between two bases, and each step is taken
    from the straight line through the bases at the middle of its window, as the ``blocks``
    bench does (six points in place of nine).
  - The proportional points and the gap check are read on the eight ring taps (the clocks and
    the dummy buffers), whose edges come about every eighth of a period. The largest gap
    between tap edges measured 0.157 to 0.180 of a period (tt, tt and ss with doubled wire
    loads), so a window of 1.2 periods holds a whole period of some tap, and each gap point
    holds one period in place of 1.6.
  - The gap check takes 0.8 % of room for the law in place of 2 %. At the band edges the law
    was off by at most 0.84 % (ss, top edge) in the runs below and the two crossings, and in
    each of them the codes reached past both band edges in the main deck. A band edge that is
    missed still brings more codes in a further transient.
  - Every ring deck of the bench drives a joined group of bank units from one code source
    through its units' 1 kohm resistors in parallel (``dco.bench_lines`` with
    ``shared_sources``; the blocks bench keeps one source a unit), which takes 90 of the 130
    sources out of the main deck.

  Runs of this change (commit 8792f81, and 6a724ad again at tt with the same figures) and of
  the former bench (commit daab3ab, run from a copy of it) with ``signoff sim``, schematic, one
  after the other on a shared machine whose load moved the CPU time of one deck by up to 30 %
  from run to run. CPU s is the bench's own ``cpu_seconds`` figure:

  ==========================  =========  ========  ===========  =============
  Run                         ns before  ns after  CPU before   CPU after
  ==========================  =========  ========  ===========  =============
  tt                          42.82      34.74     297.0        218.0, 198.2
  tt, wire_scale 2            47.11      38.23     321.7        237.7, 256.6
  ss                          41.82      34.82     280.8        215.2
  ss, wire_scale 2            47.25      38.56     349.5        209.1
  ff                          42.13      34.90     303.2        197.0
  ff, wire_scale 2            46.55      37.64     313.1        209.5
  ==========================  =========  ========  ===========  =============

  The simulated time falls by 17 to 19 %. The CPU time of the six runs fell from 1,865 to
  1,286 s (31 %), but an earlier pair at tt gave 281.4 and 316.2 CPU s before, so a good part
  of the spread is the machine's load. The first 1.5 ns of the main deck at tt, from the
  former bench and from this one in turn, four times each, took 0 to 8 % less CPU in this one,
  which has one code source a group.

  The range and the fine step are the same to the printed digits at every corner except the
  fine step at tt (2.4046 against 2.4110 MHz, -0.27 %). The proportional steps moved by -0.3 to
  +1.9 % (smallest) and -1.1 to +0.3 % (largest), the most at tt (12.887 against 12.641 MHz).
  The eight-tap reading narrows the spread of the four lanes' steps, which pulls the smallest
  up and the largest down. The crossings ss at 0 C and ff at 100 C and 0.665 V ran with both
  wire loads, with no further transient for the gap check. The 30 % that was aimed at is not
  reached in simulated time: with the anchors and the sweep fixed, the two starts, the anchors
  and the sweep take 18.7 of the 34.7 ns at tt.

Whole CI run over its CPU limit, without the cache
--------------------------------------------------

- **Seen:** with the simulation cache taken out (entry "Simulation cache shared between
  benches"), the model bench and the swapped-phase-detector fault simulate their own blocks
  again, about 900 CPU s more a run than on commit 65ee507 (204 CPU minutes). The CI run on
  commit d518046 took 13,509 CPU s (225 CPU minutes) and 45.2 minutes, against 200.
- **Cause:** the work that repeats at every corner or in every fault is the lane transient
  (about 1,000 to 1,340 CPU s a corner), the flow bench (2,040 to 2,734 CPU s) and the block
  measurements that the model, the lane and the model fault each make (about 260 to 290 CPU s
  a corner). The CPU time of the same work also moves with the machine: the lane's transient
  at tt, the same deck at the same codes, took about 1,340 CPU s in the run on d518046 against
  1,004 in the one on 65ee507, and the ``dco`` bench took 1,622 against 1,586 CPU s for
  17 to 19 % less simulated time.
- **Attempts:**

  1. The sampler offset search brackets each offset from an estimate deck stopped at 58 ps
     and one full-length deck, in place of seven bisection decks: 42.7 against 98.1 CPU s a
     run at tt (commits 64bf94b and daab3ab, means of four runs), six runs a CI run. Kept.
  2. The LA offset bench runs each sample once, from its balance with a charge kick, on 1 us
     Gear steps with fallbacks to shorter steps: 39, 42 and 77 CPU s at tt, ss and ff against
     171, 184 and 192 (commits 1901be7 and daab3ab). Kept.
  3. The model's DCO table run climbs through the codes near 4 GHz and hands its ring state
     to the proportional deck and the ring runs: 147 against 193 CPU s for the three decks
     at tt (entry "Model bench DCO decks' CPU time"). Kept.
  4. The ``dco`` bench's shorter schedule: 17 to 19 % less simulated time (entry "DCO bench
     cost, third look"). Kept.
  5. Each group of logic cases stops after two failures: the logic fault took 67 CPU s in the
     CI run against 341 (entry "Logic fault over its CPU limit"). Kept.
  6. The layout fault sets the top routing layer to M5 in place of raising the placement
     density to 0.99: 600 CPU s in the CI run against 1,142, because pin access on the packed
     cells took 458 CPU s against about 205 and the congested global routing most of the rest
     (trial flow runs on commits 840ff94 and daab3ab). Kept.
  7. The flow bench without the GDS merge that the ORFS ``finish`` target makes: the merge
     took 10 CPU s of the run, so it was not changed.
  8. The flow with one thread (``FLOW_CORES=1``) in place of two: pin access in detailed
     routing took 253 CPU s against 205 with two threads in a run beside other work, so one
     thread does not save CPU time; the run was stopped in its first routing iteration and
     not kept.

- **Fix, in part:** attempts 1 to 6. The CI run on d518046 stays over 200 CPU minutes, and
  ``ci_cost`` stays open in ``signoff/pending`` with its figures. The lane bench (4,826 CPU s
  in that run) and the flow bench (2,734) are what is left to cut, with their attempts in the
  entries on each.

Dynamic detector flops in the operating point
---------------------------------------------

- **Seen:** with the C2MOS retiming flops in ``analog/bbpd.sp``, the ``bbpd_decisions`` bench
  met ``bbpd_function`` at tt and ss but gave no value at ff, because gmin stepping, source
  stepping and the transient operating point all failed (schematic, first runs of the new
  flop at each corner).
- **Cause:** the bench's clocks start low, so every slave stage is closed in the operating
  point and its storage node and stack nodes are held only by leakage. Newton found no
  solution on ten such nodes at ff and 0 C. A 1 Tohm shunt on every node did not help.
- **Fix:** the bench holds each slave's storage and stack nodes at 0 V by ``.ic`` through
  the operating point. The first rising edge writes them a cycle before the first decision
  is read. The lane and the model's proportional deck already hold every detector node
  through their operating points.

LA offset window started from seven-digit node voltages
-------------------------------------------------------

- **Seen:** with the settle window judged on its own trapezoidal segment, started by ``.ic``
  from the node voltages that the Gear run reached, the LA output of a settled sample jumped
  by 7 uV in the segment's first nanosecond and drifted back over about 20 us. The spread of
  the window was 9 uV for seed 0 at tt and 46 uV for one of the planted 5 mV sense-pair shifts
  of ``tests/test_la_offset.py``, against under 10 uV in the Gear run alone (schematic, tt
  models, runs of that test and of seed 0 alone).
- **Cause:** the voltages were read with ``meas``, which prints seven digits. The rounding of
  up to 0.05 uV on the S2D outputs and the LA's inner stages, times the LA gain, moved the
  output by about 5 uV, and the offset loop then pulled it back.
- **Fix:** the Gear run prints each state voltage with ``let`` and ``print`` to ten digits.
  The window's spread for seed 0 at tt fell to 0.24 uV, the planted test passes again, and
  the records ``la_offset_tt``, ``la_offset_ss`` and ``la_offset_ff`` give the figures of the
  Gear-only bench to their printed digits except the tt mean, 0.02768 against 0.02767 mV.
  The segments cost CPU time: the bench took 44.7 CPU s at tt against 28.7 for the Gear-only
  bench (one ``signoff sim`` run of each under ``/usr/bin/time``, beside other work).

Step fallback void under signoff
--------------------------------

- **Seen:** ``frontend_linear`` at tt with ``--at max_step=4e-12``: all three decks stopped
  on "Timestep too small" and ran again at 1 ps, and the bench printed the 1 ps figures with
  three fallbacks, but signoff gave the row no value (schematic, signoff sim run).
- **Cause:** signoff reads every line that a command prints for ngspice's error words. The
  fallback's message on standard error quotes the ngspice error, so any fallback voids the
  bench's run.
- **Fix:** the message names the deck and the step only, and the failed run's log is kept
  beside the new one as ``DECK_at_Nps.log`` with ngspice's own words in it. The same run
  (``frontend_linear`` at tt, ``--at max_step=4e-12``) then fell back three times and signoff
  judged its row met at 6.62 %, the figure at 1 ps. Every step chosen below ran at tt, ss and
  ff without a fallback.

Maximum steps of the small transient benches
--------------------------------------------

- **Seen:** paired runs at tt, ss and ff, each bench with ``--at max_step`` against itself at
  1 ps on the same code (schematic, signoff sim runs). The steps that missed:

  ================  ======  ======  =================================  ============  =========
  Bench             Step    Corner  Figure                             At 1 ps       At step
  ================  ======  ======  =================================  ============  =========
  frontend_linear   4 ps    tt      every deck fell back to 1 ps       (see above)
  divider           3 ps    ff      clk2g_start_ps                     31.669        32.086
  divider           3 ps    ff      clk270_edge_ps                     9.7159        9.8988
  demux             3 ps    ff      demux_clk_to_q_max_ps              33.763        34.132
  demux             3 ps    ff      demux_power_uw                     31.83         32.243
  sampler_offset    2 ps    tt      offset_worst_mv, doubled wires     13.16         13.67
  sampler_offset    1.5 ps  ff      offset_worst_mv, doubled wires     12.90         13.49
  ================  ======  ======  =================================  ============  =========

- **Cause:** the divider's and the demux's edges move by more than 1 % at 3 ps at ff, where
  they are fastest. The sampler offsets are middles of brackets 0.625 mV wide, so a small
  change of the decks moves a single sample's offset by a bracket, and the worst of 100 can
  move by more than 0.5 mV.
- **Fix:** ``frontend_linear``, ``divider`` and ``demux`` run at 2 ps, and
  ``sampler_offset`` keeps 1 ps. ``retimer_alignment`` ran at 3 ps through
  ``benches/divider_check.py`` for a while and is a plain deck at 1 ps again (entry "Retimer
  bench as a command at a crossing"). At the chosen steps every time held
  within 1 %, every eye and energy within 1 % and every error count stayed 0 (records
  ``BENCH_CORNER`` against ``BENCH_step1p_CORNER``), with three figures near zero judged by
  their size against what they are built from:

  - the retimer's skew, the spread of four clk90-to-q delays of 29 to 48 ps, moved by 2 to
    5 fs (0.042 to 0.038 ps at tt)
  - the sampling phase of ``frontend_linear`` moved by at most 0.0004 UI (0.05 ps at ff)
  - its clock phase error stayed under 3e-8 of a period

Logic power from the tool's default activity
--------------------------------------------

- **Seen:** the flow bench gave 4,083 uW for the routed logic at the typical libraries
  (0.51 pJ/bit at 8 Gb/s), more than every transistor block together.
- **Cause:** the estimate was vectorless. The demux bits toggled on half the clk2g cycles, and
  every other input and every register kept the tool's default activity, while in LOCKED most
  registers hold (the codes, the bus, the training timers).
- **Fix:** the flow bench runs the logic bench's cold lock at tt and +200 ppm on the committed
  parameter set in Icarus (``tb/activity_case.py``), dumps 2 us of LOCKED to a VCD, and gives
  OpenROAD the toggle density and duty of every input and every flip-flop output on the
  routed design (``flow/power.tcl``). Every other pin takes the activity that the tool
  propagates from these through the cells' functions, and the clocks keep their periods. The
  bench prints both figures.
- **Also seen:** ``read_vcd`` on the routed design annotated only the 212 port pins. The flow
  flattens the logic and names each flip-flop after its RTL signal
  (``u_loop_filter.accumulator[3]$_DFF_PN0_``), so the VCD's hierarchical names match no pin.
  The bench reads the VCD in Python and sets each flip-flop's output by that name, with the
  duty inverted on a QN output. The four flip-flops left are state bits that synthesis added
  when it encoded three state machines again (``u_freq_counter.count_state[4:3]`` and
  ``request_state[2]``, ``u_train_sequencer.step[2]``). The other bits of those three
  registers take the RTL bits of the same name, which may follow another encoding, so their
  activity is approximate.

  ===============================  ============  ==============
  Figure (routed logic, typical)   Vectorless    Locked state
  ===============================  ============  ==============
  Total power (uW)                 4,083         2,721
  Energy at 8 Gb/s (pJ/bit)        0.51          0.34
  Inputs annotated                 none          32 of 32
  Flip-flops annotated             none          715 of 719
  Pins annotated (%)               none          3.7
  ===============================  ============  ==============

  The figures come from the record run of the flow bench (``doc/runs/flow.csv``).

Flow bench past its time-out on two cores
-----------------------------------------

- **Seen:** in a CI run pinned to two cores, the flow bench started 54 minutes in, shared both
  cores with other benches and hit its 40-minute time-out in detailed routing. The layout
  fault then caught nothing.
- **Cause:** the sign-off tool counts a bench as one core, while the flow runs two routing
  threads, and its CPU time moves with the machine and its load (1,391 CPU s in the run
  beside one job below, 2,734 in the slowest CI run). The time-out had been set from the CPU
  budget rather than from the bench's time on a two-core machine.
- **Fix:** ``flow/run.sh`` runs two routing threads on any machine (it no longer reads
  ``FLOW_CORES``), and the time-out is 60 minutes. Both runs below were pinned to the same two
  cores of the 8-core machine with ``taskset``.

  =========================================  ==========  ======
  Run                                        Wall time   CPU s
  =========================================  ==========  ======
  Record run alone (``make record-flow``)    14:59       1,401
  Beside ``yes`` on the same two cores       20:07       1,391
  =========================================  ==========  ======

  The run beside ``yes`` took 19:31 and 1,355 CPU s up to the end of the ORFS flow, and its
  timing and power scripts (36 s and 36 CPU s) were run again apart from it, so its line is
  the sum. The slowest CI run's 2,734 CPU s, at two thirds
  of two cores in routing and one core elsewhere, come to about 38 minutes.

Layout fault through global routing
-----------------------------------

- **Seen:** the layout fault (top routing layer at M5) ran the flow through placement, clock
  tree synthesis and a congested global routing to fail the route row, 600 to 703 CPU s.
- **Cause:** a slip that the layers can't carry shows only once the nets are routed.
- **Fix:** the layout fault sets the die to 25 by 25 um in place of sizing the core from 45 %
  utilization (``tests/faults/die_too_small.patch``). The cells need 158 % of that core, so
  the first global placement stops with GPL-0301, the bench prints where the flow stopped,
  and the route and slack rows get no value. On a patched copy, ``signoff sim
  signoff/orx8.toml flow`` took 78 CPU s and 1:21 of wall time. The bench still reads the
  global router's overflow when a placement stops in global routing.
- **Also seen:** a placement density under the core utilization (0.40 against 45 %) does not
  stop the flow. Global placement warns (GPL-0302), raises the density to 0.52 and goes on,
  and the trial reached global routing before it was stopped, so that slip is no short fault.


DCO bench at a longer time step
-------------------------------

- **Seen:** with every transient of the ``dco`` bench at a 2 ps maximum step in place of
  1 ps, the fine step read 5.8 % high at tt (2.551 against 2.411 MHz) and 11.5 % high with
  doubled wire loads. Code 0/0 (f_max) read 1.1 to 3.7 MHz low, the largest proportional
  step moved by up to 3.1 % and the quadrature error by up to 23 %.
- **Cause:** the fine step is the largest of seven differences of about 2.4 MHz at 4.4 GHz,
  a period change of about 0.12 ps a code. A longer step moves each point's crossing times by
  an error of its own, which is drawn again at every code, and the largest difference picks it
  up. The error is not a steady offset: at 1.5 ps the fine step read further off than at 2 ps
  (9.2 and 18.8 % high at tt with both wire loads). The proportional steps and the quadrature
  error are small differences of the same crossing times, and code 0/0 has the shortest period
  (155 ps at tt), of which a 2 ps step is the largest share.
- **Attempts:** ``signoff sim`` runs, schematic, of working copies of commit 17811e0 that
  were not kept, each against the same copy with ``--at max_step=1e-12``:

  1. The sweep in a transient of its own, and every transient at 2 ps (table below), or at
     1.5 ps at tt. At 1.5 ps code 0/0 read 1.1 and 1.2 MHz low, the proportional steps moved by
     up to 4.9 % (with the base one fine code lower) and the quadrature error by 4.9 and
     5.0 %.
  2. The gap check in a transient of its own at 2 ps, the rest at 1 ps, at tt, ss and ff.
     Its printed figures held (no gap, the same codes), but its segment ends moved by up to
     3.4 MHz and the overlaps between neighbouring segments by up to 2.7 MHz or 7.3 %. The gap
     reads zero only because every overlap is 15 MHz or more, and a real gap would not be read
     within 2 %. The bench took 125 and 130 CPU s at tt against 122 and 120 at 1 ps, and 114
     to 167 against 131 to 199 at ss and ff.
  3. The gap check alone at 4 ps. Its transient stopped at tt (timestep too small at node
     iref, at 4.46 ns) and ran again at 1 ps. The fallback's message carries the ngspice error
     text, which signoff reads as an error of the bench, so the tt rows gave no value.

  Attempt 1 at 2 ps against 1 ps, with the CPU time of the 1 ps run in parentheses:

  ================  ===========  =========  =========================  ================  =========
  Run               f_max (MHz)  Fine step  Largest proportional step  Quadrature error  CPU s
  ================  ===========  =========  =========================  ================  =========
  tt                -3.7         +5.8 %     +0.4 %                     +5.0 %            76 (124)
  tt, wire_scale 2  -1.1         +11.5 %    +1.4 %                     +3.2 %            85 (131)
  ss                -3.7         +5.6 %     +2.9 %                     -0.2 %            70 (136)
  ss, wire_scale 2  -1.1         +0.2 %     +3.1 %                     -1.2 %            67 (141)
  ff                -3.0         +8.5 %     +2.5 %                     +19.3 %           116 (250)
  ff, wire_scale 2  -1.7         +19.2 %    -0.1 %                     +23.0 %           74 (172)
  ================  ===========  =========  =========================  ================  =========

  At ss the anchors at 2 ps put the proportional base one fine code lower, so the
  proportional steps there are not on the same code.
- **Fix:** no part holds its figures at a longer step, so every deck keeps 1 ps
  (``MAXIMUM_STEP`` in the bench, commit 5ba7ac9). Every deck runs through the 1 ps fallback
  and takes the run's ``max_step``, and the bench prints ``max_step_ps`` and
  ``step_fallbacks``. The records ``dco_CORNER`` and ``dco_step1p_CORNER`` (and their
  ``wire2`` records) at tt, ss and ff hold the same figures, and only the CPU time differs
  (99 to 169 CPU s a run on a shared machine).

Gap check's first point after the proportional base
---------------------------------------------------

- **Seen:** the gap check's first point follows the proportional base in the same transient
  and settled for 1.5 periods (about 0.35 ns). The jump there switches 5 to 8 coarse units off.
- **Cause:** a coarse unit switched off leaves its plates some 60 mV below ground, and they
  return with a time constant near 0.7 ns (the ``blocks`` bench waits 2 ns after such a jump).
- **Fix:** a point after a jump that switches more than 4 coarse units off now settles for
  2 ns (``segment_points`` in the bench, commit 5ba7ac9), which adds 1.65 ns to each run. The
  table gives the first point read over the window that the former bench used and over the
  new one, from the same run of each record ``dco_CORNER`` (schematic, 1 ps).

  ================  =============  =======================  ================  ================
  Run               Jump (coarse)  After 1.5 periods (GHz)  After 2 ns (GHz)  Difference (MHz)
  ================  =============  =======================  ================  ================
  tt                29 to 23       4.43563                  4.43735           -1.71
  tt, wire_scale 2  22 to 14       4.46460                  4.46255           +2.06
  ss                18 to 12       4.45796                  4.46072           -2.75
  ss, wire_scale 2  10 to 2        4.46503                  4.46545           -0.42
  ff                36 to 30       4.45400                  4.45284           +1.16
  ff, wire_scale 2  31 to 23       4.43797                  4.43516           +2.81
  ================  =============  =======================  ================  ================

  Against the former records, no coarse gap appeared and the gap check kept its codes. The
  fine step at tt moved from 2.4046 to 2.4075 MHz (1.5563 to 1.5512 MHz with doubled wire
  loads), and the other measured figures by less than 0.02 %. The former and the new transient
  at tt take the same time points up to 16.4 ns, past the end of the sweep, but the sweep's
  crossing level is half the highest clk0 value of the whole transient. That value falls in
  the gap check in both and moved by 0.22 mV.

Ring decks off 1 ps
-------------------

- **Seen:** with the model's ring decks (the DCO table, the ring runs at the lock codes and
  the proportional deck) at a 2 ps maximum step, the table moved by up to 3.9 MHz from its
  1 ps figures and the proportional steps by up to 8.4 %, against 0.5 MHz and 2 % allowed. At
  ss the fine lock code moved from 42 to 41 and search_fmax by 0.9 MHz. At 1.5 ps the table
  still moved by 0.9 MHz at tt and 1.8 MHz at ss. No deck stopped. The figures below are from
  the schematic, the model bench at 1 ps on commit 17811e0 and at 2 ps on commit 108fdd8, and
  the blocks bench with ``--at max_step=1.5e-12`` on 108fdd8.

  ======  ==================================  ===============  ===============
  Corner  Figure                              2 ps against 1   1.5 ps against 1
  ======  ==================================  ===============  ===============
  tt      largest table move (MHz)            1.68             0.88
  tt      largest proportional step move (%)  8.4              3.1
  ss      largest table move (MHz)            3.94             1.77
  ss      largest proportional step move (%)  2.7              2.6
  ff      largest table move (MHz)            1.13             not run
  ff      largest proportional step move (%)  2.4              not run
  ======  ==================================  ===============  ===============

- **Cause:** not isolated. The moves change sign from code to code, while the free-running
  ring of the lane's main deck moved only 74 ppm (0.3 MHz) at 2 ps. Each table point is read
  over 1.5 periods shortly after a code change.
- **Fix:** the model's ring decks keep 1 ps. The lane's ring runs free at its fixed codes,
  so its preamble and main run were tried apart from the table on the lane at ss (commit
  22c611f with the lane's ring step changed, schematic, lane bench runs): the ring read
  4.02256 GHz at 2 ps, 4.02304 at 1.5 ps and 4.02337 at 1 ps, 0.81 and 0.33 MHz slow against
  the 0.5 MHz allowed, with 0 errors each and the eye within 0.2 %. The lane's preamble and
  main run take 1.5 ps, and the table that chose the lock codes stays at 1 ps. The lane then
  meets the lock codes' frequency within 0.4 MHz of its own run at 1 ps at every corner, a
  sixth of a fine step (datasheet section "Methods: time step"). The decks without the
  ring's code changes moved to 2 ps where their figures held: the sampler's power deck (0.1
  to 0.16 % on the sampler's power at tt, ss and ff).

Lane records on a truncated summary line
----------------------------------------

- **Seen:** ``make record-lane_tt`` and ``record-lane_ff`` stopped with "lane printed
  max_step_ps as '2 and 1 more'" once the lane printed its step figures (run on commit
  077f933, schematic). The simulations themselves had finished without a fault.
- **Cause:** the summary line of a ``signoff sim`` run shows 30 figures and folds the rest
  into "and N more", and the record is read from that line. The step report took the lane
  to 31 figures.
- **Fix:** the lane prints the data start with its progress on standard error, not as a
  figure, so it prints 30 figures again.

Kit flip-flop loads, second look
--------------------------------

- **Seen:** the lane's 242 kit flip-flop devices stood only for the load that the logic's
  first gates put on the lane's outputs, at 17 % of the lane's device count (see "Lane CPU
  time" above, attempt 5, where pin capacitors crashed the 3 ns deck).
- **Fix:** each logic input is now its input pin capacitance from the kit's Liberty at the
  run's corner (``orx8.lane.PIN_CAPACITANCE``), beside the wire load that rx_lane already
  holds on the net. The demux bench still captures with kit flip-flops. No lane run crashed
  or stalled at tt, ss or ff. At tt, on the same code otherwise and the same machine
  (schematic, ``signoff sim ... lane --corner tt`` on commits 17811e0 and 03abd9e):

  ===================  ==============  ================
  Figure               Kit flip-flops  Pin capacitances
  ===================  ==============  ================
  Errors, edge errors  0, 0            0, 0
  Eye (mVppd)          1,151.1         1,151.1
  Eye (UI)             0.99248         0.99248
  Energy (pJ/bit)      0.31496         0.31497
  CPU s, lane part     857.9           734.3
  CPU s, model part    154.9           131.7
  ===================  ==============  ================

  The energy counts the lane's own supply only. The flip-flops sat on a supply of their own
  (0.00392 pJ/bit at tt), which is gone, and the charge of their input pins came from the
  lane's drivers before as now. The run on 03abd9e took its latency run at 2 ps.

Model fault counted as a crash
------------------------------

- **Seen:** the CI run on commit 4ae8c1c, pinned to two cores, ended in SIGNOFF FAIL with
  faults 4 of 5. Under the swapped phase detector the model bench stopped on the measured
  proportional sign and exited with 1 at each corner, and signoff counts a bench that exits
  non-zero as a crash, which catches nothing.
- **Cause:** the sign check raised the same error as a failed simulation.
- **Fix:** a sign that works against lock has its own exception, and the bench then ends
  with exit 0 having printed only its CPU time, so every model row is "not measured" and
  fails. On a copy of commit 796dd10 with the fault's patch, ``signoff sim ... model
  --corner tt`` gave no value for lock_time and the four other model rows in 64 CPU s.

Whole CI run on two cores
-------------------------

- **Seen:** the CI run on commit d518046 took 225 CPU minutes and 45.2 minutes on 8 cores.
  A machine here may have two cores, and a run past 120 minutes does not land.
- **Cause:** every transient ran at a 1 ps maximum step, the lane's and the phase
  detector's flip-flops were most of its devices, two faults reran long benches at three
  corners or through global routing, and the flow's time-out did not leave room for a flow
  that shares two cores.
- **Attempts:** each with its runs (schematic unless named).

  ==========================================  ===================  ===================
  Change                                      Before               After
  ==========================================  ===================  ===================
  Lane preamble and main run at 1.5 ps        692 CPU s at ss      362 CPU s at ss
  Kit flip-flop loads as pin capacitances     1,013 CPU s at tt    866 CPU s at tt
  Dynamic flops in the phase detector         1,028 CPU s at tt    819 CPU s at tt
  frontend_linear at 2 ps                     77 to 89 CPU s       54 to 58 CPU s
  divider and demux at 2 ps                   32 to 52 CPU s       17 to 28 CPU s
  retimer_alignment at 3 ps, as a command     17 to 20 CPU s       taken back
  Model fault stops on the measured sign      about 250 CPU s      64 CPU s
  Layout fault stops in global placement      600 to 703 CPU s     59 to 78 CPU s
  dco, sampler_offset, model's ring decks     unchanged            no larger step held
  Flow: two fixed threads, 60-minute limit    40 minutes           60 minutes
  ==========================================  ===================  ===================

  Each pair was run on the same code beside other work, so the figures show the change, not
  the cost in a CI run. The lane pairs are the lane part at ss on commit 22c611f, the bench at
  tt on commits 17811e0 and 03abd9e, and the bench at tt with the old and the new detector on
  one commit. The model fault's before is the CI run on d518046 (745 CPU s over three
  corners).

- **Fix:** all of the above but the steps that did not hold. The CI run on a clean clone of
  commit 796dd10, pinned to two cores, took 5,536 CPU s (92 CPU minutes) and 47.2 minutes
  and ended in SIGNOFF PASS (README, CI cost). The flow bench is still over its own budget
  (1,393 CPU s against 1,200).

Retimer bench as a command at a crossing
----------------------------------------

- **Seen:** ``retimer_alignment`` run as a command at 3 ps gave no value at ff devices,
  0.665 V and 100 C (``make record-crossed-retimer_alignment_ff_hot_low`` on commit 3c24a59),
  though its decisions gave 0 errors. The run at 3 ps fell back to 1 ps and that run stopped
  the same way.
- **Cause:** ngspice warns of a singular matrix at a clock buffer's inner node while it finds
  the operating point, and recovers. The project's log check counts that line as a failed run
  at any step, while the plain deck that signoff runs itself had passed there.
- **Fix:** the bench is the plain deck at 1 ps again, as it passed at every crossing before,
  for 8 to 10 CPU s more a corner. The log check is not loosened.

Linear model agreement at the best-phase eye
--------------------------------------------

- **Seen:** at 5 uA pp ``model_agreement_linear`` compared best-phase eye heights, and the
  transistors' best phase lies in the overshoot that sampler kickback leaves some 12 ps
  after each clock edge. At tt their eye was 324.4 mVppd against an opening of 301.6 at the
  data clocks' mid-rise. The model with its transimpedance 25 % high gives a best-phase eye
  of 376.9 mVppd, 16.2 % from the transistors', inside the row's 20 %.
- **Cause:** the model has no kickback, so the best-phase comparison set a limit wide enough
  to pass a gain error of that size.
- **Fix:** the row takes the opening at the data samplers' clock edges (the mid-rise of clk0
  and clk180 in the bench's own clock waveforms), lowest 1 minus highest 0 over the 127
  compared bits, against the model read at the same instants after each photodiode bit
  centre, with our limit at 5 %. The best-phase eyes are still printed beside it. With the
  run's openings at tt (``tests/cases/frontend_linear_edges_tt.json``) the model with its
  transimpedance 25 % high reads 24.5 % and 25 % low reads 24.6 %, and both fail. Read
  from the same runs' waveforms at instants moved off the mid-rise, the transistors' opening
  falls by 15 to 17 % 5 ps after it as the clocked sampler's own kickback starts, while from
  20 ps before the mid-rise up to it the model stays within 1.2 % of the transistors at tt,
  ss and ff. The instant is therefore the mid-rise and not a later level of the clock.

  =======  ================  ================  =======  ================  ================  =======
  Corner   Best-phase eye,   Model's best-     Error    Opening at the    Model at the      Error
           transistors       phase eye                  data clock edges  same instants
  =======  ================  ================  =======  ================  ================  =======
  tt       324.41            303.09            6.57 %   301.61            302.11            0.17 %
  ss       151.94            142.34            6.32 %   141.12            142.30            0.83 %
  ff       465.35            432.24            7.11 %   428.19            430.67            0.58 %
  =======  ================  ================  =======  ================  ================  =======

  Figures in mVppd, from ``signoff sim signoff/orx8.toml frontend_linear`` at each corner on
  commit cdddae7 (schematic and model), at the bench's 2 ps step. The bench run again at 1 ps
  (``--at max_step=1e-12``) gave openings of 301.61, 141.43 and 429.96 mVppd and errors of
  0.17, 0.61 and 0.16 %.

Linear model agreement at ff high RC
------------------------------------

- **Seen:** with the row at the data clock edges, ``frontend_linear`` at ff devices with R
  and C 15 % high (``signoff sim signoff/orx8.toml frontend_linear --corner ff --at
  res_scale=1.15 --at cap_scale=1.15`` on commit cdddae7, schematic and model) read an
  opening of 1,074.1 mVppd against the model's 1,133.1, 5.50 %, past our 5 %. The other
  three crossings held.

  ===================  ==================  ==================  =======
  Crossing             Opening at the      Model at the        Error
                       data clock edges    same instants
  ===================  ==================  ==================  =======
  ss cold              209.52              210.73              0.58 %
  ff hot low           156.93              158.49              0.99 %
  ss low RC            38.77               39.20               1.11 %
  ff high RC           1,074.09            1,133.13            5.50 %
  ===================  ==================  ==================  =======

- **Cause:** there the LA limits even at 5 uA pp (the model's opening without its limiting
  curve is 1,445 mVppd at the same instants, against a static swing of 1,298 mVpp), so the row checks the limiting, not the linear
  transfer. Read from the run's waveforms at the data clock edges, the transistors' levels
  are not symmetric: the ones average 527 mV and the zeros -586 mV, against the model's
  572 and -572 from its symmetric static curve. la_n falls to 170 mV where la_p falls to
  115 mV, while the offset filter nodes stay within 0.01 mV of each other. It looks like
  the output that stops short of its low rail under data, which the common-mode work takes
  up (Design review, case 36), but it was not isolated here. The edge instants are not the
  cause, as the same measurement puts tt, ss and ff within 0.83 %.
- **Fix:** the LA's common-mode target at the trip point of a replica of stage 4 (section
  "LA output common mode over mismatch" below). The same crossing on commit 493e687 read an
  opening of 1,173.3 mVppd against the model's 1,190.6, 1.48 % (record
  ``crossed/frontend_linear_ff_rc_high``, schematic and model), and the other three
  crossings 0.40 to 1.19 %.


LA output common mode over mismatch
-----------------------------------

- **Seen:** with the common-mode target moved to the trip point of a replica of stage 4, and
  no other change to the loop, the idle LA output common mode of the 100 ``la_offset``
  samples spread from 0.306 to 0.418 V (19.5 mV sigma) against the 0.379 V target, so
  la_common_mode gave 72.9 mV against its 30 mV (``la_offset``, schematic run at tt). The
  limited common mode stayed within 0.371 to 0.373 V.
- **Cause:** the steering pair runs in weak inversion, so its transconductance times the
  10:1 source mirror is set by the 92 uA source current, about 1.4 mS. Every current error at
  the LA input is left on the output common mode by that transconductance (0.7 mV a uA), and
  the small mirror diode and tail of the loop add their own. From one operating point for each
  device shifted by 10 mV at tt (runs by hand), the largest parts were Npgate (10.1 mV
  sigma), the S2D's Nrepdiode (9.1 mV), Ncmtail (5.8 mV) and the S2D's Npreptail (5.0 mV).
- **Fix:** an error amplifier with resistor loads and a gain of about 7 ahead of the
  steering pair, which gets an 18 uA tail of its own. The amplifier's input devices are four
  times as wide as the old sense pair, so the replica's trip point (5.1 mV sigma) is the
  largest part left.

  ==============================  ===============  ===============
  ``la_offset``, schematic, tt    Replica only     With amplifier
  ==============================  ===============  ===============
  la_common_mode (mV)             72.9             15.3
  Idle common mode, sigma (mV)    19.5             6.5
  Idle common mode, range (V)     0.306 to 0.418   0.364 to 0.394
  la_offset (mV)                  5.23             4.92
  ==============================  ===============  ===============

Common-mode loop oscillation
----------------------------

- **Seen:** with the error amplifier, ``frontend_powerup`` stopped on "timestep too small"
  at 57 us (schematic run at tt). A step of 0.2 uA into both LA inputs (a deck by hand at tt)
  started a growing oscillation of the output common mode, which reached -525 mV with 14
  zero crossings.
- **Cause:** the error amplifier's gain left the loop without phase margin while the
  filter nodes had only their wire loads to ground.
- **Fix:** 50 fF from each filter node to ground (Ccompp and Ccompn). With 10 fF the step
  still rang at ff, and with 30 fF it settled with no overshoot at tt, ss and ff. With 50 fF
  the same step settles to 0.1 mV with no overshoot in 17, 55 and 7 ns at tt, ss and ff
  (decks by hand, also at tt and ff with doubled wire loads), and ``frontend_powerup`` gives
  13.5, 17.9 and 10.2 us at tt, ss and ff (schematic runs).

Power-up run stopped at ff high RC
----------------------------------

- **Seen:** on the replica common-mode target, ``frontend_powerup`` at ff devices with R and
  C 15 % high stopped on a time step too small at 3.25 us (schematic, commit 493e687).
- **Cause:** during power-up the common-mode loop sits in saturation with both LA outputs at
  the upper rail, until the filter nodes have charged to the target through Rfltp and
  Rfltn. When it comes out, the outputs split within a few nanoseconds while the S2D
  reference is still far from its settled value, and the deck's 20 ns maximum step could
  not follow. A 10 ns step stopped at the same instant, and a 2 ns run showed the outputs
  snapping to one limited state at 3.25 us, then settling.
- **Fix:** the deck's maximum step is 5 ns at every corner. At ff high RC the run settled in
  17.98 us (24.7 CPU s against about 11 before), and tt, ss and ff read 13.53, 17.94 and
  10.17 us (records ``frontend_powerup_C``).


Lane eye from the state under data
----------------------------------

- **Seen:** the lane bench now finds the state under data of the slow nodes (``oc_p``,
  ``oc_n``, ``ref``) as a fixed point and starts the lane there. The lane stays free of
  errors and edge errors, but its eye falls by 16 % at tt and 12 % at ss against the idle
  start, past the 5 % by which the design review (case 36) lets the eye from the state under
  data fall below the idle one. Schematic runs of ``signoff sim ... lane``: the
  idle start is the record ``lane_tt`` and ``lane_ss``, the state under data the bench at
  commit 1d852c4.

  ====== ================= ====== ===== ========= ======= ============= ========= =========
  Corner Start             Errors Edge  Eye (mV)  Eye UI  Model (mV)    Model (%) LA slope
  ====== ================= ====== ===== ========= ======= ============= ========= =========
  tt     idle              0      0     1,150.6   0.990   1,151.7       0.09      47.9
  tt     state under data  0      0     965.2     0.925   978.5         1.38      2.06
  ss     idle              0      0     886.7     0.979   939.2         5.92      25.3
  ss     state under data  0      0     776.7     0.893   798.0         2.74      18.1
  ====== ================= ====== ===== ========= ======= ============= ========= =========

  The fixed point lies 3.93, 3.71 and 0.15 mV below idle for ``oc_p``, ``oc_n`` and ``ref``
  at tt, and 2.44, 1.95 and 0.16 mV below at ss. The LA slope is the static curve's slope at
  the origin with the slow nodes held at the start state.
- **Cause:** under data the limited LA output averages lower than its idle common mode, so
  the common-mode loop raises the LA input common mode until that average meets the filter
  nodes. With the nodes held at the tt fixed point and no data, the S2D outputs sit at
  0.3500 and 0.3455 V against 0.3387 V idle, and both LA outputs near the top rail (0.659 and
  0.654 V against 0.453 V idle). The LA's static curve there has a flat centre (slope 2 to 3
  at tt, against 47.9 idle), and the data's transitions cross it more slowly.
- **Model's eye:** at that state the curve cannot take the contract's form, whose v_linear
  scale is the slope at the origin and must reach three times the swing. The lane bench
  therefore scales v_linear by the idle curve's slope at the origin, which the model's
  transfer carries, and takes the rest of the curve from the state under data. The flat
  centre makes that curve sensitive to the fixed point: at tt an earlier search (commit
  acadb61, 16-bit preamble, no step limit) ended 0.03 mV from this one and gave a slope of
  3.06 and a model eye of 963.9 mVppd, against 2.06 and 978.5.
- **Fix:** not in the lane bench. The common-mode loop's target became the trip point of a
  replica of the last stage, which the limited output also averages to (section "LA output
  common mode over mismatch"). On that target the state under data lies within 0.17 mV of
  idle on every slow node, the LA's static curve there keeps its idle slope, and the lane's
  eye from the state under data is at or above the eye that the idle start gave on the
  former target (schematic runs of ``signoff sim ... lane`` on commit 34e9b8b, records
  ``lane_C`` and ``crossed/lane_X``; former idle start from the records before this change).

  ============ ====== ===== ========= ======= ========== ========= ============ ========
  Corner       Errors Edge  Eye (mV)  Eye UI  Model (%)  LA slope  Largest      Search
                                                         (data)    shift (mV)   CPU s
  ============ ====== ===== ========= ======= ========== ========= ============ ========
  tt           0      0     1,152.0   0.991   0.03       47.9      -0.135       43.9
  ss           0      0     916.5     0.957   4.98       25.2      -0.149       42.8
  ff           0      0     1,238.4   0.984   0.18       75.9      -0.104       41.9
  ss cold      0      0     1,034.8   0.992   3.15       28.0      -0.141       42.5
  ff hot low   0      0     1,004.2   0.969   1.35       38.3      -0.105       42.1
  ss low RC    0      0     392.4     0.981   4.17       12.0      -0.164       36.9
  ff high RC   0      0     1,293.1   0.985   0.14       30.7      -0.167       42.2
  ============ ====== ===== ========= ======= ========== ========= ============ ========

  The former idle start gave 1,150.6, 886.7 and 1,239 mVppd at tt, ss and ff. The settled
  check held every slow node within 0.11 mV of the state under data at the first compared
  bit.

Decision noise over its budget with the whole band at the samplers
------------------------------------------------------------------

- **Seen:** the decision noise (LA output noise to 40 GHz over the mid-band transimpedance,
  with the sampler's own) was 2.33, 2.45 and 2.52 uA rms at tt, ss and ff (records
  ``frontend_C`` on commit 8645c5b), against 1.5 uA rms.
- **Cause:** a per-device split of the noise at ss (an exploratory noise run of the
  ``frontend`` deck with a summary a device, schematic) gave the TIA 29.5 % of the power, the
  S2D 31.6 % (its pair 12.6 %, its sinks 10.7 %, its loads 8.1 %), the LA 28.5 % (its
  common-mode sources 8.3 %, the injection pair 6.7 %, its sinks 4.6 %) and the channel's
  resistors 10.3 %. Every source on the LA input node is referred to the photocurrent through
  the S2D pair's gm times Rf, and nothing limited the band above the TIA's.
- **Fix:** the S2D pair and its tail doubled, which alone took the decision noise at ss from
  2.45 to 1.79 uA rms in the same exploratory runs; capacitors of 1.4 fF across the feedback
  resistors of LA stages 2 and 4; the TIA at 320 + 320 fins with Rf = 700 ohm; the LA's
  sinks as resistors. An ideal single pole after the LA, tried first, needed 12.3 GHz at ss
  to keep 5.5 GHz and then left 1.76 uA rms there, and two ideal poles did only 4 % better
  for the same band at ss, so the sources had to be quieter as well. The datasheet gives the
  final figures.

S2D with resistor sinks lost its common mode to the tail mirror
---------------------------------------------------------------

- **Seen:** with the S2D's mirrored sinks replaced by resistors to ground, ``la_offset`` at
  tt read a common-mode error of 137 mV, one seed's idle output common mode at 0.242 V
  (exploratory run on the working copy, schematic).
- **Cause:** the S2D tail is mirrored 1 to 16 from an 8-fin diode, whose mismatch moves the
  tail current by some 20 % (that seed's PMOS diode was 12.9 mV off). The mirrored sinks had
  followed the tail through their replica; resistors do not, and the error ran the LA's
  common-mode sources to their end.
- **Fix:** back to replica-biased sinks, with the replica doubled to a quarter of the tail
  and pair, so that the sinks' common-mode error is the LA loop's to absorb.

Quieter LA input sources ran out of range at the crossings
----------------------------------------------------------

- **Seen:** on the first band-limited design (commit e732d3c), ``la_offset`` at ss and 0 C
  read a common-mode error of 59.3 mV, and at ff with R and C high two seeds did not settle
  and the residual was 62.4 mV (records made then at the crossings, not kept). With 4-fin
  source diodes one seed had its diode 20.7 mV off; with 16-fin injection devices two seeds
  ran out of gate swing. An error amplifier with a 0.32 V drop, tried for more common-mode
  gain, left the steering tail at 0.08 V at ff, 0.665 V and 100 C, and one seed's common mode
  at 0.432 V (61.5 mV of error).
- **Cause:** the doubled S2D doubles the current errors that the LA's loops must absorb,
  while the quieter sources had been cut to the old errors.
- **Fix:** the source diodes back at 8 fins, the injection pair at 40 fins on a 256-fin
  (144 uA) tail, the steering tail at 48 fins (sources up to 270 uA a side), resistor sinks
  of 39 uA that put the sources mid-range, and the error amplifier's 0.22 V drop kept. All
  seven corners and crossings then settled every seed (records ``la_offset_C`` and
  ``crossed/la_offset_X``).

DC-cancellation loop: one stage had too little gain
---------------------------------------------------

- **Seen:** a degenerated single-stage amplifier driving the sink's gate left the TIA output
  15 mV under its target at a 420 uA mean at tt, and the sink short of the excess at ss
  (exploratory operating points, schematic).
- **Cause:** at the kit's 20 nm length a device's output resistance gives the stage a gain
  of about 12.
- **Fix:** a second stage with a Miller capacitor, for a gain of some hundreds.

DC-cancellation loop: offset from the mirror's drains
-----------------------------------------------------

- **Seen:** with a PMOS second stage the loop held the TIA output 19.6 mV above its target
  and sank 26 uA at the nominal input at tt (exploratory operating point).
- **Cause:** the PMOS stage needed o1 near 0.43 V while the mirror's diode side sat near
  0.25 V, and the difference in drain voltage became a current error of the first stage.
- **Fix:** an NMOS second stage with a current limit below it, sized so that o1 sits at the
  diode's density.

DC-cancellation loop: a clamp that latched the loop
---------------------------------------------------

- **Seen:** a clamp device from o1 into the sink's gate gave the loop a second operating
  point at a 420 uA mean, with the TIA output at 0.077 V and the sink at 3 uA (tt).
- **Cause:** with o1 under the gate voltage the clamp conducted backwards and tied the gate
  to o1.
- **Fix:** the clamp conducts from a diode to vdd into the gate, and a copy of its current
  enters the first stage's diode side, so the first stage's push is taken back from o1.

DC-cancellation loop: slow power-up
-----------------------------------

- **Seen:** the loop's gate took 45.6 us to settle within 2 mV after the supply ramp at ss
  (``frontend_powerup`` on the working copy), against a lock within 50 us that counts from
  power-up.
- **Cause:** during the ramp the replica target came up before the TIA output, the loop
  turned its sink on, and it unwound at the small error that the nominal input leaves, some
  4 mV a microsecond.
- **Fix:** the target rises through a 2 us filter, so the loop stays on its clamp through
  the ramp; the clamp's current feeds back to the first stage; and the integrator's
  capacitor is 7 pF, which doubled the crossover inside its 10 to 200 kHz. The record
  ``frontend_powerup_ss`` gives the final time.

DC-cancellation loop: the amplifiers' noise on the sink
-------------------------------------------------------

- **Seen:** with the loop in place the decision noise at ss rose from 1.15 to 1.29 uA rms,
  20 % of its power from the loop's amplifier devices (exploratory noise split, schematic).
- **Cause:** the gate node's impedance carried the second stage's channel noise into the
  band, and the sink turned it into current at the TIA input.
- **Fix:** 100 kohm and 2 pF between the integrator and the sink's gate, a 0.8 MHz pole
  some five times the highest crossover at tt, ss and ff; the decision noise at ss returned
  to 1.15 uA rms in the same runs.

Overload bench at ff falls back to 1 ps
---------------------------------------

- **Seen:** at ff one of the ``frontend_overload`` bench's decks stopped at the 2 ps step and
  ran again at 1 ps (``step_fallbacks`` 1 in the record ``frontend_overload_ff``), so the ff
  run took 70.6 CPU s against 43.3 at tt and 40.2 at ss. Its eye, latency and slow-node
  figures at 2 ps and at 1 ps agree within the methods section's tolerances at tt, ss and ff
  (records ``frontend_overload_C`` against ``frontend_overload_step1p_C``), so that section
  marks only the count of fallbacks as a miss.
- **Cause:** not found. The same fallback happened at ff with R and C 15 % high (record
  ``crossed/frontend_overload_ff_rc_high``, 82.2 CPU s).
- **Fix:** none; the bench's own fallback keeps the run inside its cost of 3 CPU minutes.

DC-cancellation loop: a limit cycle after a step of the light
-------------------------------------------------------------

- **Seen:** after the CI run on commit b3d6399, an exploratory deck (not committed) stepped the
  mean photocurrent from 42 to 420 uA in 0.1 us at tt, with no data, from the operating point
  at 42 uA. The loop's sense node swung between 0.23 and 0.64 V and had not settled 39 us after
  the step (schematic, the loop as committed). The rows read the loop only at operating points
  and in a 40 ns run from one, so none of them sees it.
- **Cause:** after the step the first stage saturates and the Miller node is slewed by the
  second stage's 0.5 uA pull-up and 1 uA limit, so the sink's gate runs past the level it
  needs and the sink reaches its top before the loop turns round.
- **Fix, not yet committed:** four times the second stage's currents (pull-up 2 uA, limit
  4 uA, its devices four times as wide) settled the same step to within 2 mV of the target by
  8 us in the same deck at tt, and 7.1 and 4.0 us at ss and ff. With that fix, a deck for the
  step (``dc_step``) and a row on it, the reversed-sense fault failed the row at tt, ss and ff
  on a working copy. The records then made on that working copy showed two runs that stop:
  ``frontend_overload``'s main run at tt met a singular-matrix warning at the S2D's mid node,
  at 2 ps and again at 1 ps, and the model part's power-up at ff with R and C 15 % high
  stopped on its time step at the photodiode node. The fix is therefore not in the design,
  and it stands with the row and the fault's new aim in ``signoff/pending``
  (``dc_cancellation_step``).
