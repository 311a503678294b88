.subckt tia in out vdd vss

* AMPLIFIER
Bgain core vss V = {vdd/2} - 10*(v(in) - {vdd/2})
Rpole core out 100
Cpole out vss 80f $ 20 GHz pole

* FEEDBACK
Rf in out 440 $ 52 dBohm with a gain of 10

.ends tia
