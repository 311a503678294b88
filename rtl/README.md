The SystemVerilog of the receive slice (rx_digital) goes here. It is not built yet; its rows stand in signoff/pending.
