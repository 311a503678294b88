.subckt la inp inn outp outn vdd vss

* GAIN AND LIMITING
Bcore core vss V = 0.3*tanh(20*(v(inp) - v(inn) - 0.02*(v(oc_p) - v(oc_n)))/0.3)
Rpole1 core mid 100
Cpole1 mid vss 80f $ 20 GHz pole
Bout_p out_p vss V = 0.45 + v(mid)/2
Bout_n out_n vss V = 0.45 - v(mid)/2
Rpole_p out_p outp 100
Rpole_n out_n outn 100
Cpole_p outp vss 80f $ 20 GHz pole
Cpole_n outn vss 80f $ 20 GHz pole

* OFFSET LOOP
Rsense_p outp oc_p 1Meg
Rsense_n outn oc_n 1Meg
Cfilter oc_p oc_n 27p $ 3 kHz filter, differential

.ends la
