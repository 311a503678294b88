The logic bench runs rx_digital in Icarus under cocotb, with its loops closed around the model's
lane. `harness.sv` makes clk2g from a period that Python sets every word, clk500 from it by four,
and the reference with its own period, phase and enable. At each falling edge of clk500 one
callback reads the RTL's codes, steps the lane at them and hands the next 16 data and 16 edge
bits to the demux inputs. In COARSE, FINE and CAL_FAIL the RTL uses no data, so the lane's time
moves on without sampling and the line is idle. Long locked holds (the 1 ms retry clear, the
reference phase steps) repeat one balanced word inside the harness with no Python per word.
`logic_cases.py` holds the cases of the design review, on the model parameter sets in
`tests/cases`, and `run_logic.py` builds once and runs them, two simulators at a time. The
`logic` bench (`benches/logic.py`) adds the reset test in `reset/` and prints the failed cases,
the unknown outputs and the CPU time.

Every case fails when the DCO visited more than 4.285 GHz (the 4.5 GHz that the flow times,
over 1.05), counting both proportional lanes raising it while prop_en is high, as the model
bench's search_fmax figure does.

`write_params.py` writes the three sets from the blocks bench (`make params`, a few CPU
minutes a corner). Each set carries a sha256 digest of the leaf cells, decks and code that
made it, listed once in `params_digest.py`. The bench checks every set against the current
files and counts a set that does not match, or has no digest, as a failed case
(`parameter_digest/corner=tt`). The cases still run on it.

Each group stops after two failed cases. A failed lock runs to its 50 us limit and costs about
five times a case that locks, so a broken loop would otherwise cost more than a clean design.
Every case after the stop is recorded as failed with the reason "not run: the group stopped
after 2 failures" and counts in `failures`, and the runner checks that such records come only
after the second failure of their group. A group runs its cases in the order of
`logic_cases.py`, so the cold locks come first. `run_logic.py --stop 0` runs every case, which
helps when a fault is traced.

With `LOGIC_TRACE` set to a folder, each case also writes a CSV of the sequencer state, codes
and frequency error at every change, which `doc/plot_training.py` draws (`make training-plot`).
The trace adds no check and no figure, and the bench runs without it.

The flow bench runs one more case, `activity_case.py`, for its power estimate. It is the cold
lock at tt and +200 ppm, and once LOCKED is reached the harness dumps every signal of
`rx_digital` to a VCD for 2 us more of LOCKED. The runner hands vvp `-vcd` in place of the
cocotb runner's `-none`, so that only this case writes a dump, and it starts at LOCKED rather
than at time 0. The logic bench does not run this case.
