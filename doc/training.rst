Training sequencer
==================

The sequencer in ``rtl/train_sequencer.sv`` brings the DCO to 32 times the reference and hands
it to the clock recovery. It runs on clk500, which comes from the DCO it is searching, so every
code that it visits also sets the logic's own clock. The figures that the logic fixes (windows,
thresholds, time-outs) are in the note *rx_digital ports and registers*, section Training.

Normal operation
----------------

=========  ===============================================================  =======================================
State      Action                                                           Exit
=========  ===============================================================  =======================================
COARSE     climb from coarse 63 (the slowest code) 4 codes at a time at     code 63 above or code 0 below the
           k = 5, bisect the last step, keep the nearer code                target: CAL_FAIL (range)
FINE       6-step binary search at k = 8                                    fine within 8 of an end: one coarse
                                                                            step toward the centre, FINE again once
TRACK      ``prop_en`` high, integral path on                               frequency within 2 counts, fine inside
                                                                            8..55, up/dn balanced over 4096
                                                                            decisions; 25 us: back to COARSE
LOCKED     tracking, background count at k = 8                              error over 2000 ppm, or fine outside
                                                                            8..55 after a re-centre: back to COARSE
=========  ===============================================================  =======================================

PRBS sync is a status and an error count, never a lock condition, so payload that is not PRBS
stays locked.

Rules from the review
---------------------

- **No visited code runs far above the target.** A binary search that starts at mid code can
  reach code 0, which clocks the logic at 6.8 GHz at ff. The climb from the slowest code stops
  at the first code above the target, and four coarse units are about 5 % of the frequency,
  so no code that a successful search visits runs more than about 6 % above the target. The
  highest frequency that training visits at each corner is printed by the ``model`` bench
  (``model.search_fmax_ghz``), and the logic's flow must be clocked above it. A target
  written above 4096 (4 GHz) is stored as 4096, so no target can send the climb past about
  4.28 GHz, and the logic bench fails every case that visits more than 4.285 GHz.
- **The coarse code is the nearer one.** The search keeps whichever of the two codes around
  the target reads closer, so the fine bank starts within half a coarse step of its centre.
- **Re-centring in LOCKED is hitless.** When the fine code leaves its guard band while locked,
  coarse moves one unit and fine moves by the measured equivalent (RATIO) the other way on the
  same clk500 edge, so the residual step is within the proportional path's pull-in.
- **The retry limit counts consecutive failures.** The count of returns to COARSE clears once
  LOCKED has held for 1 ms, and a register write restarts training from CAL_FAIL.
- **A missing reference is caught in every state**, within about 1.3 us.

Each rule has a case in the logic bench (``tb/logic_cases.py``), listed in the design review
table.
