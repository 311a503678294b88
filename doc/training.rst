Training sequencer
==================

The sequencer is not built yet. This note holds the rules that the logic must follow, so
that they are designed in from the start. Each rule comes from a case worked through the plan
(see the design review table), and each one has a row in ``signoff/pending`` until its test
exists.

Normal operation
----------------

The sequencer starts from reset with both banks at mid code and ``prop_en`` low. The frequency
counter compares DCO/32 with the 125 MHz reference over 2^k reference periods and reads the
last fraction of a DCO/32 period in clk2g cycles, so one count is 0.98 MHz at k = 8.

=========  ===============================================================  =======================================
State      Action                                                           Exit
=========  ===============================================================  =======================================
COARSE     6-step binary search at k = 5, then the nearer of the two codes  coarse at 0 or 62 still short: CAL_FAIL
FINE       6-step binary search at k = 8                                    fine within 8 of an end: one coarse
                                                                            step toward the centre, FINE again once
TRACK      ``prop_en`` high, integral path on                               frequency within 2 counts, fine inside
                                                                            its guard band, up/dn balanced over
                                                                            4096 decisions; 25 us: back to COARSE
LOCKED     tracking, background frequency check at k = 8                    error over 2000 ppm: back to COARSE
=========  ===============================================================  =======================================

PRBS sync is a status and an error count, never a lock condition.

Rules from the review
---------------------

- **Every visited frequency is signed off.** The coarse search clocks the logic from the DCO
  that it is searching, so the logic must meet timing at every frequency that the search can
  reach. The flow's clocks are set from the highest DCO frequency of the fast corner
  (``dco.f_max_ghz`` at ff) with 5 % margin, or the search is bounded to codes below the
  signed-off frequency; the choice is made with the flow script.
- **Re-centring in LOCKED is hitless.** When the fine code leaves its guard band while locked,
  coarse moves one unit and fine moves by the measured equivalent number of fine codes in the
  other direction, in the same clk500 cycle. The equivalent is measured during FINE (counts per
  coarse step over counts per fine code), so the residual step is within the proportional
  path's pull-in and no bit is lost. A temperature-drift case in the logic bench must stay
  error-free through at least two re-centrings.
- **The retry limit counts consecutive failures.** The count of returns to COARSE is cleared
  once LOCKED has held for 1 ms, and a register write restarts training from CAL_FAIL. The
  logic bench runs more than three separate losses of lock, each followed by a good relock,
  and must not end in CAL_FAIL.
