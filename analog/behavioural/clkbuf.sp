.subckt clkbuf in out vdd vss

* LIMITER
Blimit core vss V = {vdd/2}*(1 + tanh(20*(v(in) - {vdd/2})))
Redge core out 100
Cedge out vss 60f $ about 15 ps edges

.ends clkbuf
