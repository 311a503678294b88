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
