* A 100 kHz second-order high pass (series R, C and L, read across L) and a 10 GHz pole,
* with a mid band of 60 dB.
V1 in 0 dc 0 ac 1
Rseries in a {resistance}
Cseries a b 1e-9
Lshunt b 0 2.533029e-3
Ebuffer c 0 b 0 1000
Rpole c la_p 1k
Cpole la_p 0 15.91549e-15
Rn la_n 0 1
