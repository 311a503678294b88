The SystemVerilog of the receive slice's logic, one module a file. rx_digital is the top; below
it are the deserialiser (clk2g to a 16+16 word on clk500), freq_counter (clk2g cycles between
synchronised reference edges, with its handshake to clk500), loop_filter (the integral path to
the fine code), train_sequencer (COARSE, FINE, TRACK, LOCKED and CAL_FAIL, with its divider for
the coarse-to-fine ratio), prbs_checker, registers, thermometer (the registered bank decoders),
carry_counter (the counter for 2 GHz, whose 4-bit segments carry a cycle late), synchroniser and
reset_synchroniser. Ports, registers and training figures are in
doc/registers.rst. The code is the subset that both Icarus 13 and Yosys read: `make rtl`
compiles it with `iverilog -g2012`, `make synth` runs Yosys `read_slang` and `synth -top
rx_digital` and prints the cell statistics, and `pytest tests/test_rtl.py` runs the unit
testbenches in tb/unit and the reset test in tb/reset.
